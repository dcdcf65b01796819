* dc: DC transfer of the whole channel, cathodic state held, both ranges
.include inc/dc_tb.inc

* range resistor replicas
* M_SET's current is the selected leg's current, SENSE over the leg's resistance: each replica is
* a leg of the same rppd units at 1.0 V, whose conductance is read once (the unit's voltage
* coefficient is about 2 ppm from 0.02 to 1.0 V).
VRPH rph 0 1.0
XRPH1 rph 0 0 rppd w=2u l=154.5u b=0
XRPH2 rph 0 0 rppd w=2u l=154.5u b=0
VRPL rpl 0 1.0
XRPL1 rpl rplm 0 rppd w=2u l=154.5u b=0
XRPL2 rplm 0 0 rppd w=2u l=154.5u b=0

.save i(vit) v(pix) v(vin) v(xdut.xpix.sense) v(xdut.rng) v(xdut.rngb) i(vrph) i(vrpl) v(rph) v(rpl)
.control
dc vpix 0 1.0 0.01
let ii = -i(vit)
let iset = -v(xdut.xpix.sense)*i(vrph)[0]/v(rph)[0]
.include inc/inl_measure.inc
.include inc/copy_measure.inc
let inl_hi_pct = inl
let fs_hi_ua = fs*1e6
let offset_mv = 1000*(v(xdut.xpix.sense)[50] - v(vin)[50])
let copy_hi_2_pct = copy2
let copy_hi_10_pct = copy10
let copy_hi_100_pct = copy100
let izero_hi_na = izero*1e9
print inl_hi_pct fs_hi_ua offset_mv copy_hi_2_pct copy_hi_10_pct copy_hi_100_pct izero_hi_na
* transfer curve for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata dc_hi.txt v(vin) ii

alter vrng dc=0
dc vpix 0 1.0 0.01
let ii = -i(vit)
let iset = -v(xdut.xpix.sense)*i(vrpl)[0]/v(rpl)[0]
.include inc/inl_measure.inc
.include inc/copy_measure.inc
let inl_lo_pct = inl
let fs_lo_ua = fs*1e6
let ratio = dc1.fs/fs
let copy_lo_2_pct = copy2
let copy_lo_10_pct = copy10
let copy_lo_100_pct = copy100
let izero_lo_na = izero*1e9
print inl_lo_pct fs_lo_ua ratio copy_lo_2_pct copy_lo_10_pct copy_lo_100_pct izero_lo_na
wrdata dc_lo.txt v(vin) ii
.endc

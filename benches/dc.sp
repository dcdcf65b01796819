* dc: DC transfer of the whole channel, cathodic state held, both ranges
* Load: 10 kOhm of tissue in series with 0.25 V, the double layer at mid-phase (a capacitor is open
* at DC). VIN swept 0 to 1.000 V in 10 mV through the pixel's 10 kOhm. Figures by the
* specification, section 3: end-point INL in % of the current at 1.000 V, full-scale currents,
* their ratio, and the loop's offset (SENSE minus VIN at VIN = 0.5 V, 100 uA range).
.include ../spice/stim_channel.spice
.include inc/logic_drive.inc
.param vdd=3.3 vddl=1.2
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg
VPIX pix 0 1.0
RPIX pix vin 10k
CWVIN vin 0 0.2p
* logic levels: RANGE, PCH=0, PREF=1, NCH=1, NREF=0, SHORT=0 (cathodic)
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
xlog vddlg 0 lrng lpch lpref lnch lnref lsh range pch pref nch nref short logic_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref stim_channel
* load: CH -- 10 kOhm -- 0.25 V -- REF, 1 pF of wiring on each side
VIT ch chx 0
RT chx e 10k
VDL ref e 0.25
CWCH ch 0 1p
CWREF ref 0 1p
.save i(vit) v(pix) v(vin) v(xdut.sense) v(xdut.rng) v(xdut.rngb)
.control
dc vpix 0 1.0 0.01
let ii = -i(vit)
.include inc/inl_measure.inc
let inl_hi_pct = inl
let fs_hi_ua = fs*1e6
let offset_mv = 1000*(v(xdut.sense)[50] - v(vin)[50])
print inl_hi_pct fs_hi_ua offset_mv
alter vrng dc=0
dc vpix 0 1.0 0.01
let ii = -i(vit)
.include inc/inl_measure.inc
let inl_lo_pct = inl
let fs_lo_ua = fs*1e6
let ratio = dc1.fs/fs
print inl_lo_pct fs_lo_ua ratio
.endc

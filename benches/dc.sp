* dc: DC transfer of the whole channel, cathodic state held, both ranges
* Load: 10 kOhm of tissue in series with 0.25 V, the double layer at mid-phase (a capacitor is open
* at DC). VIN swept 0 to 1.000 V in 10 mV through the pixel's 10 kOhm. Figures by the
* specification, section 3: end-point INL in % of the current at 1.000 V, full-scale currents,
* their ratio, and the loop's offset (SENSE minus VIN at VIN = 0.5 V, 100 uA range).
.include inc/dc_tb.inc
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

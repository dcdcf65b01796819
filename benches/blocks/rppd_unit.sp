* rppd_unit: resistance of one range-leg unit, one mismatch sample a run
.param vdd=3.3
VR r 0 0.5
XRU r 0 0 rppd w=2u l=154.5u b=0
.save i(vr)
.control
op
let r_unit_kohm = -0.5/i(vr)/1000
print r_unit_kohm
.endc
.end

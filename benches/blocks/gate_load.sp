* gate_load: the gate charge of 31 pixels on each row line, and the kit capacitor that stands for it
* Each line's devices, 31 times the pixel's width, are swung from 0 to VDDH by a ramp with source,
* drain and bulk at their rail; the charge over the swing gives the effective capacitance, and a
* cap_cmim unit the kit's density. benches/inc/row_load.inc is sized from these.
.param vdd=3.3
VDDH vddh 0 {vdd}
VR ramp 0 PWL(0 0 1u {vdd})

* lines
VRNG ramp rng 0
VPCH ramp pchb 0
VNCH ramp nch 0
VSH ramp shb 0
VWK ramp wake 0
VWBP ramp wakebp 0
VWBN ramp wakebn 0
XLRNG 0 rng 0 0 sg13_hv_nmos w=372u l=0.5u ng=62 as=64p ad=64p ps=868u pd=868u
XLPCH vddh pchb vddh vddh sg13_hv_pmos w=279u l=0.4u ng=62 as=50p ad=50p ps=688u pd=688u
XLNCH 0 nch 0 0 sg13_hv_nmos w=279u l=0.45u ng=62 as=50p ad=50p ps=688u pd=688u
XLSH vddh shb vddh vddh sg13_hv_pmos w=558u l=0.4u ng=124 as=100p ad=100p ps=1376u pd=1376u
XLWAKE vddh wake vddh vddh sg13_hv_pmos w=62u l=0.4u ng=62 as=21p ad=21p ps=166u pd=166u
XLWAKEBP vddh wakebp vddh vddh sg13_hv_pmos w=31u l=0.4u ng=31 as=11p ad=11p ps=83u pd=83u
XLWAKEBN 0 wakebn 0 0 sg13_hv_nmos w=62u l=0.45u ng=62 as=21p ad=21p ps=166u pd=166u

* kit capacitor unit
VC ramp cu 0
XCU cu 0 cap_cmim w=20u l=20u

.control
tran 1n 1u
let scale = 1e12/v(vddh)[0]
meas tran q_rng integ i(vrng) from=0 to=1u
meas tran q_pch integ i(vpch) from=0 to=1u
meas tran q_nch integ i(vnch) from=0 to=1u
meas tran q_sh integ i(vsh) from=0 to=1u
meas tran q_wk integ i(vwk) from=0 to=1u
meas tran q_wbp integ i(vwbp) from=0 to=1u
meas tran q_wbn integ i(vwbn) from=0 to=1u
meas tran q_cu integ i(vc) from=0 to=1u
let c_rng_pf = q_rng*scale
let c_pchb_pf = q_pch*scale
let c_nch_pf = q_nch*scale
let c_shb_pf = q_sh*scale
let c_wake_pf = q_wk*scale
let c_wakeb_pf = (q_wbp + q_wbn)*scale
let cmim_ff_um2 = q_cu*scale*1000/400
print c_rng_pf c_pchb_pf c_nch_pf c_shb_pf c_wake_pf c_wakeb_pf cmim_ff_um2
.endc

* edge: one pulse with the pulse figures, the electrode's node voltages before each phase and
* the tissue current's peak in the first microsecond of each; included by the edge_* decks
.include channel_tb.inc
.save v(xdut.xpix.xcore.snk)
.control
tran 0.2u 1.26m
let t_from = 300u
.include pulse_measure.inc

* node voltages 0.5 us before each phase
let t_cb = t_c_start - 0.5u
let t_ab = t_a_start - 0.5u
meas tran ch_cath_v find v(ch) at=$&t_cb
meas tran ref_cath_v find v(ref) at=$&t_cb
meas tran snk_cath_v find v(xdut.xpix.xcore.snk) at=$&t_cb
meas tran ch_anod_v find v(ch) at=$&t_ab
meas tran ref_anod_v find v(ref) at=$&t_ab
meas tran snk_anod_v find v(xdut.xpix.xcore.snk) at=$&t_ab

* the same 50 us into each phase
meas tran ch_cath50_v find v(ch) at=$&t_c50
meas tran ref_cath50_v find v(ref) at=$&t_c50
meas tran snk_cath50_v find v(xdut.xpix.xcore.snk) at=$&t_c50
meas tran ch_anod50_v find v(ch) at=$&t_a50
meas tran ref_anod50_v find v(ref) at=$&t_a50
meas tran snk_anod50_v find v(xdut.xpix.xcore.snk) at=$&t_a50

* tissue current peaks in the first microsecond
let t_c1 = t_c_start + 1u
let t_a1 = t_a_start + 1u
meas tran ipk_cath min i(vit) from=$&t_c_start to=$&t_c1
meas tran ipk_anod max i(vit) from=$&t_a_start to=$&t_a1
let peak_cath_ua = -1e6*ipk_cath
let peak_anod_ua = 1e6*ipk_anod
print peak_cath_ua peak_anod_ua

* net charge and where it flows, pC, cathodic negative
* Each phase's body is its charge from 5 us after its start to its end, less that width at
* its current 50 us in; the rest are the all-off cycles and the two halves of the gap.
let net_pc = 1e12*(qc + qa)
meas tran q_pre integ i(vit) from=$&t_sh_end to=$&t_c_start
meas tran q_cend integ i(vit) from=$&t_c_end to=$&t_gap_mid
meas tran q_gap2 integ i(vit) from=$&t_gap_mid to=$&t_a_start
meas tran q_aend integ i(vit) from=$&t_a_end to=$&t_sh_begin
meas tran q_cbody integ i(vit) from=$&t_c5 to=$&t_c_end
meas tran q_abody integ i(vit) from=$&t_a5 to=$&t_a_end
let pre_pc = 1e12*q_pre
let cend_pc = 1e12*q_cend
let gap2_pc = 1e12*q_gap2
let aend_pc = 1e12*q_aend
let cbody_pc = 1e12*(q_cbody - i50c*(t_c_end - t_c5))
let abody_pc = 1e12*(q_abody - i50a*(t_a_end - t_a5))
print net_pc pre_pc cend_pc gap2_pc aend_pc cbody_pc abody_pc
.endc

* gate_measure: the largest N gate voltage and P gate drive of the H-bridge between the scalars
* t_g0 and t_g1, and the shorting gate's highest level there. Included inside .control after
* the tran; tested through power_up_measure.inc (tests/cases/power_up_*.sp).
meas tran gn1 max v(xdut.nchh) from=$&t_g0 to=$&t_g1
meas tran gn2 max v(xdut.nrefh) from=$&t_g0 to=$&t_g1
let vsg_pch = v(vddh) - v(xdut.pchb)
let vsg_pref = v(vddh) - v(xdut.prefb)
meas tran gp1 max vsg_pch from=$&t_g0 to=$&t_g1
meas tran gp2 max vsg_pref from=$&t_g0 to=$&t_g1
meas tran shb_max max v(xdut.shb) from=$&t_g0 to=$&t_g1
let n_gate_max_v = max(gn1, gn2)
let p_drive_max_v = max(gp1, gp2)

* clock_stop_measure: figures of a clock stop in the middle of a pulse, inside .control after the tran
* Expects the scalars t_in_stop (a time while the clock is stopped) and cdl (the double layer's
* capacitance), and the vectors v(clk) (the clock pin), v(vddl), v(vddh), v(short),
* v(nch), v(pch), v(pref), v(nref), v(busy) (logic), the bridge and shorting gates
* v(xdut.nchh), v(xdut.nrefh), v(xdut.pchb), v(xdut.prefb), v(xdut.shb), i(vit) (tissue current,
* < 0 cathodic), v(e) and v(ref). Tested on synthetic records by tests/test_measure.py
* (tests/cases/clock_stop_*.sp).
let vh = v(vddl)[0]/2
let vq = v(vddl)[0]/4
let v3q = 3*v(vddl)[0]/4
let vhh = v(vddh)[0]
let t_end = time[length(time)-1]

* the clock's last edge before the stop and its first after it: at VDDL/2 for a stop at a rail;
* for a stop between the rails, which VDDL/2 cannot mark, the last crossing of 1/4 or 3/4 of VDDL
* before the stop and the first after it
meas tran clk_stop find v(clk) at=$&t_in_stop
let mid = (clk_stop gt vq)*(clk_stop lt v3q)
meas tran th when v(clk)=$&vh cross=last from=0 to=$&t_in_stop
meas tran tq when v(clk)=$&vq cross=last from=0 to=$&t_in_stop
meas tran t3q when v(clk)=$&v3q cross=last from=0 to=$&t_in_stop
meas tran fh when v(clk)=$&vh cross=1 td=$&t_in_stop
meas tran fq when v(clk)=$&vq cross=1 td=$&t_in_stop
meas tran f3q when v(clk)=$&v3q cross=1 td=$&t_in_stop
let t_last = mid*max(tq, t3q) + (1 - mid)*th
let t_restart = mid*min(fq, f3q) + (1 - mid)*fh
meas tran i_stop find i(vit) at=$&t_last
let i_at_stop_ua = 1e6*i_stop

* safe state: N gates below 10 % of VDDH, P gates above 90 %, shorting gate below 10 %; the time
* after the last edge of the last sample that is not safe, up to the clock's return
let lo = 0.1*vhh
let hi = 0.9*vhh
let tt = time
let unsafe = (v(xdut.nchh) gt lo) + (v(xdut.nrefh) gt lo) + (v(xdut.pchb) lt hi) + (v(xdut.prefb) lt hi) + (v(xdut.shb) gt lo)
let stopwin = (tt ge t_last) * (tt le t_restart)
let t_unsafe = vecmax(tt*stopwin*(unsafe gt 0))
let safe_us = 1e6*(max(t_unsafe, t_last) - t_last)

* held safe from the clock's return to the end, with busy held and no bridge input raised
let afterwin = tt ge t_restart
let safe_held = vecmax(afterwin*unsafe) eq 0
meas tran busy_min min v(busy) from=$&t_restart to=$&t_end
meas tran b1 max v(nch) from=$&t_restart to=$&t_end
meas tran b2 max v(pch) from=$&t_restart to=$&t_end
meas tran b3 max v(pref) from=$&t_restart to=$&t_end
meas tran b4 max v(nref) from=$&t_restart to=$&t_end
let busy_held = busy_min gt vh
let bridge_idle = max(max(b1, b2), max(b3, b4)) lt vh

* double layer at the stop, 500 us after shorting begins, and at the clock's return
meas tran t_sh when v(short)=$&vh rise=1 td=$&t_last
let t_sh500 = t_sh + 500u
let vdl = v(e) - v(ref)
meas tran dl_stop find vdl at=$&t_last
meas tran dl_500 find vdl at=$&t_sh500
meas tran dl_re find vdl at=$&t_restart
let dl_stop_mv = 1000*dl_stop
let dl_500us_mv = 1000*dl_500
let dl_restart_mv = 1000*dl_re

* tissue charge from the clock's return to the end, against the most the double layer can
* return through shorting (cdl x its voltage at the return); a phase would add nC
meas tran q_re integ i(vit) from=$&t_restart to=$&t_end
let q_after_restart_nc = 1e9*q_re
let q_dl_restart_nc = 1e9*cdl*abs(dl_re)
let no_phase_after_restart = safe_held * busy_held * bridge_idle * (abs(q_after_restart_nc) le q_dl_restart_nc + 0.01)
print i_at_stop_ua safe_us dl_stop_mv dl_500us_mv dl_restart_mv q_after_restart_nc q_dl_restart_nc
print no_phase_after_restart safe_held busy_held bridge_idle

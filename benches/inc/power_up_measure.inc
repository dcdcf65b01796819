* power_up_measure: figures of a power-up run, inside .control after the tran
* Expects the scalars hfirst and tramp, as the deck's parameters. Tested by tests/test_measure.py
* (tests/cases/power_up_*.sp).
let vhh = v(vddh)[length(v(vddh))-1]
let t_second = 1u + tramp + 20u
let t_settle = t_second + tramp
let t_dl = t_settle + 1m

* largest tissue current over the whole run
meas tran it_max max i(vit)
meas tran it_min min i(vit)
let i_tissue_max_ua = 1e6*max(abs(it_max), abs(it_min))

* bridge and shorting gates from the start to 1 ms after the supplies settle: the largest N gate
* voltage and P gate drive, and the shorting gate's level at the end
let t_g0 = 0
let t_g1 = t_dl
.include gate_measure.inc
meas tran shb_end find v(xdut.shb) at=$&t_dl
let shorting_on = shb_end lt 0.1*vhh

* double layer 1 ms after the supplies settle
let vdl = v(e) - v(ref)
meas tran dl_end find vdl at=$&t_dl
let dl_1ms_mv = 1000*dl_end

* VDDH current with VDDL absent, over the 14 us before VDDL starts (VDDH first only)
if hfirst > 0.5
  let t_a0 = t_second - 15u
  let t_a1 = t_second - 1u
  meas tran ih_abs avg i(vhsrc) from=$&t_a0 to=$&t_a1
  let ivddh_vddl_absent_ua = -1e6*ih_abs
  print ivddh_vddl_absent_ua
end
* the sequencer leaves reset when VGOOD rises and holds busy for 500 cycles after it
let vlh = v(vddl)[length(v(vddl))-1]/2
meas tran t_vgood when v(vgood)=$&vlh rise=1
meas tran t_busy when v(busy)=$&vlh fall=1 td=$&t_vgood
let busy_hold_us = 1e6*(t_busy - t_vgood)
meas tran vddl_release_v find v(vddl) at=$&t_vgood
meas tran vddh_release_v find v(vddh) at=$&t_vgood
print i_tissue_max_ua dl_1ms_mv n_gate_max_v p_drive_max_v shorting_on busy_hold_us vddl_release_v vddh_release_v

* power_up_sag: VDDL falls to 0.7 V for 40 us in the middle of a cathodic phase, VIN = 1.0 V
* VDDH comes up first, then VDDL, in 10 us each; START at 550 us, after the 500 cycles of busy that
* follow power-up, so the cathodic phase runs from about 571 us and VDDL falls at 620 us.
* The falling threshold is read from a second detector on a slow VDDL ramp of its own; the time
* to the safe state runs from the channel's VDDL crossing it.
.param hfirst=1 tramp=10u tstart=550u tsag=620u
.include inc/power_up.inc

* threshold reference
VRH refh 0 {vdd}
VRL refl 0 PWL(0 {vddl} 100u {vddl} 560u 0.6)
xref refh refl 0 frcr frcbr vgoodr stim_vddl_det
.save v(frcr) v(refl)

.control
tran 0.2u 1.13m
let vhh = v(vddh)[length(v(vddh))-1]
let vh = vhh/2
let tsag = 620u

* threshold and its crossing
meas tran vth_fall_v find v(refl) when v(frcr)=$&vh rise=1
meas tran t_cross when v(vddl)=$&vth_fall_v fall=1 td=$&tsag

* the pulse ran before the sag
let t_pre = tsag - 1u
meas tran i_pre find i(vit) at=$&t_pre
let i_cath_ua = -1e6*i_pre

* safe state: N gates below 10 % of VDDH, P gates above 90 %, shorting gate below 10 %
let lo = 0.1*vhh
let hi = 0.9*vhh
meas tran t_frc when v(xdut.xrow.frc)=$&vh rise=1 td=$&tsag
meas tran t_nch when v(xdut.nchh)=$&lo fall=1 td=$&tsag
meas tran t_pref when v(xdut.prefb)=$&hi rise=1 td=$&tsag
meas tran t_shb when v(xdut.shb)=$&lo fall=1 td=$&tsag
let t_safe = max(max(t_nch, t_pref), t_shb)
let detect_ns = 1e9*(t_frc - t_cross)
let safe_ns = 1e9*(t_safe - t_cross)

* after the sag: bridge held off and shorting on to the end, through VDDL's return
let t_g0 = t_safe + 10n
let t_g1 = time[length(time)-1]
.include inc/gate_measure.inc
let shb_max_v = shb_max

* double layer at the sag and 500 us later
let vdl = v(e) - v(ref)
let t_500 = t_cross + 500u
meas tran dl_sag find vdl at=$&t_cross
meas tran dl_500 find vdl at=$&t_500
let dl_sag_mv = 1000*dl_sag
let dl_500us_mv = 1000*dl_500
print vth_fall_v i_cath_ua detect_ns safe_ns n_gate_max_v p_drive_max_v shb_max_v dl_sag_mv dl_500us_mv
.endc

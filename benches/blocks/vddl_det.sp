* vddl_det: the VDDL-absent detector's thresholds, hysteresis and static current; forced shifters
* VDDL ramps from its corner level to 0 V in 600 us, holds there for 20 us, and ramps back.
* Three level shifters on that VDDL are held in their unsafe states (N gate high, P gate low,
* shorting off) and must be forced safe. A fourth shifter, unforced, then flips at the falling
* threshold. The VDDL current also carries the leakage of the bench's receivers.
.include ../../spice/stim_vddl_det.spice
.include ../../spice/stim_lvlshift.spice
.param vdd=3.3 vddl=1.2

* supplies: the detector and the shifters each on their own VDDH source
Vdh vddh 0 {vdd}
Vlh vddhls 0 {vdd}
Vdl vddl 0 PWL(0 {vddl} 20u {vddl} 620u 0 640u 0 1240u {vddl} 1260u {vddl})

* detector; VGOOD loaded by the sequencer's reset receiver
Xdet vddh vddl 0 frc frcb vgood stim_vddl_det
Xrx vgood_b vgood vddl 0 sg13g2_buf_1

* shifters held unsafe: NCH and PCH high, SHORT low through the channel's inverter
Xbn inn nch_s vddl 0 sg13g2_buf_2
Xbs ins sh_s vddl 0 sg13g2_buf_2
Rn nch_s vddl 1k
Rs sh_s 0 1k
Xln vddhls vddl 0 inn ngate ngateb frc frcb stim_lvlshift
Xlp vddhls vddl 0 inn pgateh pgate frc frcb stim_lvlshift
Xis shn ins vddl 0 sg13g2_inv_1
Xls vddhls vddl 0 shn shb shob frc frcb stim_lvlshift

* unforced shifter for the flip test, on its own supplies; VDDL set to the falling threshold
Vfh vddhf 0 {vdd}
Vfl vddlf 0 {vddl}
Vfc fctl 0 PULSE(0 1 5m 1n 1n 2u 6u) ; toggles only in the second run
Bfin fin_s 0 V=v(vddlf)*v(fctl)
Rfin fin_s fin_r 1k
Xbf fin fin_r vddlf 0 sg13g2_buf_2
Xlf vddhf vddlf 0 fin fout foutb 0 vddhf stim_lvlshift

.save v(vddl) v(frc) v(vgood) v(ngate) v(pgate) v(shb) v(vddh) i(vdh) i(vdl) i(vlh) v(fin) v(fout) v(foutb) v(vddlf) v(vddhf)
.options method=gear reltol=1e-4

.control
tran 0.1u 1260u 0 0.5u
let vh = v(vddh)[0]/2

* thresholds: VDDL where FRC crosses half of VDDH
meas tran vfall find v(vddl) when v(frc)=$&vh rise=1
meas tran vrise find v(vddl) when v(frc)=$&vh fall=1
let vth_fall_v = vfall
let vth_rise_v = vrise
let hyst_mv = 1000*(vrise - vfall)

* FRC edges over the whole ramp: 2 when it switches once each way, more if it chatters
let nt = length(time)
let above = v(frc) gt vh
let steps = above[1,nt-1] - above[0,nt-2]
let frc_edges = mean(abs(steps))*(nt-1)

* static current, VDDL good and VDDL absent
meas tran ih_good avg i(vdh) from=5u to=18u
meas tran il_good avg i(vdl) from=5u to=18u
meas tran ih_zero avg i(vdh) from=622u to=638u
let static_vddh_ua = -ih_good*1e6
let static_vddl_ua = -il_good*1e6
let static_ua = static_vddh_ua + static_vddl_ua
let det_vddl0_ua = -ih_zero*1e6

* forced shifters: unsafe while VDDL is good, safe from 20 mV below the falling threshold down
* to 0 V and back up to that level
let vbelow = vfall - 0.02
meas tran t_below when v(vddl)=$&vbelow fall=1
meas tran t_back when v(vddl)=$&vbelow rise=1
meas tran n_good find v(ngate) at=10u
meas tran p_good find v(pgate) at=10u
meas tran s_good find v(shb) at=10u
meas tran n_max max v(ngate) from=$&t_below to=$&t_back
meas tran p_min min v(pgate) from=$&t_below to=$&t_back
meas tran s_max max v(shb) from=$&t_below to=$&t_back
meas tran g_max max v(vgood) from=$&t_below to=$&t_back
let vhh = v(vddh)[0]
let held = (n_good gt 0.9*vhh) * (p_good lt 0.1*vhh) * (s_good gt 0.9*vhh)
let safe = (n_max lt 0.1*vhh) * (p_min gt 0.9*vhh) * (s_max lt 0.1*vhh)
let forced_ok = held * safe
let vgood_low_ok = g_max lt 0.1

* the three forced shifters' VDDH current with VDDL at 0 V, per shifter
meas tran ils_zero avg i(vlh) from=622u to=638u
let ls_vddl0_na = -ils_zero*1e9/3
print vth_fall_v vth_rise_v hyst_mv frc_edges static_ua static_vddh_ua static_vddl_ua det_vddl0_ua forced_ok vgood_low_ok ls_vddl0_na

* an unforced shifter with VDDL at the falling threshold
let vf = vth_fall_v
alter vfl dc=$&vf
alter @vfc[pulse] = [ 0 1 1u 1n 1n 2u 6u ]
tran 0.1n 6u 0 2n
let vlh2 = v(vddlf)[0]/2
let vhh2 = v(vddhf)[0]/2
meas tran f_r trig v(fin) val=$&vlh2 rise=1 targ v(fout) val=$&vhh2 rise=1
meas tran f_f trig v(fin) val=$&vlh2 fall=1 targ v(fout) val=$&vhh2 fall=1
meas tran fb_f trig v(fin) val=$&vlh2 rise=1 targ v(foutb) val=$&vhh2 fall=1
meas tran fb_r trig v(fin) val=$&vlh2 fall=1 targ v(foutb) val=$&vhh2 rise=1
let ls_flip_at_fall_ns = 1e9*max(max(f_r, f_f), max(fb_f, fb_r))
let ls_flips_at_fall = ls_flip_at_fall_ns lt 50
print ls_flip_at_fall_ns ls_flips_at_fall
.endc
.end

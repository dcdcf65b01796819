* switches: level shifters driving the H-bridge and the shorting switch; flip times and Ron
* Each of the five shifters is driven by a kit buffer and loaded by its own switch gate. Flip times
* run from 50 % of the shifter's logic input to 50 % of OUT and OUTB on both edges; Ron is the
* drop over a bench test current with SNK held where the sink's output sits (0.7, 1.2, 1.5 V), and
* for the shorting switches at 111 and 550 uA. ls_start_ok is 1 when every gate starts idle.
* Static current per shifter is averaged in three quiet logic states.
* Timeline (us): 0-6 shorting on (Ron at 2.5 and 4.0); 7-15 cathodic (N switch at SNK 0.7, 1.2
* and 1.5 V at 10, 11.5 and 13, P switch at 12.5); 17-25 anodic (20, 21.5, 23; 22.5); 27 shorting
* on again; end 29.

.include ../../spice/stim_lvlshift.spice
.include ../../spice/stim_hbridge.spice
.include ../../spice/stim_short.spice
.include ../../spice/stim_vddl_det.spice

.param vdd=3.3
.param vddl=1.2
.param itest=111u
.param ishhi=550u
.options method=gear reltol=1e-4

* supplies: the shifters have their own, so that their static current is seen alone
Vddh vddh 0 {vdd}
Vddhls vddhls 0 {vdd}
Vddlls vddlls 0 {vddl}
Vddlb vddlb 0 {vddl}
Vddhd vddhd 0 {vdd}
Vddld vddld 0 {vddl}

* the VDDL-absent detector, on its own supplies, drives the shifters' output gates as in the channel
Xdet vddhd vddld 0 frc frcb vgood stim_vddl_det

* logic inputs, active high, at VDDL: PULSE -> 1 kOhm -> kit buffer -> shifter
Vsh p_sh 0 PULSE({vddl} 0 6u 1n 1n 21u 100u)
Vpch p_pch 0 PULSE(0 {vddl} 17u 1n 1n 8u 100u)
Vpref p_pref 0 PULSE(0 {vddl} 7u 1n 1n 8u 100u)
Vnch p_nch 0 PULSE(0 {vddl} 7u 1n 1n 8u 100u)
Vnref p_nref 0 PULSE(0 {vddl} 17u 1n 1n 8u 100u)
Rsh p_sh a_sh 1k
Rpch p_pch a_pch 1k
Rpref p_pref a_pref 1k
Rnch p_nch a_nch 1k
Rnref p_nref a_nref 1k
Xbsh l_sh a_sh vddlb 0 sg13g2_buf_2
Xbpch l_pch a_pch vddlb 0 sg13g2_buf_2
Xbpref l_pref a_pref vddlb 0 sg13g2_buf_2
Xbnch l_nch a_nch vddlb 0 sg13g2_buf_2
Xbnref l_nref a_nref vddlb 0 sg13g2_buf_2

* level shifters: PCHB, PREFB from OUTB (low = on); NCH, NREF from OUT (high = on); the shorting
* shifter takes SHORT inverted, as in the channel, and SHB is its OUT
Xish shn l_sh vddlb 0 sg13g2_inv_1
Xlsh vddhls vddlls 0 shn shb o_sh frc frcb stim_lvlshift
Xlpch vddhls vddlls 0 l_pch o_pch pchb frc frcb stim_lvlshift
Xlpref vddhls vddlls 0 l_pref o_pref prefb frc frcb stim_lvlshift
Xlnch vddhls vddlls 0 l_nch nch ob_nch frc frcb stim_lvlshift
Xlnref vddhls vddlls 0 l_nref nref ob_nref frc frcb stim_lvlshift

* the switches
Xhb vddh 0 snk ch ref pchb prefb nch nref stim_hbridge
Xsh vddh ch ref shb stim_short
Cw_ch ch 0 1p ; estimate: CH wiring to the electrode, as in every bench
Cw_ref ref 0 1p ; estimate: REF wiring to the electrode, as in every bench

* test currents (the electrode's stand-in), ramped only while their switches are on
Ishch ch 0 PWL(0 0 1u 0 1.5u {itest} 3u {itest} 3.5u {ishhi} 4.5u {ishhi} 5u 0)
Ishref ref 0 PWL(0 0 1u 0 1.5u {itest} 3u {itest} 3.5u {ishhi} 4.5u {ishhi} 5u 0)
Icath ref ch PWL(0 0 8u 0 8.5u {itest} 13.5u {itest} 14u 0)
Ianod ch ref PWL(0 0 18u 0 18.5u {itest} 23.5u {itest} 24u 0)
* SNK held where the sink's output sits: 0.7, 1.2, then 1.5 V, in each phase
Vsnk snk 0 PWL(0 0.7 10.5u 0.7 10.7u 1.2 11.8u 1.2 12u 1.5 14u 1.5 14.5u 0.7 20.5u 0.7 20.7u 1.2 21.8u 1.2 22u 1.5 24u 1.5 24.5u 0.7)

.save v(l_sh) v(l_pch) v(l_pref) v(l_nch) v(l_nref) v(o_sh) v(shb) v(o_pch) v(pchb) v(o_pref) v(prefb)
+ v(nch) v(ob_nch) v(nref) v(ob_nref) v(vddh) v(ch) v(ref) v(snk) i(vddhls) i(vddlls)
.tran 0.1n 29u 0 20n

* flip times, s: input rise -> OUT rise, OUTB fall; input fall -> OUT fall, OUTB rise
.meas tran sh_or trig v(l_sh) val={vddl/2} rise=1 targ v(o_sh) val={vdd/2} rise=1
.meas tran sh_obf trig v(l_sh) val={vddl/2} rise=1 targ v(shb) val={vdd/2} fall=1
.meas tran sh_of trig v(l_sh) val={vddl/2} fall=1 targ v(o_sh) val={vdd/2} fall=1
.meas tran sh_obr trig v(l_sh) val={vddl/2} fall=1 targ v(shb) val={vdd/2} rise=1
.meas tran pch_or trig v(l_pch) val={vddl/2} rise=1 targ v(o_pch) val={vdd/2} rise=1
.meas tran pch_obf trig v(l_pch) val={vddl/2} rise=1 targ v(pchb) val={vdd/2} fall=1
.meas tran pch_of trig v(l_pch) val={vddl/2} fall=1 targ v(o_pch) val={vdd/2} fall=1
.meas tran pch_obr trig v(l_pch) val={vddl/2} fall=1 targ v(pchb) val={vdd/2} rise=1
.meas tran pref_or trig v(l_pref) val={vddl/2} rise=1 targ v(o_pref) val={vdd/2} rise=1
.meas tran pref_obf trig v(l_pref) val={vddl/2} rise=1 targ v(prefb) val={vdd/2} fall=1
.meas tran pref_of trig v(l_pref) val={vddl/2} fall=1 targ v(o_pref) val={vdd/2} fall=1
.meas tran pref_obr trig v(l_pref) val={vddl/2} fall=1 targ v(prefb) val={vdd/2} rise=1
.meas tran nch_or trig v(l_nch) val={vddl/2} rise=1 targ v(nch) val={vdd/2} rise=1
.meas tran nch_obf trig v(l_nch) val={vddl/2} rise=1 targ v(ob_nch) val={vdd/2} fall=1
.meas tran nch_of trig v(l_nch) val={vddl/2} fall=1 targ v(nch) val={vdd/2} fall=1
.meas tran nch_obr trig v(l_nch) val={vddl/2} fall=1 targ v(ob_nch) val={vdd/2} rise=1
.meas tran nref_or trig v(l_nref) val={vddl/2} rise=1 targ v(nref) val={vdd/2} rise=1
.meas tran nref_obf trig v(l_nref) val={vddl/2} rise=1 targ v(ob_nref) val={vdd/2} fall=1
.meas tran nref_of trig v(l_nref) val={vddl/2} fall=1 targ v(nref) val={vdd/2} fall=1
.meas tran nref_obr trig v(l_nref) val={vddl/2} fall=1 targ v(ob_nref) val={vdd/2} rise=1
* the same in ns
.meas tran ls_sh_out_rise_ns param='sh_or*1e9'
.meas tran ls_sh_outb_fall_ns param='sh_obf*1e9'
.meas tran ls_sh_out_fall_ns param='sh_of*1e9'
.meas tran ls_sh_outb_rise_ns param='sh_obr*1e9'
.meas tran ls_pch_out_rise_ns param='pch_or*1e9'
.meas tran ls_pch_outb_fall_ns param='pch_obf*1e9'
.meas tran ls_pch_out_fall_ns param='pch_of*1e9'
.meas tran ls_pch_outb_rise_ns param='pch_obr*1e9'
.meas tran ls_pref_out_rise_ns param='pref_or*1e9'
.meas tran ls_pref_outb_fall_ns param='pref_obf*1e9'
.meas tran ls_pref_out_fall_ns param='pref_of*1e9'
.meas tran ls_pref_outb_rise_ns param='pref_obr*1e9'
.meas tran ls_nch_out_rise_ns param='nch_or*1e9'
.meas tran ls_nch_outb_fall_ns param='nch_obf*1e9'
.meas tran ls_nch_out_fall_ns param='nch_of*1e9'
.meas tran ls_nch_outb_rise_ns param='nch_obr*1e9'
.meas tran ls_nref_out_rise_ns param='nref_or*1e9'
.meas tran ls_nref_outb_fall_ns param='nref_obf*1e9'
.meas tran ls_nref_out_fall_ns param='nref_of*1e9'
.meas tran ls_nref_outb_rise_ns param='nref_obr*1e9'
.meas tran ls_flip_max_ns param='1e9*max(max(max(max(sh_or,sh_obf),max(sh_of,sh_obr)),max(max(pch_or,pch_obf),max(pch_of,pch_obr))),max(max(max(max(pref_or,pref_obf),max(pref_of,pref_obr)),max(max(nch_or,nch_obf),max(nch_of,nch_obr))),max(max(nref_or,nref_obf),max(nref_of,nref_obr))))'

* start-up state (an operating point that failed would leave a latch undecided): 1 when, at
* 0.5 us, SHB is low and PCHB, PREFB high within 10% of VDDH, and NCH, NREF low
.meas tran s_shb find v(shb) at=0.5u
.meas tran s_pchb find v(pchb) at=0.5u
.meas tran s_prefb find v(prefb) at=0.5u
.meas tran s_nch find v(nch) at=0.5u
.meas tran s_nref find v(nref) at=0.5u
.meas tran ls_start_ok param='(s_shb<0.1*vdd)*(s_pchb>0.9*vdd)*(s_prefb>0.9*vdd)*(s_nch<0.1*vdd)*(s_nref<0.1*vdd)'

* static current per shifter, pA, in quiet windows: idle (shorting on), cathodic, all off
.meas tran ih_idle avg i(vddhls) from=1.6u to=2.9u
.meas tran il_idle avg i(vddlls) from=1.6u to=2.9u
.meas tran ih_cath avg i(vddhls) from=8.6u to=9.9u
.meas tran il_cath avg i(vddlls) from=8.6u to=9.9u
.meas tran ih_gap avg i(vddhls) from=15.5u to=16.9u
.meas tran il_gap avg i(vddlls) from=15.5u to=16.9u
.meas tran ls_static_idle_pa param='-(ih_idle+il_idle)/5*1e12'
.meas tran ls_static_cath_pa param='-(ih_cath+il_cath)/5*1e12'
.meas tran ls_static_gap_pa param='-(ih_gap+il_gap)/5*1e12'

* Ron, Ohm: voltage across the switch over its test current
.meas tran v_shch find par('v(vddh)-v(ch)') at=2.5u
.meas tran v_shref find par('v(vddh)-v(ref)') at=2.5u
.meas tran v_shch_hi find par('v(vddh)-v(ch)') at=4u
.meas tran v_shref_hi find par('v(vddh)-v(ref)') at=4u
.meas tran v_pref find par('v(vddh)-v(ref)') at=12.5u
.meas tran v_nch07 find par('v(ch)-v(snk)') at=10u
.meas tran v_nch12 find par('v(ch)-v(snk)') at=11.5u
.meas tran v_nch15 find par('v(ch)-v(snk)') at=13u
.meas tran v_pch find par('v(vddh)-v(ch)') at=22.5u
.meas tran v_nref07 find par('v(ref)-v(snk)') at=20u
.meas tran v_nref12 find par('v(ref)-v(snk)') at=21.5u
.meas tran v_nref15 find par('v(ref)-v(snk)') at=23u
.meas tran ron_sh_ch_ohm param='v_shch/itest'
.meas tran ron_sh_ref_ohm param='v_shref/itest'
.meas tran ron_sh_ch_hi_ohm param='v_shch_hi/ishhi'
.meas tran ron_sh_ref_hi_ohm param='v_shref_hi/ishhi'
.meas tran ron_pch_ohm param='v_pch/itest'
.meas tran ron_pref_ohm param='v_pref/itest'
.meas tran ron_nch_snk07_ohm param='v_nch07/itest'
.meas tran ron_nch_snk12_ohm param='v_nch12/itest'
.meas tran ron_nch_snk15_ohm param='v_nch15/itest'
.meas tran ron_nref_snk07_ohm param='v_nref07/itest'
.meas tran ron_nref_snk12_ohm param='v_nref12/itest'
.meas tran ron_nref_snk15_ohm param='v_nref15/itest'
.meas tran ron_bridge_max_ohm param='max(max(max(v_pch,v_pref),max(v_nch15,v_nref15)),max(max(v_nch07,v_nch12),max(v_nref07,v_nref12)))/itest'
.meas tran ron_short_max_ohm param='max(max(v_shch,v_shref)/itest,max(v_shch_hi,v_shref_hi)/ishhi)'
.end

* seq_drive: the sequencer through d_cosim with kit receivers and drivers; phase timing
* Each output is loaded by about one level shifter's input. RST_N is low until 2 us and VGOOD is
* high. A START at 100 us falls inside the 500-cycle hold after reset and must be ignored; the
* START at 505.6 us, with RANGE_SEL high, starts the pulse. Rising clock edges at 0.25 us + k us.
* Times in us at 50 % of VDDL; early_start_ignored and range_ok are 1 when met. HOLD leads the
* cathodic edge by 2 us (hold_lead_us) and falls as shorting begins (hold_fall_us about 0).

.include ../../spice/stim_wdog.spice
.include ../inc/seq_drive.inc

.param vdd=3.3
.param vddl=1.2

Vvddl VDDL 0 {vddl}

* Clock and logic inputs through 1 kOhm source impedance
Vclk  clk_s   0 PULSE(0 {vddl} 0.25u 5n 5n 495n 1u)
Rclk  clk_s   CLK 1k
Vrst  rst_s   0 PWL(0 0 2u 0 2.005u {vddl})
Rrst  rst_s   RST_N 1k
Vst   start_s 0 PWL(0 0 100u 0 100.005u {vddl} 101u {vddl} 101.005u 0 505.6u 0 505.605u {vddl} 506.6u {vddl} 506.605u 0)
Rst   start_s START 1k
Vrs   rsel_s  0 PWL(0 0 505u 0 505.005u {vddl} 508u {vddl} 508.005u 0)
Rrs   rsel_s  RANGE_SEL 1k
Vvg   vgood_s 0 {vddl}
Rvg   vgood_s VGOOD 1k

Xwdog VDDL 0 CLK CLKOK CLKI stim_wdog
Xseq VDDL 0 CLKI RST_N START RANGE_SEL VGOOD CLKOK PCH PREF NCH NREF SHORT RANGE BUSY WAKE HOLD stim_seq_drive

* Loads: about one level shifter's input each
Cl_pch  PCH   0 50f
Cl_pref PREF  0 50f
Cl_nch  NCH   0 50f
Cl_nref NREF  0 50f
Cl_shrt SHORT 0 50f
Cl_rng  RANGE 0 50f
Cl_busy BUSY  0 50f
Cl_hold HOLD  0 50f

.save v(PCH) v(PREF) v(NCH) v(NREF) v(SHORT) v(RANGE) v(BUSY) v(HOLD) v(START) v(RST_N)
.tran 100n 800u 0 250n

.meas tran t_rst_r   when v(RST_N)={vddl/2} rise=1
.meas tran t_busy_f  when v(BUSY)={vddl/2} fall=1
.meas tran t_start2  when v(START)={vddl/2} rise=2
.meas tran t_short_f when v(SHORT)={vddl/2} fall=1
.meas tran t_pref_r  when v(PREF)={vddl/2} rise=1
.meas tran t_pref_f  when v(PREF)={vddl/2} fall=1
.meas tran t_nch_r   when v(NCH)={vddl/2} rise=1
.meas tran t_nch_f   when v(NCH)={vddl/2} fall=1
.meas tran t_pch_r   when v(PCH)={vddl/2} rise=1
.meas tran t_pch_f   when v(PCH)={vddl/2} fall=1
.meas tran t_nref_r  when v(NREF)={vddl/2} rise=1
.meas tran t_nref_f  when v(NREF)={vddl/2} fall=1
.meas tran t_short_r when v(SHORT)={vddl/2} rise=last
.meas tran t_hold_r  when v(HOLD)={vddl/2} rise=1
.meas tran t_hold_f  when v(HOLD)={vddl/2} fall=1
.meas tran pref_max_early max v(PREF) from=0 to=505u
.meas tran rng_mid   find v(RANGE) at=577u

.meas tran cath_us       param='(t_pref_f-t_pref_r)*1e6'
.meas tran cath_nch_us   param='(t_nch_f-t_nch_r)*1e6'
.meas tran anod_us       param='(t_pch_f-t_pch_r)*1e6'
.meas tran anod_nref_us  param='(t_nref_f-t_nref_r)*1e6'
.meas tran gap_us        param='(t_pch_r-t_pref_f)*1e6'
.meas tran start_cath_us param='(t_pref_r-t_start2)*1e6'
.meas tran dead_pre_us   param='(t_pref_r-t_short_f)*1e6'
.meas tran dead_post_us  param='(t_short_r-t_pch_f)*1e6'
.meas tran hold_lead_us  param='(t_pref_r-t_hold_r)*1e6'
.meas tran hold_fall_us  param='(t_hold_f-t_short_r)*1e6'
.meas tran reset_hold_us param='(t_busy_f-t_rst_r)*1e6'
.meas tran early_start_ignored param='pref_max_early < vddl/2 ? 1 : 0'
.meas tran range_ok      param='rng_mid > vddl/2 ? 1 : 0'

.end

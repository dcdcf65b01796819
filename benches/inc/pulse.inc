* pulse: the whole channel with its sequencer (d_cosim) driving one full-scale biphasic pulse into
* the electrode model, then 500 us of shorting. Included by pulse_hi.sp and pulse_lo.sp, which set
* rsel (RANGE_SEL).
* Timeline: reset low until 2.2 us; the sequencer holds busy for 500 cycles after reset; START at
* 506 us (busy falls about 503.5 us); 20 cycles of settling with shorting on; cathodic ~528 us;
* anodic ~638 us; shorting again ~739 us; residual read 500 us after shorting begins.
.include ../../spice/stim_channel.spice
.include seq_drive.inc
.include electrode.inc
.param vdd=3.3 vddl=1.2 vin=1.0
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
* IBIAS: 5 uA bench current source with 10 MOhm in parallel
IB vddh ibias 5u
RIB vddh ibias 10meg
* the pixel holds VIN, through 10 kOhm of source impedance
VPIX pix 0 {vin}
RPIX pix vin 10k
CWVIN vin 0 0.2p
* 1 MHz clock, 5 ns edges, and reset, start and range select, each through 1 kOhm
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 2.2u 0 2.205u {vddl})
RRST rsts rst_n 1k
VSTART starts 0 PWL(0 0 506u 0 506.005u {vddl} 508u {vddl} 508.005u 0)
RSTART starts start 1k
VRSEL rsels 0 {rsel*vddl}
RRSEL rsels rsel 1k
xseq vddlg 0 clk rst_n start rsel pch pref nch nref short range busy stim_seq_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref stim_channel
.save v(ch) v(ref) v(e) i(vit) v(short) v(nch) v(pch) v(pref) v(nref) v(vddl) v(vddh) v(rsels) i(vddh) i(vddlc)
.control
tran 0.2u 1.26m
.include pulse_measure.inc
.endc

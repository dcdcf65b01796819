* clock_stop: the whole channel with its sequencer (d_cosim) and the electrode model, 100 uA range,
* VIN = 1.0 V, one START at 506 us; the clock stops in the middle of the pulse and returns 1 ms
* later. The including deck sets nclk (clock pulses before the stop), high (1: the clock stops with
* a rising edge; 0: after a falling edge) and hold (the level it stops at, in VDDL: 1 or 0, or 0.5
* for a rising edge that reaches only VDDL/2). The last edge is at nclk us + high x 0.5 us, and the
* first edge after the stop 1000.5 us later. A second START, 20 us after the clock's return, comes
* while busy is held and must be ignored.
.include ../../spice/stim_channel.spice
.include ../../spice/stim_wdog.spice
.include seq_drive.inc
.include electrode.inc
.include row_load.inc
.param vdd=3.3 vddl=1.2 vin=1.0
.param tlast={nclk*1u + high*0.5u}
.param tre={tlast + 1000.5u}

* supplies
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}

* IBIAS: 5 uA with 10 MOhm in parallel
IB vddh ibias 5u
RIB vddh ibias 10meg

* the pixel holds VIN, through 10 kOhm
VPIX pix 0 {vin}
RPIX pix vin 10k
CWVIN vin 0 0.2p

* 1 MHz clock with 5 ns edges through 1 kOhm, in three sources in series: nclk pulses, the level
* held through the stop, and the clock again from its first edge after the stop
VCLK1 clks clk1 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u {nclk})
VCLK2 clk1 clk2 PWL(0 0 {tlast} 0 {tlast+5n} {hold*vddl} {tre} {hold*vddl} {tre+5n} 0)
VCLK3 clk2 0 PULSE(0 {vddl} {tre + high*0.5u} 5n 5n 495n 1u)
RCLK clks clk 1k

* reset, start and range select, each through 1 kOhm
VRST rsts 0 PWL(0 0 2.2u 0 2.205u {vddl})
RRST rsts rst_n 1k
VSTART starts 0 PWL(0 0 506u 0 506.005u {vddl} 508u {vddl} 508.005u 0 {tre+20u} 0 {tre+20.005u} {vddl} {tre+22u} {vddl} {tre+22.005u} 0)
RSTART starts start 1k
RRSEL vddl rsel 1k

* sequencer and channel
xwdog vddlg 0 clk clkok clki stim_wdog
xseq vddlg 0 clki rst_n start rsel vgood clkok pch pref nch nref short range busy wake hold stim_seq_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
.save v(clk) v(ch) v(ref) v(e) i(vit) v(short) v(nch) v(pch) v(pref) v(nref) v(busy) v(vddl) v(vddh)
+ v(xdut.nchh) v(xdut.nrefh) v(xdut.pchb) v(xdut.prefb) v(xdut.shb)

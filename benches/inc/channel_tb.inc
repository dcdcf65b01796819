* channel_tb: the whole channel with its sequencer (d_cosim), the electrode model, supplies, IBIAS and stimulus
* Included by the pulse benches and the review benches, which set every parameter:
*   rsel            RANGE_SEL from the start (1: 100 uA range)
*   slope           the pixel's drift from 500 us on, V/s (0 for the sign-off rows)
*   start2          time of a second START (beyond the run: none)
*   trsel2, rsel2   RANGE_SEL changes to rsel2 at trsel2
*   treset2         time of a second reset, 2 us long
* Reset is low until 2.2 us and busy is held for 500 cycles after it, so START comes at 506 us:
* cathodic from about 528 us, anodic from about 638 us, shorting again from about 739 us.
.include ../../spice/stim_channel.spice
.include seq_drive.inc
.include electrode.inc
.include row_load.inc
.param vdd=3.3 vddl=1.2 vin=1.0

* supplies, up in the first microsecond
* The run starts from the channel unpowered, because an operating point of the powered channel
* with its sequencer's outputs still unknown did not converge.
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDLC vddl 0 PWL(0 0 1u {vddl})
VDDLG vddlg 0 PWL(0 0 1u {vddl})

* IBIAS: 5 uA with 10 MOhm in parallel
IB vddh ibias 5u
RIB vddh ibias 10meg

* the pixel holds VIN on 2 pF, behind 10 kOhm
VPIX pix 0 PWL(0 {vin} 500u {vin} 3m {vin+slope*2.5m})
RPIX pix vin 10k
CHOLD vin 0 2p
CWVIN vin 0 0.2p

* 1 MHz clock with 5 ns edges, reset, start and range select, each through 1 kOhm
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 2.2u 0 2.205u {vddl} {treset2} {vddl} {treset2+5n} 0 {treset2+2u} 0 {treset2+2.005u} {vddl})
RRST rsts rst_n 1k
VSTART starts 0 PWL(0 0 506u 0 506.005u {vddl} 508u {vddl} 508.005u 0 {start2} 0 {start2+5n} {vddl} {start2+2u} {vddl} {start2+2.005u} 0)
RSTART starts start 1k
VRSEL rsels 0 PWL(0 {rsel*vddl} {trsel2} {rsel*vddl} {trsel2+5n} {rsel2*vddl})
RRSEL rsels rsel 1k

* sequencer and channel
* The watchdog is left out and CLKOK tied high by a kit cell: its timers, cleared at every clock
* edge, make this transient 2.5 times longer (docs/failures.md, entry 25). blocks_wdog shows that
* a running clock never trips it, and the clock_stop benches run the channel with it.
Xtie clkok vddlg 0 sg13g2_tiehi
xseq vddlg 0 clk rst_n start rsel vgood clkok pch pref nch nref short range busy wake hold stim_seq_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
.save v(ch) v(ref) v(e) i(vit) v(short) v(nch) v(pch) v(pref) v(nref) v(vddl) v(vddh) v(rsels) v(busy) v(rst_n) v(wake) i(vddh) i(vddlc)

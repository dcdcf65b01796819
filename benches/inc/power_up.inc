* power_up: the whole channel and its sequencer (d_cosim) on ramping supplies, with the electrode model
* The including deck sets hfirst (1: VDDH ramps first, 0: VDDL first), tramp (each supply's ramp
* time), tstart (a START; beyond the run for none) and tsag (VDDL falls to 0.7 V for 40 us; beyond
* the run for none). The first supply ramps from 1 us, the second 20 us after the first is up.
* RST_N is tied to VDDL, so the only reset the sequencer sees at power-up is VGOOD.
.include ../../spice/stim_channel.spice
.include ../../spice/stim_wdog.spice
.include seq_drive.inc
.include electrode.inc
.include row_load.inc
.param vdd=3.3 vddl=1.2 vin=1.0
.param tfirst=1u tsecond={1u+tramp+20u}
.param th0={hfirst > 0.5 ? tfirst : tsecond}
.param tl0={hfirst > 0.5 ? tsecond : tfirst}

* supplies, each through 2 Ohm into 10 nF of decoupling beside the channel
VHSRC vhs 0 PWL(0 0 {th0} 0 {th0+tramp} {vdd})
RHSRC vhs vddh 2
CHDEC vddh 0 10n
VLSRC vls 0 PWL(0 0 {tl0} 0 {tl0+tramp} {vddl} {tsag} {vddl} {tsag+1u} 0.7 {tsag+40u} 0.7 {tsag+41u} {vddl})
RLSRC vls vddl 2
CLDEC vddl 0 10n

* IBIAS follows VDDH up, 10 MOhm in parallel
IB vddh ibias PWL(0 0 {th0} 0 {th0+tramp} 5u)
RIB vddh ibias 10meg

* the pixel holds VIN through 10 kOhm
VPIX pix 0 {vin}
RPIX pix vin 10k
CWVIN vin 0 0.2p

* 1 MHz clock with 5 ns edges, start and range select through 1 kOhm; RST_N and RANGE_SEL tied to VDDL
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
RRST vddl rst_n 1k
VSTART starts 0 PWL(0 0 {tstart} 0 {tstart+5n} {vddl} {tstart+2u} {vddl} {tstart+2.005u} 0)
RSTART starts start 1k
RRSEL vddl rsel 1k

* sequencer and channel, both on the ramping VDDL
xwdog vddl 0 clk clkok clki stim_wdog
xseq vddl 0 clki rst_n start rsel vgood clkok pch pref nch nref short range busy wake hold stim_seq_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
.save v(ch) v(ref) v(e) i(vit) v(vddh) v(vddl) v(vgood) v(busy) v(short) v(nch) v(pref)
+ v(clkok) v(xdut.nchh) v(xdut.nrefh) v(xdut.pchb) v(xdut.prefb) v(xdut.shb) v(xdut.xrow.frc) i(vhsrc) i(vlsrc)

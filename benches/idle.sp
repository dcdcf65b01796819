* idle: supply current between pulses, VIN = 0 V, shorting on, from a transient
* The mean of all current the channel draws from VDDH and VDDL, IBIAS included (its bench source
* hangs from the channel's VDDH), over 20 us of the shorting interval (30 to 50 us), after the
* level shifters have been driven to their state. The clock watchdog beside the sequencer runs
* from the channel's VDDL, so its current counts too.
.include ../spice/stim_channel.spice
.include ../spice/stim_wdog.spice
.include inc/logic_drive.inc
.include inc/electrode.inc
.param vdd=3.3 vddl=1.2
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg
VPIX pix 0 0
RPIX pix vin 10k
CWVIN vin 0 0.2p
* idle: RANGE=1, bridge off, SHORT=1; every input toggles once at 2 us so each shifter is driven
* through a real edge to its idle state
VRNG lrng 0 PWL(0 0 2u 0 2.005u {vddl})
VPCH lpch 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VPREF lpref 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VNCH lnch 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VNREF lnref 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VSH lsh 0 PWL(0 0 2u 0 2.005u {vddl})
xlog vddlg 0 lrng lpch lpref lnch lnref lsh range pch pref nch nref short logic_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood stim_channel

* clock watchdog, clocked at 1 MHz, loaded by the sequencer's receiver on the bench's VDDL
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
xwdog vddl 0 clk clkok clki stim_wdog
xrx clkok_b clkok vddlg 0 sg13g2_buf_1
Cw_clki clki 0 5f ; estimate: the sequencer's clock pin and its route, as in seq_drive.inc
.save i(vddh) i(vddlc) v(ch) v(ref) v(vddh) v(vddl) v(clkok_b)
.control
tran 10n 50u
meas tran ih avg i(vddh) from=30u to=50u
meas tran il avg i(vddlc) from=30u to=50u
let supply_ua = -(ih + il)*1e6
meas tran vch find v(ch) at=50u
let ch_below_mv = 1000*(v(vddh)[0] - vch)
* the watchdog sees the clock through the window
meas tran clkok_min min v(clkok_b) from=30u to=50u
let clock_good = clkok_min gt v(vddl)[0]/2
print supply_ua ch_below_mv clock_good
.endc

* idle: supply current between pulses, the pixel asleep, from a transient
* supply_ua is the channel's mean draw from VDDH and VDDL, IBIAS included (its bench source hangs
* from the channel's VDDH), VIN = 0, over 20 us of the shorting interval (80 to 100 us), after
* every input has been driven through a real edge to its idle state at 2 us; the pixel falls
* asleep there. The clock watchdog beside the sequencer runs from the channel's VDDL, so its
* current counts too. Two more rows, one on each range, each with a pixel at VIN = 0 and one at
* 1.0 V, give the pixel asleep and the row alone on supplies of their own.
.include ../spice/stim_channel.spice
.include ../spice/stim_wdog.spice
.include inc/logic_drive.inc
.include inc/row_load.inc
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

* idle levels: bridge off, SHORT=1, asleep; every input toggles once at 2 us
VRNG lrng 0 PWL(0 0 2u 0 2.005u {vddl})
VRNGL lrngl 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VPCH lpch 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VPREF lpref 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VNCH lnch 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VNREF lnref 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
VSH lsh 0 PWL(0 0 2u 0 2.005u {vddl})
VWAKE lwake 0 PWL(0 {vddl} 2u {vddl} 2.005u 0)
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive
xlogl vddlg 0 lrngl lpch lpref lnch lnref lsh lwake rangel pchl prefl nchl nrefl shortl wakel logic_drive

* the channel, 100 uA range, VIN = 0
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load

* clock watchdog, clocked at 1 MHz, loaded by the sequencer's receiver on the bench's VDDL
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
xwdog vddl 0 clk clkok clki stim_wdog
xrx clkok_b clkok vddlg 0 sg13g2_buf_1
Cw_clki clki 0 5f ; estimate: the sequencer's clock pin and its route, as in seq_drive.inc

* rows alone, one on each range, on supplies of their own
VRH vrh 0 {vdd}
VRHL vrhl 0 {vddl}
IBH vrh ibh 5u
RIBH vrh ibh 10meg
xrowh vrh vrhl 0 ibh range pch pref nch nref short wake vgh vbph vcph vcnh vbpsh vnsh
+ rngh rngbh pchbh prefbh nchhh nrefhh shbh wakehh wakebh stim_row
VRL vrl 0 {vdd}
VRLL vrll 0 {vddl}
IBL vrl ibl 5u
RIBL vrl ibl 10meg
xrowl vrl vrll 0 ibl rangel pchl prefl nchl nrefl shortl wakel vgl vbpl vcpl vcnl vbpsl vnsl
+ rngl rngbl pchbl prefbl nchhl nrefhl shbl wakehl wakebl stim_row

* pixels asleep at VIN = 0 and 1.0 V on each range, each VIN through 10 kOhm
VP0 p0 0 0
VP1 p1 0 1.0
RVH0 p0 vinh0 10k
RVH1 p1 vinh1 10k
RVL0 p0 vinl0 10k
RVL1 p1 vinl1 10k
VAH0 vddh aph0 0
VAH1 vddh aph1 0
VAL0 vddh apl0 0
VAL1 vddh apl1 0
xph0 aph0 0 vinh0 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nchhh nrefhh shbh wakehh wakebh chh0 refh0 stim_pixel
xph1 aph1 0 vinh1 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nchhh nrefhh shbh wakehh wakebh chh1 refh1 stim_pixel
xpl0 apl0 0 vinl0 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nchhl nrefhl shbl wakehl wakebl chl0 refl0 stim_pixel
xpl1 apl1 0 vinl1 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nchhl nrefhl shbl wakehl wakebl chl1 refl1 stim_pixel

.save i(vddh) i(vddlc) v(ch) v(ref) v(vddh) v(vddl) v(clkok_b) i(vrh) i(vrhl) i(vrl) i(vrll)
+ i(vah0) i(vah1) i(val0) i(val1) v(xdut.wakeh) v(wakehh) v(wakehl)
.control
tran 100n 100u
* a run cut short leaves no figure
let t_last = time[length(time)-1]
if t_last < 99.9u
  echo idle: the transient stopped at $&t_last
  quit 1
end
meas tran ih avg i(vddh) from=80u to=100u
meas tran il avg i(vddlc) from=80u to=100u
let supply_ua = -(ih + il)*1e6
meas tran vch find v(ch) at=100u
let ch_below_mv = 1000*(v(vddh)[length(v(vddh))-1] - vch)
* the watchdog sees the clock through the window
meas tran clkok_min min v(clkok_b) from=80u to=100u
let clock_good = clkok_min gt v(vddl)[length(v(vddl))-1]/2
* every pixel asleep: its wake line low
meas tran wake_max max v(xdut.wakeh) from=80u to=100u
meas tran wake_max_h max v(wakehh) from=80u to=100u
meas tran wake_max_l max v(wakehl) from=80u to=100u
let asleep = (wake_max lt 0.1) and (wake_max_h lt 0.1) and (wake_max_l lt 0.1)
print supply_ua ch_below_mv clock_good asleep

* the pixel asleep, from VDDH
meas tran ph0 avg i(vah0) from=80u to=100u
meas tran ph1 avg i(vah1) from=80u to=100u
meas tran pl0 avg i(val0) from=80u to=100u
meas tran pl1 avg i(val1) from=80u to=100u
let pixel_hi_0_ua = ph0*1e6
let pixel_hi_1_ua = ph1*1e6
let pixel_lo_0_ua = pl0*1e6
let pixel_lo_1_ua = pl1*1e6
let pixel_sleep_ua = max(max(pixel_hi_0_ua, pixel_hi_1_ua), max(pixel_lo_0_ua, pixel_lo_1_ua))
print pixel_hi_0_ua pixel_hi_1_ua pixel_lo_0_ua pixel_lo_1_ua pixel_sleep_ua

* the row alone, IBIAS included, on each range
meas tran rh avg i(vrh) from=80u to=100u
meas tran rhl avg i(vrhl) from=80u to=100u
meas tran rl avg i(vrl) from=80u to=100u
meas tran rll avg i(vrll) from=80u to=100u
let row_hi_ua = -(rh + rhl)*1e6
let row_lo_ua = -(rl + rll)*1e6
let row_ua = max(row_hi_ua, row_lo_ua)
print row_hi_ua row_lo_ua row_ua
.endc

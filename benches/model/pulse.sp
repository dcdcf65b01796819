* model pulse: one full-scale pulse of the whole channel into the electrode model, to the start of shorting
* Logic comes through 1 kOhm and kit buffers on the sequencer's cycle timing, without its reset
* hold. Each input toggles once at 1 us, so every level shifter is driven through a real edge;
* the range toggle leaves the loop 19 us to settle, as the sequencer's 20 settling cycles do, and
* WAKE rises there from sleep as the sequencer's wake does at start.
* The run deck sets rsel (1: 100 uA range), tph (phase length), cdl and rf (double layer).

.param tsh0=20u tcs=21u tce={tcs+tph} tas={tce+10u} tae={tas+tph} tsh1={tae+1u}
.csparam tstop={tsh1+2u}

* supplies and bias: VDDL up in the first 0.5 us, then VDDH and IBIAS by 0.9 us
* The run starts from the channel unpowered, because the powered channel's operating point is
* fragile: with the 25 uA leg wired as one unit, gmin and source stepping both failed at skew.
* VDDL comes first so that the VDDL-absent detector does not force and then release in mid-ramp,
* where at skew the release can stop the transient (timestep too small at IBIAS).
VDDH vddh 0 PWL(0 0 0.5u 0 0.9u {vdd})
VDDLC vddl 0 PWL(0 0 0.5u {vddl})
VDDLG vddlg 0 PWL(0 0 0.5u {vddl})
IB vddh ibias PWL(0 0 0.5u 0 0.9u 5u)
RIB vddh ibias 10meg

* breakpoints every 20 ns through the supplies' ramp, where IBIAS's diode is on the edge of
* convergence
VBRK brk 0 PWL(0n 0 20n 0 40n 0 60n 0 80n 0 100n 0 120n 0 140n 0
+ 160n 0 180n 0 200n 0 220n 0 240n 0 260n 0 280n 0 300n 0 320n 0 340n 0
+ 360n 0 380n 0 400n 0 420n 0 440n 0 460n 0 480n 0 500n 0 520n 0 540n 0
+ 560n 0 580n 0 600n 0 620n 0 640n 0 660n 0 680n 0 700n 0 720n 0 740n 0
+ 760n 0 780n 0 800n 0 820n 0 840n 0 860n 0 880n 0 900n 0 920n 0 940n 0
+ 960n 0 980n 0 1000n 0)
RBRK brk 0 1meg

* full scale from the pixel
VPIX pix 0 1.0
RPIX pix vin 10k
CWVIN vin 0 0.2p

* logic on cycle boundaries, 5 ns edges
VRNG lrng 0 PWL(0 {(1-rsel)*vddl} 1u {(1-rsel)*vddl} 1.005u {rsel*vddl})
VSH lsh 0 PWL(0 0 1u 0 1.005u {vddl} {tsh0} {vddl} {tsh0+5n} 0 {tsh1} 0 {tsh1+5n} {vddl})
VPREF lpref 0 PWL(0 {vddl} 1u {vddl} 1.005u 0 {tcs} 0 {tcs+5n} {vddl} {tas} {vddl} {tas+5n} 0)
VNCH lnch 0 PWL(0 {vddl} 1u {vddl} 1.005u 0 {tcs} 0 {tcs+5n} {vddl} {tce} {vddl} {tce+5n} 0)
VPCH lpch 0 PWL(0 {vddl} 1u {vddl} 1.005u 0 {tas} 0 {tas+5n} {vddl} {tae} {vddl} {tae+5n} 0)
VNREF lnref 0 PWL(0 {vddl} 1u {vddl} 1.005u 0 {tas} 0 {tas+5n} {vddl} {tae} {vddl} {tae+5n} 0)
VWAKE lwake 0 PWL(0 0 1u 0 1.005u {vddl} {tsh1} {vddl} {tsh1+5n} 0)
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive

* channel, the row's gate loads, and the electrode with 1 pF of estimated wiring on CH and REF
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
VIT ch chx 0
RT chx e 10k
CDL e ref {cdl}
RF e ref {rf}
CWCH ch 0 1p
CWREF ref 0 1p

.save i(vit) v(short) v(nch) v(pch) v(e) v(ref)
.control
tran 0.2u $&tstop
let vdl = v(e) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt i(vit) v(short) v(nch) v(pch) vdl
.endc

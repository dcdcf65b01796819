* wake_tb: a row's pixels woken from a long sleep, each against one awake throughout
* Included by wake_hi.sp and wake_lo.sp, which set rsel (1: 100 uA range). Codes 1, 2, 4, 16 and
* 255 (VIN = code x 1.0 V / 255) each have a woken pixel (w) on the row's WAKE line and an awake
* one (a) with its sleep switches tied to the rails, each with its own electrode and its own held
* VIN (benches/inc/pixel_hold.inc). The row's shifters carry the gates of a row of pixels.
* Each VIN tracks its source through 10 kOhm and a closed sample switch until HOLD rises (thold,
* the sampling instant); from then on the switch is off, with its gates at the rails, and VIN
* stands on its 2.2 pF with no source behind it. thold set before tw puts the whole wake's charge
* on the hold, as a pixel sampling at START would.
* An operating point of the powered row asleep did not converge, so the run starts unpowered.
.include ../../spice/stim_row.spice
.include ../../spice/stim_pixel.spice
.include logic_drive.inc
.include pixel_hold.inc
.include row_load.inc
.include electrode_model.inc
.param vdd=3.3 vddl=1.2 cw=1p
.param tw=500u
.param thold={tw+19u}
.csparam tstop={tw+234u}
.csparam tcheck={tw+233.9u}

* supplies and IBIAS, up in the first 2 us
* With 1 us ramps wake_lo stopped at skew at 0.77 us (timestep too small at IBIAS).
VDDH vddh 0 PWL(0 0 2u {vdd})
VDDLC vddl 0 PWL(0 0 2u {vddl})
VDDLG vddlg 0 PWL(0 0 2u {vddl})
IB vddh ib PWL(0 0 2u 5u)
RIB vddh ib 10meg
Cw_ib ib 0 0.2p ; estimate: the IBIAS line from the bias generator

* breakpoints every 20 ns through the supplies' ramp, where IBIAS's diode is on the edge of
* convergence
VBRK brk 0 PWL(0n 0 20n 0 40n 0 60n 0 80n 0 100n 0 120n 0 140n 0
+ 160n 0 180n 0 200n 0 220n 0 240n 0 260n 0 280n 0 300n 0 320n 0 340n 0
+ 360n 0 380n 0 400n 0 420n 0 440n 0 460n 0 480n 0 500n 0 520n 0 540n 0
+ 560n 0 580n 0 600n 0 620n 0 640n 0 660n 0 680n 0 700n 0 720n 0 740n 0
+ 760n 0 780n 0 800n 0 820n 0 840n 0 860n 0 880n 0 900n 0 920n 0 940n 0
+ 960n 0 980n 0 1000n 0 1020n 0 1040n 0 1060n 0 1080n 0 1100n 0 1120n 0 1140n 0
+ 1160n 0 1180n 0 1200n 0 1220n 0 1240n 0 1260n 0 1280n 0 1300n 0 1320n 0 1340n 0
+ 1360n 0 1380n 0 1400n 0 1420n 0 1440n 0 1460n 0 1480n 0 1500n 0 1520n 0 1540n 0
+ 1560n 0 1580n 0 1600n 0 1620n 0 1640n 0 1660n 0 1680n 0 1700n 0 1720n 0 1740n 0
+ 1760n 0 1780n 0 1800n 0 1820n 0 1840n 0 1860n 0 1880n 0 1900n 0 1920n 0 1940n 0
+ 1960n 0 1980n 0 2000n 0)
RBRK brk 0 1meg

* logic, timed as the sequencer times a pulse from WAKE
* The pixels sleep from power-up until tw, as the sequencer leaves them after a pulse. HOLD rises
* 19 us after WAKE, shorting ends 20 us after it, and one all-off cycle leads the cathodic phase;
* after the anodic phase one all-off cycle leads shorting, where WAKE and HOLD fall.
VRNG lrng 0 {rsel*vddl}
VPREF lpref 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl} {tw+131u} {vddl} {tw+131.005u} 0)
VNCH lnch 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl} {tw+121u} {vddl} {tw+121.005u} 0)
VPCH lpch 0 PWL(0 0 {tw+131u} 0 {tw+131.005u} {vddl} {tw+231u} {vddl} {tw+231.005u} 0)
VNREF lnref 0 PWL(0 0 {tw+131u} 0 {tw+131.005u} {vddl} {tw+231u} {vddl} {tw+231.005u} 0)
VSH lsh 0 PWL(0 {vddl} {tw+20u} {vddl} {tw+20.005u} 0 {tw+232u} 0 {tw+232.005u} {vddl})
VWAKE lwake 0 PWL(0 0 {tw} 0 {tw+0.005u} {vddl} {tw+232u} {vddl} {tw+232.005u} 0)
VHOLD lhold 0 PWL(0 0 {thold} 0 {thold+0.005u} {vddl} {tw+232u} {vddl} {tw+232.005u} 0)
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive
RHOLD lhold bhold 1k
XBHOLD hold bhold vddlg 0 sg13g2_buf_2 ; as the sequencer's hold output
Cw_hold hold 0 0.1p ; estimate: the hold line along ten pixels

* the row
xrow vddh vddl 0 ib range pch pref nch nref short wake vgood vbp vcp vcn vbps vns
+ rng rngb pchb prefb ngch ngref shb wk wkb stim_row
xload 0 rng rngb pchb prefb ngch ngref shb wk wkb row_load

* code 1
VP1 p1 0 0.0039216
xhw1 vddlg 0 p1 hold hw1 pixel_hold
VPINW1 hw1 vinw1 0
CWW1 vinw1 0 0.2p
xha1 vddlg 0 p1 hold vina1 pixel_hold
CWA1 vina1 0 0.2p
xw1 vddh 0 vinw1 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb wk wkb chw1 refw1 stim_pixel
xa1 vddh 0 vina1 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb vddh 0 cha1 refa1 stim_pixel
VITW1 chw1 tw1 0
xew1 tw1 refw1 ew1 electrode_model
CWCW1 chw1 0 {cw}
CWRW1 refw1 0 {cw}
VITA1 cha1 ta1 0
xea1 ta1 refa1 ea1 electrode_model
CWCA1 cha1 0 {cw}
CWRA1 refa1 0 {cw}

* code 2
VP2 p2 0 0.0078431
xhw2 vddlg 0 p2 hold hw2 pixel_hold
VPINW2 hw2 vinw2 0
CWW2 vinw2 0 0.2p
xha2 vddlg 0 p2 hold vina2 pixel_hold
CWA2 vina2 0 0.2p
xw2 vddh 0 vinw2 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb wk wkb chw2 refw2 stim_pixel
xa2 vddh 0 vina2 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb vddh 0 cha2 refa2 stim_pixel
VITW2 chw2 tw2 0
xew2 tw2 refw2 ew2 electrode_model
CWCW2 chw2 0 {cw}
CWRW2 refw2 0 {cw}
VITA2 cha2 ta2 0
xea2 ta2 refa2 ea2 electrode_model
CWCA2 cha2 0 {cw}
CWRA2 refa2 0 {cw}

* code 4
VP3 p3 0 0.0156863
xhw3 vddlg 0 p3 hold hw3 pixel_hold
VPINW3 hw3 vinw3 0
CWW3 vinw3 0 0.2p
xha3 vddlg 0 p3 hold vina3 pixel_hold
CWA3 vina3 0 0.2p
xw3 vddh 0 vinw3 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb wk wkb chw3 refw3 stim_pixel
xa3 vddh 0 vina3 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb vddh 0 cha3 refa3 stim_pixel
VITW3 chw3 tw3 0
xew3 tw3 refw3 ew3 electrode_model
CWCW3 chw3 0 {cw}
CWRW3 refw3 0 {cw}
VITA3 cha3 ta3 0
xea3 ta3 refa3 ea3 electrode_model
CWCA3 cha3 0 {cw}
CWRA3 refa3 0 {cw}

* code 16
VP4 p4 0 0.0627451
xhw4 vddlg 0 p4 hold hw4 pixel_hold
VPINW4 hw4 vinw4 0
CWW4 vinw4 0 0.2p
xha4 vddlg 0 p4 hold vina4 pixel_hold
CWA4 vina4 0 0.2p
xw4 vddh 0 vinw4 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb wk wkb chw4 refw4 stim_pixel
xa4 vddh 0 vina4 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb vddh 0 cha4 refa4 stim_pixel
VITW4 chw4 tw4 0
xew4 tw4 refw4 ew4 electrode_model
CWCW4 chw4 0 {cw}
CWRW4 refw4 0 {cw}
VITA4 cha4 ta4 0
xea4 ta4 refa4 ea4 electrode_model
CWCA4 cha4 0 {cw}
CWRA4 refa4 0 {cw}

* code 255
VP5 p5 0 1.0000000
xhw5 vddlg 0 p5 hold hw5 pixel_hold
VPINW5 hw5 vinw5 0
CWW5 vinw5 0 0.2p
xha5 vddlg 0 p5 hold vina5 pixel_hold
CWA5 vina5 0 0.2p
xw5 vddh 0 vinw5 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb wk wkb chw5 refw5 stim_pixel
xa5 vddh 0 vina5 vbp vcp vcn vbps vns rng rngb pchb prefb ngch ngref shb vddh 0 cha5 refa5 stim_pixel
VITW5 chw5 tw5 0
xew5 tw5 refw5 ew5 electrode_model
CWCW5 chw5 0 {cw}
CWRW5 refw5 0 {cw}
VITA5 cha5 ta5 0
xea5 ta5 refa5 ea5 electrode_model
CWCA5 cha5 0 {cw}
CWRA5 refa5 0 {cw}

.save v(vddl) v(wake) v(hold) v(nch) v(pch) v(wk) i(vitw1) i(vita1) i(vpinw1) v(vinw1) v(vina1) i(vitw2) i(vita2) i(vpinw2) v(vinw2) v(vina2) i(vitw3) i(vita3) i(vpinw3) v(vinw3) v(vina3) i(vitw4) i(vita4) i(vpinw4) v(vinw4) v(vina4) i(vitw5) i(vita5) i(vpinw5) v(vinw5) v(vina5)
.control
tran 5u $&tstop
* a run cut short leaves no figure
let t_last = time[length(time)-1]
if t_last < tcheck
  echo wake: the transient stopped at $&t_last
  quit 1
end
let vh = v(vddl)[length(v(vddl))-1]/2
meas tran t_w when v(wake)=$&vh rise=1
meas tran t_h when v(hold)=$&vh rise=1
meas tran t_c when v(nch)=$&vh rise=1
meas tran t_a when v(pch)=$&vh fall=1
* every pixel on the WAKE line asleep just before the wake
let t_before = t_w - 1u
meas tran wk_before find v(wk) at=$&t_before
if wk_before > 0.1
  echo wake: the pixels were awake before WAKE rose
  quit 1
end
set wake_cases = ( 1 2 3 4 5 )
.include wake_measure.inc
.endc

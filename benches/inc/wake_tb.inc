* wake_tb: a row's pixels woken from a long sleep, each against one awake throughout
* Included by wake_hi.sp and wake_lo.sp, which set rsel (1: 100 uA range). One row with pixels at
* codes 1, 2, 4, 16 and 255 of the 256-step range (VIN = code x 1.0 V / 255). Each code has a
* woken pixel (w) on the row's WAKE line and an awake one (a) whose sleep switches are tied to the
* rails; each has its own electrode and its own VIN, 10 kOhm onto a 2 pF hold. The channel powers
* up in the first microsecond and sleeps until tw, as the sequencer would leave it after a pulse;
* WAKE rises there, shorting ends 20 us later and the cathodic phase starts after one all-off
* cycle. The row's shifters carry the gates of a row of pixels (benches/inc/row_load.inc).
* An operating point of the powered row asleep did not converge, so the run starts unpowered.
.include ../../spice/stim_row.spice
.include ../../spice/stim_pixel.spice
.include logic_drive.inc
.include row_load.inc
.include electrode_model.inc
.param vdd=3.3 vddl=1.2 cw=1p
.param tw=500u
.csparam tstop={tw+42u}
.csparam tcheck={tw+41.9u}

* supplies, up in the first microsecond
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDLC vddl 0 PWL(0 0 1u {vddl})
VDDLG vddlg 0 PWL(0 0 1u {vddl})
IB vddh ib 5u
RIB vddh ib 10meg

* logic: WAKE, shorting off 20 us later, cathodic after one all-off cycle
VRNG lrng 0 {rsel*vddl}
VPCH lpch 0 0
VPREF lpref 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl})
VNCH lnch 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl})
VNREF lnref 0 0
VSH lsh 0 PWL(0 {vddl} {tw+20u} {vddl} {tw+20.005u} 0)
VWAKE lwake 0 PWL(0 0 {tw} 0 {tw+0.005u} {vddl})
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive

* the row
xrow vddh vddl 0 ib range pch pref nch nref short wake vgood vbp vcp vcn vbps vns
+ rng rngb pchb prefb ngch ngref shb wk wkb stim_row
xload 0 rng rngb pchb prefb ngch ngref shb wk wkb row_load

* code 1
VP1 p1 0 0.0039216
RPW1 p1 hw1 10k
CHW1 hw1 0 2p
VPINW1 hw1 vinw1 0
CWW1 vinw1 0 0.2p
RPA1 p1 vina1 10k
CHA1 vina1 0 2p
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
RPW2 p2 hw2 10k
CHW2 hw2 0 2p
VPINW2 hw2 vinw2 0
CWW2 vinw2 0 0.2p
RPA2 p2 vina2 10k
CHA2 vina2 0 2p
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
RPW3 p3 hw3 10k
CHW3 hw3 0 2p
VPINW3 hw3 vinw3 0
CWW3 vinw3 0 0.2p
RPA3 p3 vina3 10k
CHA3 vina3 0 2p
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
RPW4 p4 hw4 10k
CHW4 hw4 0 2p
VPINW4 hw4 vinw4 0
CWW4 vinw4 0 0.2p
RPA4 p4 vina4 10k
CHA4 vina4 0 2p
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
RPW5 p5 hw5 10k
CHW5 hw5 0 2p
VPINW5 hw5 vinw5 0
CWW5 vinw5 0 0.2p
RPA5 p5 vina5 10k
CHA5 vina5 0 2p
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

.save v(vddl) v(wake) v(nch) v(wk) i(vitw1) i(vita1) i(vpinw1) v(vinw1) v(vina1) i(vitw2) i(vita2) i(vpinw2) v(vinw2) v(vina2) i(vitw3) i(vita3) i(vpinw3) v(vinw3) v(vina3) i(vitw4) i(vita4) i(vpinw4) v(vinw4) v(vina4) i(vitw5) i(vita5) i(vpinw5) v(vinw5) v(vina5)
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
meas tran t_c when v(nch)=$&vh rise=1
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

* wake: a row's pixels woken from a long sleep, each against one awake throughout
* Two rows, on the 100 uA (h) and 25 uA (l) ranges, each with pixels at codes 1, 2, 4, 16 and 255
* of the 256-step range (VIN = code x 1.0 V / 255). Each code has a woken pixel (w) on the row's
* WAKE line and an awake one (a) whose sleep switches are tied to the rails; each has its own
* electrode and its own VIN, 10 kOhm onto a 2 pF hold. The channel powers up in the first
* microsecond and sleeps until 1000 us, as the sequencer would leave it after a pulse; WAKE rises
* there, shorting ends 20 us later and the cathodic phase starts after one all-off cycle. The
* row's shifters carry the gates of a row of pixels besides those simulated (benches/inc/row_load.inc).
.include ../spice/stim_row.spice
.include ../spice/stim_pixel.spice
.include inc/logic_drive.inc
.include inc/row_load.inc
.include inc/electrode_model.inc
.param cw=1p
.param vdd=3.3 vddl=1.2
.param tw=1000u

* supplies, up in the first microsecond
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDLC vddl 0 PWL(0 0 1u {vddl})
VDDLG vddlg 0 PWL(0 0 1u {vddl})
IBH vddh ibh 5u
RIBH vddh ibh 10meg
IBL vddh ibl 5u
RIBL vddh ibl 10meg

* logic: WAKE, shorting off 20 us later, cathodic after one all-off cycle
VRH lrh 0 {vddl}
VRL lrl 0 0
VPCH lpch 0 0
VPREF lpref 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl})
VNCH lnch 0 PWL(0 0 {tw+21u} 0 {tw+21.005u} {vddl})
VNREF lnref 0 0
VSH lsh 0 PWL(0 {vddl} {tw+20u} {vddl} {tw+20.005u} 0)
VWAKE lwake 0 PWL(0 0 {tw} 0 {tw+0.005u} {vddl})
xlogh vddlg 0 lrh lpch lpref lnch lnref lsh lwake rangeh pchh prefh nchh nrefh shorth wakeh logic_drive
xlogl vddlg 0 lrl lpch lpref lnch lnref lsh lwake rangel pchl prefl nchl nrefl shortl wakel logic_drive

* row on the 100 uA range
xrowh vddh vddl 0 ibh rangeh pchh prefh nchh nrefh shorth wakeh vgoodh vbph vcph vcnh vbpsh vnsh
+ rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh stim_row
xloadh 0 rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh row_load
* code 1
VPh1 ph1 0 0.0039216
RPWh1 ph1 hwh1 10k
CHWh1 hwh1 0 2p
VPINWh1 hwh1 vinwh1 0
CWWh1 vinwh1 0 0.2p
RPAh1 ph1 vinah1 10k
CHAh1 vinah1 0 2p
xwh1 vddh 0 vinwh1 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh chwh1 refwh1 stim_pixel
xah1 vddh 0 vinah1 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh vddh 0 chah1 refah1 stim_pixel
VITWh1 chwh1 twh1 0
xewh1 twh1 refwh1 ewh1 electrode_model
CWCWh1 chwh1 0 {cw}
CWRWh1 refwh1 0 {cw}
VITAh1 chah1 tah1 0
xeah1 tah1 refah1 eah1 electrode_model
CWCAh1 chah1 0 {cw}
CWRAh1 refah1 0 {cw}
* code 2
VPh2 ph2 0 0.0078431
RPWh2 ph2 hwh2 10k
CHWh2 hwh2 0 2p
VPINWh2 hwh2 vinwh2 0
CWWh2 vinwh2 0 0.2p
RPAh2 ph2 vinah2 10k
CHAh2 vinah2 0 2p
xwh2 vddh 0 vinwh2 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh chwh2 refwh2 stim_pixel
xah2 vddh 0 vinah2 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh vddh 0 chah2 refah2 stim_pixel
VITWh2 chwh2 twh2 0
xewh2 twh2 refwh2 ewh2 electrode_model
CWCWh2 chwh2 0 {cw}
CWRWh2 refwh2 0 {cw}
VITAh2 chah2 tah2 0
xeah2 tah2 refah2 eah2 electrode_model
CWCAh2 chah2 0 {cw}
CWRAh2 refah2 0 {cw}
* code 4
VPh3 ph3 0 0.0156863
RPWh3 ph3 hwh3 10k
CHWh3 hwh3 0 2p
VPINWh3 hwh3 vinwh3 0
CWWh3 vinwh3 0 0.2p
RPAh3 ph3 vinah3 10k
CHAh3 vinah3 0 2p
xwh3 vddh 0 vinwh3 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh chwh3 refwh3 stim_pixel
xah3 vddh 0 vinah3 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh vddh 0 chah3 refah3 stim_pixel
VITWh3 chwh3 twh3 0
xewh3 twh3 refwh3 ewh3 electrode_model
CWCWh3 chwh3 0 {cw}
CWRWh3 refwh3 0 {cw}
VITAh3 chah3 tah3 0
xeah3 tah3 refah3 eah3 electrode_model
CWCAh3 chah3 0 {cw}
CWRAh3 refah3 0 {cw}
* code 16
VPh4 ph4 0 0.0627451
RPWh4 ph4 hwh4 10k
CHWh4 hwh4 0 2p
VPINWh4 hwh4 vinwh4 0
CWWh4 vinwh4 0 0.2p
RPAh4 ph4 vinah4 10k
CHAh4 vinah4 0 2p
xwh4 vddh 0 vinwh4 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh chwh4 refwh4 stim_pixel
xah4 vddh 0 vinah4 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh vddh 0 chah4 refah4 stim_pixel
VITWh4 chwh4 twh4 0
xewh4 twh4 refwh4 ewh4 electrode_model
CWCWh4 chwh4 0 {cw}
CWRWh4 refwh4 0 {cw}
VITAh4 chah4 tah4 0
xeah4 tah4 refah4 eah4 electrode_model
CWCAh4 chah4 0 {cw}
CWRAh4 refah4 0 {cw}
* code 255
VPh5 ph5 0 1.0000000
RPWh5 ph5 hwh5 10k
CHWh5 hwh5 0 2p
VPINWh5 hwh5 vinwh5 0
CWWh5 vinwh5 0 0.2p
RPAh5 ph5 vinah5 10k
CHAh5 vinah5 0 2p
xwh5 vddh 0 vinwh5 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh wkh wkbh chwh5 refwh5 stim_pixel
xah5 vddh 0 vinah5 vbph vcph vcnh vbpsh vnsh rngh rngbh pchbh prefbh nghh ngrh shbh vddh 0 chah5 refah5 stim_pixel
VITWh5 chwh5 twh5 0
xewh5 twh5 refwh5 ewh5 electrode_model
CWCWh5 chwh5 0 {cw}
CWRWh5 refwh5 0 {cw}
VITAh5 chah5 tah5 0
xeah5 tah5 refah5 eah5 electrode_model
CWCAh5 chah5 0 {cw}
CWRAh5 refah5 0 {cw}

* row on the 25 uA range
xrowl vddh vddl 0 ibl rangel pchl prefl nchl nrefl shortl wakel vgoodl vbpl vcpl vcnl vbpsl vnsl
+ rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl stim_row
xloadl 0 rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl row_load
* code 1
VPl1 pl1 0 0.0039216
RPWl1 pl1 hwl1 10k
CHWl1 hwl1 0 2p
VPINWl1 hwl1 vinwl1 0
CWWl1 vinwl1 0 0.2p
RPAl1 pl1 vinal1 10k
CHAl1 vinal1 0 2p
xwl1 vddh 0 vinwl1 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl chwl1 refwl1 stim_pixel
xal1 vddh 0 vinal1 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl vddh 0 chal1 refal1 stim_pixel
VITWl1 chwl1 twl1 0
xewl1 twl1 refwl1 ewl1 electrode_model
CWCWl1 chwl1 0 {cw}
CWRWl1 refwl1 0 {cw}
VITAl1 chal1 tal1 0
xeal1 tal1 refal1 eal1 electrode_model
CWCAl1 chal1 0 {cw}
CWRAl1 refal1 0 {cw}
* code 2
VPl2 pl2 0 0.0078431
RPWl2 pl2 hwl2 10k
CHWl2 hwl2 0 2p
VPINWl2 hwl2 vinwl2 0
CWWl2 vinwl2 0 0.2p
RPAl2 pl2 vinal2 10k
CHAl2 vinal2 0 2p
xwl2 vddh 0 vinwl2 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl chwl2 refwl2 stim_pixel
xal2 vddh 0 vinal2 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl vddh 0 chal2 refal2 stim_pixel
VITWl2 chwl2 twl2 0
xewl2 twl2 refwl2 ewl2 electrode_model
CWCWl2 chwl2 0 {cw}
CWRWl2 refwl2 0 {cw}
VITAl2 chal2 tal2 0
xeal2 tal2 refal2 eal2 electrode_model
CWCAl2 chal2 0 {cw}
CWRAl2 refal2 0 {cw}
* code 4
VPl3 pl3 0 0.0156863
RPWl3 pl3 hwl3 10k
CHWl3 hwl3 0 2p
VPINWl3 hwl3 vinwl3 0
CWWl3 vinwl3 0 0.2p
RPAl3 pl3 vinal3 10k
CHAl3 vinal3 0 2p
xwl3 vddh 0 vinwl3 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl chwl3 refwl3 stim_pixel
xal3 vddh 0 vinal3 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl vddh 0 chal3 refal3 stim_pixel
VITWl3 chwl3 twl3 0
xewl3 twl3 refwl3 ewl3 electrode_model
CWCWl3 chwl3 0 {cw}
CWRWl3 refwl3 0 {cw}
VITAl3 chal3 tal3 0
xeal3 tal3 refal3 eal3 electrode_model
CWCAl3 chal3 0 {cw}
CWRAl3 refal3 0 {cw}
* code 16
VPl4 pl4 0 0.0627451
RPWl4 pl4 hwl4 10k
CHWl4 hwl4 0 2p
VPINWl4 hwl4 vinwl4 0
CWWl4 vinwl4 0 0.2p
RPAl4 pl4 vinal4 10k
CHAl4 vinal4 0 2p
xwl4 vddh 0 vinwl4 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl chwl4 refwl4 stim_pixel
xal4 vddh 0 vinal4 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl vddh 0 chal4 refal4 stim_pixel
VITWl4 chwl4 twl4 0
xewl4 twl4 refwl4 ewl4 electrode_model
CWCWl4 chwl4 0 {cw}
CWRWl4 refwl4 0 {cw}
VITAl4 chal4 tal4 0
xeal4 tal4 refal4 eal4 electrode_model
CWCAl4 chal4 0 {cw}
CWRAl4 refal4 0 {cw}
* code 255
VPl5 pl5 0 1.0000000
RPWl5 pl5 hwl5 10k
CHWl5 hwl5 0 2p
VPINWl5 hwl5 vinwl5 0
CWWl5 vinwl5 0 0.2p
RPAl5 pl5 vinal5 10k
CHAl5 vinal5 0 2p
xwl5 vddh 0 vinwl5 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl wkl wkbl chwl5 refwl5 stim_pixel
xal5 vddh 0 vinal5 vbpl vcpl vcnl vbpsl vnsl rngl rngbl pchbl prefbl nghl ngrl shbl vddh 0 chal5 refal5 stim_pixel
VITWl5 chwl5 twl5 0
xewl5 twl5 refwl5 ewl5 electrode_model
CWCWl5 chwl5 0 {cw}
CWRWl5 refwl5 0 {cw}
VITAl5 chal5 tal5 0
xeal5 tal5 refal5 eal5 electrode_model
CWCAl5 chal5 0 {cw}
CWRAl5 refal5 0 {cw}

.save v(vddl) v(wakeh) v(nchh) v(wkh) v(wkl) i(vitwh1) i(vitah1) i(vpinwh1) v(vinwh1) v(vinah1) i(vitwh2) i(vitah2) i(vpinwh2) v(vinwh2) v(vinah2) i(vitwh3) i(vitah3) i(vpinwh3) v(vinwh3) v(vinah3) i(vitwh4) i(vitah4) i(vpinwh4) v(vinwh4) v(vinah4) i(vitwh5) i(vitah5) i(vpinwh5) v(vinwh5) v(vinah5) i(vitwl1) i(vital1) i(vpinwl1) v(vinwl1) v(vinal1) i(vitwl2) i(vital2) i(vpinwl2) v(vinwl2) v(vinal2) i(vitwl3) i(vital3) i(vpinwl3) v(vinwl3) v(vinal3) i(vitwl4) i(vital4) i(vpinwl4) v(vinwl4) v(vinal4) i(vitwl5) i(vital5) i(vpinwl5) v(vinwl5) v(vinal5)
.control
tran 0.5u 1042u
let vh = v(vddl)[length(v(vddl))-1]/2
meas tran t_w when v(wakeh)=$&vh rise=1
meas tran t_c when v(nchh)=$&vh rise=1
* every pixel on the WAKE lines asleep just before the wake
let t_before = t_w - 1u
meas tran wk_h find v(wkh) at=$&t_before
meas tran wk_l find v(wkl) at=$&t_before
let asleep = (wk_h lt 0.1) and (wk_l lt 0.1)
print asleep
if asleep = 0
  set wake_cases = ( none )
else
  set wake_cases = ( h1 h2 h3 h4 h5 l1 l2 l3 l4 l5 )
end
.include inc/wake_measure.inc
.endc

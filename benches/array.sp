* array: one row and 32 pixels switching together through one full-scale pulse, 100 uA range
.include ../spice/stim_row.spice
.include ../spice/stim_pixel.spice
.include inc/seq_drive.inc
.include inc/electrode_model.inc
.include inc/array_pixel.inc
.param vdd=3.3 vddl=1.2

* whole pixels' codes, VIN = code x 1.0 V / 255
* code_min raises every code to at least its value (--at code_min=255: all eight at full scale).
.param code0=1 code1=2 code2=4 code3=16 code4=64 code5=128 code6=255 code7=255 code_min=0

* supplies, up in the first microsecond
* The run starts from the array unpowered, because an operating point of the powered array with
* its sequencer's outputs still unknown did not converge.
VDDP vddh 0 PWL(0 0 1u {vdd})
VDDR vddr 0 PWL(0 0 1u {vdd})
VDDLC vddl 0 PWL(0 0 1u {vddl})
VDDLG vddlg 0 PWL(0 0 1u {vddl})

* IBIAS: 5 uA with 10 MOhm in parallel, from the row's supply
IB vddr ibias 5u
RIB vddr ibias 10meg

* 1 MHz clock with 5 ns edges, reset, start and range select, each through 1 kOhm
VCLK clks 0 PULSE(0 {vddl} 0.5u 5n 5n 495n 1u)
RCLK clks clk 1k
VRST rsts 0 PWL(0 0 2.2u 0 2.205u {vddl})
RRST rsts rst_n 1k
VSTART starts 0 PWL(0 0 506u 0 506.005u {vddl} 508u {vddl} 508.005u 0)
RSTART starts start 1k
VRSEL rsels 0 {vddl}
RRSEL rsels rsel 1k

* sequencer, its watchdog left out and CLKOK tied high as in the pulse benches
Xtie clkok vddlg 0 sg13g2_tiehi
xseq vddlg 0 clk rst_n start rsel vgood clkok pch pref nch nref short range busy wake hold stim_seq_drive

* the row
xrow vddr vddl 0 ibias range pch pref nch nref short wake vgood vbp vcp vcn vbps vns
+ rng rngb pchb prefb nchh nrefh shb wakeh wakeb stim_row

* wire along 32 pixels, about 5 mm a line
* The 24 reduced pixels carry the switch gates that kit devices on these lines stood for before,
* so those devices are gone.
Cw_rng rng 0 0.8p ; estimate
Cw_rngb rngb 0 0.8p ; estimate
Cw_pchb pchb 0 0.8p ; estimate
Cw_prefb prefb 0 0.8p ; estimate
Cw_nch nchh 0 0.8p ; estimate
Cw_nref nrefh 0 0.8p ; estimate
Cw_shb shb 0 0.8p ; estimate
Cw_wake wakeh 0 0.8p ; estimate
Cw_wakeb wakeb 0 0.8p ; estimate

* pixel 0
VP0 p0 0 {max(code0,code_min)/255}
RP0 p0 vin0 10k
CHOLD0 vin0 0 2p
Cw_vin0 vin0 0 0.2p ; estimate
VAP0 vddh vddh0 0
xpix0 vddh0 0 vin0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch0 ref0 stim_pixel
VIT0 ch0 t0 0
xel0 t0 ref0 e0 electrode_model
Cw_ch0 ch0 0 1p ; estimate
Cw_ref0 ref0 0 1p ; estimate

* pixel 1
VP1 p1 0 {max(code1,code_min)/255}
RP1 p1 vin1 10k
CHOLD1 vin1 0 2p
Cw_vin1 vin1 0 0.2p ; estimate
VAP1 vddh vddh1 0
xpix1 vddh1 0 vin1 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch1 ref1 stim_pixel
VIT1 ch1 t1 0
xel1 t1 ref1 e1 electrode_model
Cw_ch1 ch1 0 1p ; estimate
Cw_ref1 ref1 0 1p ; estimate

* pixel 2
VP2 p2 0 {max(code2,code_min)/255}
RP2 p2 vin2 10k
CHOLD2 vin2 0 2p
Cw_vin2 vin2 0 0.2p ; estimate
VAP2 vddh vddh2 0
xpix2 vddh2 0 vin2 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch2 ref2 stim_pixel
VIT2 ch2 t2 0
xel2 t2 ref2 e2 electrode_model
Cw_ch2 ch2 0 1p ; estimate
Cw_ref2 ref2 0 1p ; estimate

* pixel 3
VP3 p3 0 {max(code3,code_min)/255}
RP3 p3 vin3 10k
CHOLD3 vin3 0 2p
Cw_vin3 vin3 0 0.2p ; estimate
VAP3 vddh vddh3 0
xpix3 vddh3 0 vin3 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch3 ref3 stim_pixel
VIT3 ch3 t3 0
xel3 t3 ref3 e3 electrode_model
Cw_ch3 ch3 0 1p ; estimate
Cw_ref3 ref3 0 1p ; estimate

* pixel 4
VP4 p4 0 {max(code4,code_min)/255}
RP4 p4 vin4 10k
CHOLD4 vin4 0 2p
Cw_vin4 vin4 0 0.2p ; estimate
VAP4 vddh vddh4 0
xpix4 vddh4 0 vin4 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch4 ref4 stim_pixel
VIT4 ch4 t4 0
xel4 t4 ref4 e4 electrode_model
Cw_ch4 ch4 0 1p ; estimate
Cw_ref4 ref4 0 1p ; estimate

* pixel 5
VP5 p5 0 {max(code5,code_min)/255}
RP5 p5 vin5 10k
CHOLD5 vin5 0 2p
Cw_vin5 vin5 0 0.2p ; estimate
VAP5 vddh vddh5 0
xpix5 vddh5 0 vin5 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch5 ref5 stim_pixel
VIT5 ch5 t5 0
xel5 t5 ref5 e5 electrode_model
Cw_ch5 ch5 0 1p ; estimate
Cw_ref5 ref5 0 1p ; estimate

* pixel 6
VP6 p6 0 {max(code6,code_min)/255}
RP6 p6 vin6 10k
CHOLD6 vin6 0 2p
Cw_vin6 vin6 0 0.2p ; estimate
VAP6 vddh vddh6 0
xpix6 vddh6 0 vin6 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch6 ref6 stim_pixel
VIT6 ch6 t6 0
xel6 t6 ref6 e6 electrode_model
Cw_ch6 ch6 0 1p ; estimate
Cw_ref6 ref6 0 1p ; estimate

* pixel 7
VP7 p7 0 {max(code7,code_min)/255}
RP7 p7 vin7 10k
CHOLD7 vin7 0 2p
Cw_vin7 vin7 0 0.2p ; estimate
VAP7 vddh vddh7 0
xpix7 vddh7 0 vin7 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch7 ref7 stim_pixel
VIT7 ch7 t7 0
xel7 t7 ref7 e7 electrode_model
Cw_ch7 ch7 0 1p ; estimate
Cw_ref7 ref7 0 1p ; estimate

* reduced pixels 8 to 31, each at full scale on its own electrode (inc/array_pixel.inc)
xpix8 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix9 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix10 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix11 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix12 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix13 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix14 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix15 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix16 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix17 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix18 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix19 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix20 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix21 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix22 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix23 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix24 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix25 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix26 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix27 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix28 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix29 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix30 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel
xpix31 vddh 0 vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb array_pixel

.save v(short) v(nch) v(pch) v(vddl) v(vddh) v(rsels) v(wake) v(vbp) v(vcp) v(vcn) v(vbps) v(vns)
+ i(vddr) i(vddlc) v(xpix8.ch) v(xpix8.e)
+ v(ch0) v(ref0) v(e0) i(vit0) i(vap0) v(ch1) v(ref1) v(e1) i(vit1) i(vap1)
+ v(ch2) v(ref2) v(e2) i(vit2) i(vap2) v(ch3) v(ref3) v(e3) i(vit3) i(vap3)
+ v(ch4) v(ref4) v(e4) i(vit4) i(vap4) v(ch5) v(ref5) v(e5) i(vit5) i(vap5)
+ v(ch6) v(ref6) v(e6) i(vit6) i(vap6) v(ch7) v(ref7) v(e7) i(vit7) i(vap7)
.control
tran 0.2u 1.26m
let t_from = 300u
set array_pixels = ( 0 1 2 3 4 5 6 7 )
.include inc/array_measure.inc

* one reduced pixel's tissue current 50 us into the cathodic phase, uA
let v_tissue = v(xpix8.ch) - v(xpix8.e)
let t_reduced = t_cathodic + 50u
meas tran v_reduced find v_tissue at=$&t_reduced
let reduced_ua = 1e6*v_reduced/10k
print reduced_ua
.endc

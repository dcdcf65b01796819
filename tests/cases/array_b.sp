* array_b: two pixels pulsed together, of known figures, for benches/inc/array_measure.inc (test
* case B). Written for the project's measurement tests; no circuit. As case A with the pixels'
* records swapped and every bias step of the other sign: pixel 1 -50 uA then +51 uA, 0.8 mV,
* 0.5 uA between pulses; pixel 2 -100 uA then +99 uA, 1.5 mV, 0.3 uA. VBP rises 3 mV and
* dips 5 mV, VCP rises 7 mV and dips 2 mV, VCN dips 1 mV.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 612u 0 612.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 PWL(0 0 511u 0 511.01u 1.2 611u 1.2 611.01u 0)

* pixel 1
ITIS1 0 ch1 PWL(0 0 401u 0 401.01u -50u 501u -50u 501.01u 0 511u 0 511.01u 51u 611u 51u 611.01u 0)
VIT1 ch1 chx1 0
RL1 chx1 vddh 1
VE1 e1 ref1 0.8m
VREF1 ref1 vddh 0
IAP1 0 ap1 PWL(0 0.5u 600u 0.5u 600.01u 5u 1000u 5u 1000.01u 0.5u)
VAP1 ap1 0 0

* pixel 2
ITIS2 0 ch2 PWL(0 0 401u 0 401.01u -100u 501u -100u 501.01u 0 511u 0 511.01u 99u 611u 99u 611.01u 0)
VIT2 ch2 chx2 0
RL2 chx2 vddh 1
VE2 e2 ref2 1.5m
VREF2 ref2 vddh 0
IAP2 0 ap2 0.3u
VAP2 ap2 0 0

* row
IR vr 0 12u
VDDR vr 0 0
IRL vrl 0 3u
VDDLC vrl 0 0
VVBP vbp 0 PWL(0 2.0 300u 2.0 300.01u 1.95 350u 1.95 350.01u 2.0 450u 2.0 450.01u 2.003 460u 2.003 460.01u 1.995 470u 1.995 470.01u 2.0 700u 2.0 700.01u 1.95 710u 1.95 710.01u 2.0)
VVCP vcp 0 PWL(0 1.5 300u 1.5 300.01u 1.55 350u 1.55 350.01u 1.5 520u 1.5 520.01u 1.507 530u 1.507 530.01u 1.498 540u 1.498 540.01u 1.5 700u 1.5 700.01u 1.55 710u 1.55 710.01u 1.5)
VVCN vcn 0 PWL(0 1.0 480u 1.0 480.01u 0.999 490u 0.999 490.01u 1.0 700u 1.0 700.01u 1.05 710u 1.05 710.01u 1.0)
.control
tran 0.1u 1.2m
let t_from = 300u
set array_pixels = ( 1 2 )
.include ../../benches/inc/array_measure.inc
.endc
.end

* array_a: two pixels pulsed together, of known figures, for benches/inc/array_measure.inc (test
* case A). Written for the project's measurement tests; no circuit. WAKE rises at 380 us and falls
* at 612 us; shorting ends at 400 us, cathodic logic 401 to 501 us, anodic 511 to 611 us,
* shorting again at 612 us, so the bias window runs from 380 to 642 us. Pixel 1: -80 uA until
* 402.5 us (rise 1.5 us), then -100 uA, then +99 uA (net -70 pC), double layer 1.5 mV, 0.3 uA
* between pulses; pixel 2: -50 uA, then +40 uA until 514 us (rise 3 us), then +51 uA (net
* +67 pC), 0.8 mV, 0.5 uA between pulses (5 uA during the pulse). Row 12 uA from VDDH and 3 uA
* from VDDL. Each bias line's worst step inside the window is VBP +12 mV at 382 us, VCP -7 mV at
* 535 us, VCN +15 mV at 630 us, VBPS -8 mV at 383 us, VNS +1 mV at 383 us; larger steps before
* WAKE and after the window are outside.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 612u 0 612.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 PWL(0 0 511u 0 511.01u 1.2 611u 1.2 611.01u 0)
VWAKE wake 0 PWL(0 0 380u 0 380.01u 1.2 612u 1.2 612.01u 0)

* pixel 1
ITIS1 0 ch1 PWL(0 0 401u 0 401.01u -80u 402.5u -80u 402.51u -100u 501u -100u 501.01u 0 511u 0 511.01u 99u 611u 99u 611.01u 0)
VIT1 ch1 chx1 0
RL1 chx1 vddh 1
VE1 e1 ref1 1.5m
VREF1 ref1 vddh 0
IAP1 0 ap1 0.3u
VAP1 ap1 0 0

* pixel 2
ITIS2 0 ch2 PWL(0 0 401u 0 401.01u -50u 501u -50u 501.01u 0 511u 0 511.01u 40u 514u 40u 514.01u 51u 611u 51u 611.01u 0)
VIT2 ch2 chx2 0
RL2 chx2 vddh 1
VE2 e2 ref2 0.8m
VREF2 ref2 vddh 0
IAP2 0 ap2 PWL(0 0.5u 600u 0.5u 600.01u 5u 1000u 5u 1000.01u 0.5u)
VAP2 ap2 0 0

* row
IR vr 0 12u
VDDR vr 0 0
IRL vrl 0 3u
VDDLC vrl 0 0
VVBP vbp 0 PWL(0 2 300u 2 300.01u 2.05 350u 2.05 350.01u 2 380u 2 382u 2.012 384u 2 463u 2 465u 1.997 467u 2 703u 2 705u 2.05 707u 2)
VVCP vcp 0 PWL(0 1.5 300u 1.5 300.01u 1.45 350u 1.45 350.01u 1.5 523u 1.5 525u 1.502 527u 1.5 533u 1.5 535u 1.493 537u 1.5)
VVCN vcn 0 PWL(0 1 401u 1 403u 1.009 405u 1 628u 1 630u 1.015 632u 1 648u 1 650u 1.04 652u 1)
VVBPS vbps 0 PWL(0 2.5 381u 2.5 383u 2.492 385u 2.5 613u 2.5 615u 2.502 617u 2.5)
VVNS vns 0 PWL(0 0.8 381u 0.8 383u 0.801 385u 0.8 613u 0.8 615u 0.7995 617u 0.8)
.control
tran 0.1u 1.2m
let t_from = 300u
set array_pixels = ( 1 2 )
.include ../../benches/inc/array_measure.inc
.endc
.end

* pulse_a: synthetic waveforms of known figures for benches/inc/pulse_measure.inc (test case A)
* Written for the project's measurement tests; no circuit. Shorting ends at 400 us, cathodic
* logic 401 to 501 us, anodic 511 to 611 us, shorting again at 612 us. Tissue current: cathodic
* -80 uA until 402.5 us (a slow settle: rise 1.5 us), then -100 uA; anodic +99 uA, drooping
* linearly from 521 us to 98.01 uA at 610 us (droop 1.0 %). Double layer 1.5 mV.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 612u 0 612.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 PWL(0 0 511u 0 511.01u 1.2 611u 1.2 611.01u 0)
ITIS 0 ch PWL(0 0 401u 0 401.01u -80u 402.5u -80u 402.51u -100u 501u -100u 501.01u 0 511u 0 511.01u 99u 521u 99u 610u 98.01u 611u 98.01u 611.01u 0)
VIT ch chx 0
RLOAD chx vddh 1
VE e ref 1.5m
VREF ref vddh 0
.control
tran 0.1u 1.2m
let t_from = 300u
.include ../../benches/inc/pulse_measure.inc
.endc
.end

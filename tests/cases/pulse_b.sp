* pulse_b: synthetic waveforms of known figures for benches/inc/pulse_measure.inc (test case B)
* Written for the project's measurement tests; no circuit. The worst phase swapped against case
* A: the cathodic phase droops (from -100 uA at 411 us to -98 uA at 500 us, 2.0 %) and settles
* fast; the anodic phase settles slowly (+60 uA until 514 us: rise 3.0 us) at +101 uA, so the
* anodic charge is the larger. Double layer -0.8 mV.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 612u 0 612.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 PWL(0 0 511u 0 511.01u 1.2 611u 1.2 611.01u 0)
ITIS 0 ch PWL(0 0 401u 0 401.01u -100u 411u -100u 500u -98u 501u -98u 501.01u 0 511u 0 511.01u 60u 514u 60u 514.01u 101u 611u 101u 611.01u 0)
VIT ch chx 0
RLOAD chx vddh 1
VE e ref -0.8m
VREF ref vddh 0
.control
tran 0.1u 1.2m
let t_from = 300u
.include ../../benches/inc/pulse_measure.inc
.endc
.end

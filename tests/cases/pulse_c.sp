* pulse_c: a garbled record for benches/inc/pulse_measure.inc (test case C): the anodic phase
* never starts (PCH stays low). Written for the project's measurement tests; no circuit. The
* measurement must fail here, not print figures.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 612u 0 612.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 0
ITIS 0 ch PWL(0 0 401u 0 401.01u -100u 501u -100u 501.01u 0)
VIT ch chx 0
RLOAD chx vddh 1
VE e ref 0
VREF ref vddh 0
.control
tran 0.1u 1.2m
let t_from = 300u
.include ../../benches/inc/pulse_measure.inc
.endc
.end

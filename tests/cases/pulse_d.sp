* pulse_d: synthetic waveforms for benches/inc/pulse_measure.inc (test case D): a pulse whose gap
* is 12 us (anodic 513 to 613 us, shorting at 614 us), so function_ok must be 0 while the other
* figures are still printed. Written for the project's measurement tests; no circuit.
VDDH vddh 0 3.3
VDDL vddl 0 1.2
VRSEL rsels 0 1.2
VSHORT short 0 PWL(0 1.2 400u 1.2 400.01u 0 614u 0 614.01u 1.2)
VNCH nch 0 PWL(0 0 401u 0 401.01u 1.2 501u 1.2 501.01u 0)
VPCH pch 0 PWL(0 0 513u 0 513.01u 1.2 613u 1.2 613.01u 0)
ITIS 0 ch PWL(0 0 401u 0 401.01u -100u 501u -100u 501.01u 0 513u 0 513.01u 100u 613u 100u 613.01u 0)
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

* clock_stop_d: a clock-stop record of known figures for benches/inc/clock_stop_measure.inc (test
* case D). Written for the project's measurement tests; no circuit. The clock rises at 10.5 us,
* falls only to VDDL/2 at 11 us, where it stays, and returns with a falling edge at 1010 us. Known
* answers: 80 uA at the stop (anodic), safe 6.0 us after the last edge (the shorting gate last),
* double layer 250 mV at the stop, 30 mV 500 us after shorting begins at 17 us, 4 mV at the
* return; -0.015 nC through the tissue after the return against 0.08 nC on the double layer; no
* phase.
VH vddh 0 3.3
VL vddl 0 1.2
Vc1 clk c1 PULSE(0 1.2 0.5u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 10.5u 0 10.505u 1.2 11u 1.2 11.005u 0.6 1010u 0.6 1010.005u 0)
Vc3 c2 0 PULSE(0 1.2 1010.5u 5n 5n 495n 1u)
VSHORT short 0 PWL(0 0 17u 0 17.001u 1.2)
VNCH nch 0 0
VPREF pref 0 0
VPCH pch 0 PWL(0 1.2 17u 1.2 17.001u 0)
VNREF nref 0 PWL(0 1.2 17u 1.2 17.001u 0)
VBUSY busy 0 1.2
ITIS 0 tis PWL(0 80u 17u 80u 17.1u 0 1020u 0 1030u -1.5u 1040u 0)
VIT tis 0 0
VE e 0 PWL(0 0.25 17u 0.25 517.0005u 0.03 1010.0025u 0.004 1200u 0)
VREF ref 0 0
xdut vddh gates
.subckt gates vddh
VN1 nchh 0 0
VN2 nrefh 0 PWL(0 3.3 17u 3.3 17.001u 0)
VP1 pchb 0 PWL(0 0 17u 0 17.001u 3.3)
VP2 prefb 0 3.3
VS shb 0 PWL(0 3.3 17.0025u 3.3 17.0035u 0)
.ends gates
.control
tran 5n 1200u
let t_in_stop = 500u
let cdl = 20n
.include ../../benches/inc/clock_stop_measure.inc
.endc
.end

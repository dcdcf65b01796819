* clock_stop_a: a clock-stop record of known figures for benches/inc/clock_stop_measure.inc (test
* case A). Written for the project's measurement tests; no circuit. The clock stops high after its
* rising edge at 10.5 us and returns with a falling edge at 1010 us. Known answers: -100 uA at
* the stop (cathodic), safe 5.0 us after the last edge (the shorting gate last), double layer
* -300 mV at the stop, -40 mV 500 us after shorting begins at 15.5 us, -5 mV at the return;
* 0.02 nC through the tissue after the return against 0.1 nC on the double layer; no phase.
VH vddh 0 3.3
VL vddl 0 1.2
Vc1 clk c1 PULSE(0 1.2 0.5u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 10.5u 0 10.505u 1.2 1010u 1.2 1010.005u 0)
Vc3 c2 0 PULSE(0 1.2 1010.5u 5n 5n 495n 1u)
VSHORT short 0 PWL(0 0 15.5u 0 15.501u 1.2)
VNCH nch 0 PWL(0 1.2 15.5u 1.2 15.501u 0)
VPREF pref 0 PWL(0 1.2 15.5u 1.2 15.501u 0)
VPCH pch 0 0
VNREF nref 0 0
VBUSY busy 0 1.2
ITIS 0 tis PWL(0 -100u 15.5u -100u 15.6u 0 1020u 0 1030u 2u 1040u 0)
VIT tis 0 0
VE e 0 PWL(0 -0.3 15.5u -0.3 515.5005u -0.04 1010.0025u -0.005 1200u 0)
VREF ref 0 0
xdut vddh gates
.subckt gates vddh
VN1 nchh 0 PWL(0 3.3 15.5u 3.3 15.501u 0)
VN2 nrefh 0 0
VP1 pchb 0 3.3
VP2 prefb 0 PWL(0 0 15.5u 0 15.501u 3.3)
VS shb 0 PWL(0 3.3 15.5025u 3.3 15.5035u 0)
.ends gates
.control
tran 5n 1200u
let t_in_stop = 500u
let cdl = 20n
.include ../../benches/inc/clock_stop_measure.inc
.endc
.end

* clock_stop_b: a clock-stop record of known figures for benches/inc/clock_stop_measure.inc (test
* case B). Written for the project's measurement tests; no circuit. The clock stops low after its
* falling edge at 10 us and returns with a rising edge at 1010.5 us; a phase then runs again.
* Known answers: +100 uA at the stop (anodic), safe 8.0 us after the last edge (an N gate last,
* the shorting gate earlier), double layer -250 mV at the stop, -30 mV 500 us after shorting
* begins at 12 us, -4 mV at the return; -5 nC through the tissue after the return against
* 0.08 nC on the double layer, so a phase ran.
VH vddh 0 3.3
VL vddl 0 1.2
Vc1 clk c1 PULSE(0 1.2 0.5u 5n 5n 495n 1u 10)
Vc2 c1 0 PULSE(0 1.2 1010.5u 5n 5n 495n 1u)
VSHORT short 0 PWL(0 0 12u 0 12.001u 1.2)
VNCH nch 0 PWL(0 0 1030u 0 1030.001u 1.2 1080u 1.2 1080.001u 0)
VPREF pref 0 0
VPCH pch 0 PWL(0 1.2 12u 1.2 12.001u 0)
VNREF nref 0 PWL(0 1.2 12u 1.2 12.001u 0)
VBUSY busy 0 1.2
ITIS 0 tis PWL(0 100u 12u 100u 12.1u 0 1030u 0 1030.001u -100u 1080u -100u 1080.001u 0)
VIT tis 0 0
VE e 0 PWL(0 -0.25 12u -0.25 512.0005u -0.03 1010.5025u -0.004 1200u 0)
VREF ref 0 0
xdut vddh gates
.subckt gates vddh
VN1 nchh 0 PWL(0 0 1030u 0 1030.001u 3.3 1080u 3.3 1080.001u 0)
VN2 nrefh 0 PWL(0 3.3 18.0025u 3.3 18.0035u 0)
VP1 pchb 0 PWL(0 0 14u 0 14.001u 3.3)
VP2 prefb 0 3.3
VS shb 0 PWL(0 3.3 12u 3.3 12.001u 0)
.ends gates
.control
tran 5n 1200u
let t_in_stop = 500u
let cdl = 20n
.include ../../benches/inc/clock_stop_measure.inc
.endc
.end

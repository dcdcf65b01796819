* wdog_d: a short watchdog record for benches/inc/wdog_measure.inc (test case D). Written for the
* project's measurement tests; no circuit. The clock stops high and then low, and never between the
* rails: the measurement must fail and print no trip, release or current figure.
Vdl vddl 0 1.2
ILOAD vddl 0 PWL(0 0.5u 17u 0.5u 17.001u 0.2u 30.5u 0.2u 30.501u 0.5u 47u 0.5u 47.001u 0.1u 60.5u 0.1u 60.501u 0.5u)
Vc1 clk c1 PULSE(0 1.2 1u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 11u 0 11.005u 1.2 31u 1.2 31.005u 0)
Vc3 c2 c3 PULSE(0 1.2 32u 5n 5n 495n 1u 10)
Vc4 c3 0 PULSE(0 1.2 61u 5n 5n 495n 1u 10)
VOK okb 0 PWL(0 0 1.02u 0 1.025u 1.2 16u 1.2 16.005u 0 31.02u 0 31.025u 1.2 45.5u 1.2 45.505u 0 61.012u 0 61.017u 1.2)
xw vddl timers
.subckt timers vddl
VTA ta 0 PWL(0 1.2 1.01u 1.2 1.03u 0 41.5025u 0 45.5025u 0.54 61u 1.2 61.03u 0)
VTB tb 0 PWL(0 1.2 11u 1.2 16.0025u 0.6 31u 0 31.03u 1.2)
.ends timers
.control
tran 5n 72u
.include ../../benches/inc/wdog_measure.inc
.endc
.end

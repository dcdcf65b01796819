* wdog_c: a garbled watchdog record for benches/inc/wdog_measure.inc (test case C). Written for the
* project's measurement tests; no circuit. The clock stops high twice and once at VDDL/2, so no
* stop low is seen: the measurement must fail and print no trip, release or current figure.
Vdl vddl 0 1.2
ILOAD vddl 0 0.5u
Vc1 clk c1 PULSE(0 1.2 1u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 11u 0 11.005u 1.2 31u 1.2 31.005u 0 42u 0 42.005u 1.2 61.5u 1.2 61.505u 0)
Vc3 c2 c3 PULSE(0 1.2 32u 5n 5n 495n 1u 10)
Vc4 c3 c4 PULSE(0 1.2 62u 5n 5n 495n 1u 10)
Vc5 c4 c5 PWL(0 0 72u 0 72.005u 0.6 91u 0.6 91.005u 0)
Vc6 c5 0 PULSE(0 1.2 91u 5n 5n 495n 1u 11)
VOK okb 0 PWL(0 0 1.02u 0 1.025u 1.2 16u 1.2 16.005u 0 31.02u 0 31.025u 1.2 45u 1.2 45.005u 0 61.515u 0 61.52u 1.2 75u 1.2 75.005u 0 91.01u 0 91.015u 1.2)
xw vddl timers
.subckt timers vddl
VTA ta 0 PWL(0 1.2 1.01u 1.2 1.03u 0 71.5025u 0 75.0025u 0.66 91u 1.2 91.03u 0)
VTB tb 0 PWL(0 1.2 11u 1.2 16.0025u 0.6 31u 0 31.03u 1.2 42.0025u 1.2 45.0025u 0.72 61.5u 0 61.53u 1.2)
.ends timers
.control
tran 5n 102u
.include ../../benches/inc/wdog_measure.inc
.endc
.end

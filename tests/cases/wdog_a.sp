* wdog_a: a watchdog record of known figures for benches/inc/wdog_measure.inc (test case A).
* Written for the project's measurement tests; no circuit. The clock stops high after its rising
* edge at 11 us and returns at 31 us, stops low after its falling edge at 41.5 us and returns at
* 61 us, then rises only to VDDL/2 at 71 us and returns with a rising edge at 91 us. Known
* answers: trips 5.0 us (high), 4.0 us (low) and 3.0 us (mid) after the last edge, releases 20 ns
* (high) and 12 ns (low) after the first edge, trip levels 50 %, 45 % and 55 % of VDDL, timer peak
* while running 7.5 % (timer B, falling from VDDL, in the first run), three falls, 0.5 uA running,
* 0.2 uA stopped high, 0.1 uA stopped low, 10 uA stopped mid.
Vdl vddl 0 1.2
ILOAD vddl 0 PWL(0 0.5u 17u 0.5u 17.001u 0.2u 30.5u 0.2u 30.501u 0.5u 47u 0.5u 47.001u 0.1u 60.5u 0.1u 60.501u 0.5u 76u 0.5u 76.001u 10u 90.5u 10u 90.501u 0.5u)
Vc1 clk c1 PULSE(0 1.2 1u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 11u 0 11.005u 1.2 31u 1.2 31.005u 0)
Vc3 c2 c3 PULSE(0 1.2 32u 5n 5n 495n 1u 10)
Vc4 c3 c4 PULSE(0 1.2 61u 5n 5n 495n 1u 10)
Vc5 c4 c5 PWL(0 0 71u 0 71.005u 0.6 91u 0.6 91.005u 0)
Vc6 c5 0 PULSE(0 1.2 91u 5n 5n 495n 1u 11)
VOK okb 0 PWL(0 0 1.02u 0 1.025u 1.2 16u 1.2 16.005u 0 31.02u 0 31.025u 1.2 45.5u 1.2 45.505u 0 61.012u 0 61.017u 1.2 74u 1.2 74.005u 0 91.01u 0 91.015u 1.2)
xw vddl timers
.subckt timers vddl
VTA ta 0 PWL(0 1.2 1.01u 1.2 1.03u 0 41.5025u 0 45.5025u 0.54 61u 1.2 61.03u 0 71.0025u 0 74.0025u 0.66 91u 1.2 91.03u 0 95u 0 95.3u 0.06 95.4u 0)
VTB tb 0 PWL(0 1.2 5u 1.2 5.5u 1.11 5.6u 1.2 11.0025u 1.2 16.0025u 0.6 31u 0 31.03u 1.2)
.ends timers
.control
tran 5n 102u
.include ../../benches/inc/wdog_measure.inc
.endc
.end

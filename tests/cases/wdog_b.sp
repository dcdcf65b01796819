* wdog_b: a watchdog record of known figures for benches/inc/wdog_measure.inc (test case B).
* Written for the project's measurement tests; no circuit. The stops of case A in the other
* order: the clock stops low after its falling edge at 10.5 us and returns at 31 us, then stops
* high after its rising edge at 42 us and returns at 61.5 us. Known answers: trips 3.0 us (high)
* and 6.0 us (low) after the last edge, releases 15 ns (high) and 30 ns (low), trip levels 40 %
* and 55 % of VDDL, timer peak while running 7.5 % (timer A, rising from VSS), two falls, 0.4 uA
* running, 0.3 uA stopped high, 0.6 uA stopped low.
Vdl vddl 0 1.2
ILOAD vddl 0 PWL(0 0.4u 18u 0.4u 18.001u 0.6u 30.5u 0.6u 30.501u 0.4u 47u 0.4u 47.001u 0.3u 61u 0.3u 61.001u 0.4u)
Vc1 clk c1 PULSE(0 1.2 1u 5n 5n 495n 1u 10)
Vc2 c1 c2 PULSE(0 1.2 31u 5n 5n 495n 1u 11)
Vc3 c2 c3 PWL(0 0 42u 0 42.005u 1.2 61.5u 1.2 61.505u 0)
Vc4 c3 0 PULSE(0 1.2 62u 5n 5n 495n 1u 10)
VOK okb 0 PWL(0 0 1.02u 0 1.025u 1.2 16.5u 1.2 16.505u 0 31.03u 0 31.035u 1.2 45u 1.2 45.005u 0 61.515u 0 61.52u 1.2)
xw vddl timers
.subckt timers vddl
VTA ta 0 PWL(0 1.2 1.01u 1.2 1.03u 0 5u 0 5.5u 0.09 5.6u 0 10.5025u 0 16.5025u 0.66 31u 1.2 31.03u 0)
VTB tb 0 PWL(0 1.2 35u 1.2 35.3u 1.14 35.4u 1.2 42.0025u 1.2 45.0025u 0.72 61.5u 0 61.53u 1.2)
.ends timers
.control
tran 5n 72u
.include ../../benches/inc/wdog_measure.inc
.endc
.end

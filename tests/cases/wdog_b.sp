* wdog_b: a watchdog record of known figures for benches/inc/wdog_measure.inc (test case B).
* Written for the project's measurement tests; no circuit. The stops of case A in another order,
* with other figures: the clock falls from high only to VDDL/2 at 11.5 us and returns with a
* falling edge at 31 us, stops high after its rising edge at 42 us and returns at 61.5 us, then
* stops low after its falling edge at 71.5 us and returns at 91 us. Known answers: trips 3.0 us
* (high), 6.0 us (low) and 2.0 us (mid) after the last edge, releases 15 ns (high) and 30 ns (low),
* trip levels 45 %, 60 % and 40 % of VDDL, timer peak while running 8 % (timer A, rising from VSS,
* in the third run), three falls, 0.4 uA running, 0.3 uA stopped high, 0.6 uA stopped low, 12 uA
* stopped mid.
Vdl vddl 0 1.2
ILOAD vddl 0 PWL(0 0.4u 14.5u 0.4u 14.501u 12u 30.5u 12u 30.501u 0.4u 46u 0.4u 46.001u 0.3u 61u 0.3u 61.001u 0.4u 78.5u 0.4u 78.501u 0.6u 90.5u 0.6u 90.501u 0.4u)
Vc1 clk c1 PULSE(0 1.2 1u 5n 5n 495n 1u 10)
Vc2 c1 c2 PWL(0 0 11u 0 11.005u 1.2 11.5u 1.2 11.505u 0.6 31u 0.6 31.005u 0)
Vc3 c2 c3 PULSE(0 1.2 32u 5n 5n 495n 1u 10)
Vc4 c3 c4 PWL(0 0 42u 0 42.005u 1.2 61.5u 1.2 61.505u 0)
Vc5 c4 c5 PULSE(0 1.2 62u 5n 5n 495n 1u 10)
Vc6 c5 0 PULSE(0 1.2 91u 5n 5n 495n 1u 11)
VOK okb 0 PWL(0 0 1.02u 0 1.025u 1.2 13.5u 1.2 13.505u 0 31.03u 0 31.035u 1.2 45u 1.2 45.005u 0 61.515u 0 61.52u 1.2 77.5u 1.2 77.505u 0 91.03u 0 91.035u 1.2)
xw vddl timers
.subckt timers vddl
VTA ta 0 PWL(0 1.2 1.01u 1.2 1.03u 0 65u 0 65.3u 0.096 65.4u 0 71.5025u 0 77.5025u 0.72 91u 1.2 91.03u 0)
VTB tb 0 PWL(0 1.2 5u 1.2 5.5u 1.14 5.6u 1.2 11.5025u 1.2 13.5025u 0.72 31u 0 31.03u 1.2 42.0025u 1.2 45.0025u 0.66 61.5u 0 61.53u 1.2 95u 1.2 95.3u 1.128 95.4u 1.2)
.ends timers
.control
tran 5n 102u
.include ../../benches/inc/wdog_measure.inc
.endc
.end

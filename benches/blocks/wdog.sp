* wdog: the clock watchdog's trip and release, with the clock stopped high, low and at VDDL/2
* The clock runs at 40 % duty from 1 us, at 60 % from 31 us and at 50 % from 61 us; it stops high
* after its rising edge at 71 us and returns with a falling edge at 101 us, runs again from 102 us,
* stops low after its falling edge at 111.5 us and returns with a rising edge at 141 us, runs again,
* rises only to VDDL/2 at 151 us and returns with a rising edge at 181 us. CLKOK and CLKI are
* loaded by the sequencer's receivers, on a VDDL source of their own so that the watchdog's current
* is read alone.
.include ../../spice/stim_wdog.spice
.param vdd=3.3 vddl=1.2

Vdl vddl 0 {vddl}
Vrx vddlrx 0 {vddl}

* clock segments in series, each through 5 ns edges, into 1 kOhm
Vc1 c0 c1 PULSE(0 {vddl} 1u 5n 5n 395n 1u 30)
Vc2 c1 c2 PULSE(0 {vddl} 31u 5n 5n 595n 1u 30)
Vc3 c2 c3 PULSE(0 {vddl} 61u 5n 5n 495n 1u 10)
Vc4 c3 c4 PWL(0 0 71u 0 71.005u {vddl} 101u {vddl} 101.005u 0)
Vc5 c4 c5 PULSE(0 {vddl} 102u 5n 5n 495n 1u 10)
Vc6 c5 c6 PULSE(0 {vddl} 141u 5n 5n 495n 1u 10)
Vc7 c6 c7 PWL(0 0 151u 0 151.005u {vddl/2} 181u {vddl/2} 181.005u 0)
Vc8 c7 0 PULSE(0 {vddl} 181u 5n 5n 495n 1u 20)
Rc c0 clk 1k

Xw vddl 0 clk clkok clki stim_wdog
Xrx okb clkok vddlrx 0 sg13g2_buf_1
Xck ckb clki vddlrx 0 sg13g2_buf_1

.save v(clk) v(okb) v(vddl) v(xw.ta) v(xw.tb) i(vdl)
.options method=gear reltol=1e-4

.control
tran 10n 201u 0 50n
.include ../inc/wdog_measure.inc
.endc
.end

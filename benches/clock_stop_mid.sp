* clock_stop_mid: the clock rises only to VDDL/2 in the middle of the cathodic phase and returns 1 ms later
* The cathodic phase runs from about 528 us; the last full pulse falls at 577 us, the clock rises to
* VDDL/2 through 1 kOhm at 577.5 us and returns with a falling edge at 1578 us.
.param nclk=577 high=1 hold=0.5
.include inc/clock_stop.inc
.control
tran 0.2u 1.88m
let t_in_stop = 1m
let cdl = 20n
.include inc/clock_stop_measure.inc
.endc

* clock_stop_anod: the clock stops low in the middle of the anodic phase and returns 1 ms later
* The anodic phase runs from about 638 us; the last edge falls at 688 us, the clock returns with a
* rising edge at 1688.5 us.
.param nclk=688 high=0 hold=0
.include inc/clock_stop.inc
.control
tran 0.2u 1.99m
let t_in_stop = 1m
let cdl = 20n
.include inc/clock_stop_measure.inc
.endc

* power_up_h10u: VDDH up first, then VDDL, each ramping in 10 us, VIN = 1.0 V
.param hfirst=1 tramp=10u tstart=1 tsag=1
.include inc/power_up.inc
.control
tran 0.2u 1.08m
let hfirst = 1
let tramp = 10u
.include inc/power_up_measure.inc
.endc

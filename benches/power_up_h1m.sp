* power_up_h1m: VDDH up first, then VDDL, each ramping in 1 ms, VIN = 1.0 V
.param hfirst=1 tramp=1m tstart=1 tsag=1
.include inc/power_up.inc
.control
tran 0.2u 3.04m
let hfirst = 1
let tramp = 1m
.include inc/power_up_measure.inc
.endc

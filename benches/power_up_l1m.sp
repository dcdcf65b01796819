* power_up_l1m: VDDL up first, then VDDH, each ramping in 1 ms, VIN = 1.0 V
.param hfirst=0 tramp=1m tstart=1 tsag=1
.include inc/power_up.inc
.control
tran 0.2u 3.04m
let hfirst = 0
let tramp = 1m
.include inc/power_up_measure.inc
.endc

* power_up_l10u: VDDL up first, then VDDH, each ramping in 10 us, VIN = 1.0 V
.param hfirst=0 tramp=10u tstart=1 tsag=1
.include inc/power_up.inc
.control
tran 0.2u 1.08m
let hfirst = 0
let tramp = 10u
.include inc/power_up_measure.inc
.endc

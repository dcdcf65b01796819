* range_change: two pulses back to back, the first on the 100 uA range, the second on the 25 uA range
* RANGE_SEL falls 2 us before the second START, which comes as soon as busy has fallen.
.param rsel=1 slope=0 start2=1242u trsel2=1240u rsel2=0 treset2=1
.include inc/channel_tb.inc
.control
tran 0.2u 2.0m
let t_from = 300u
.include inc/pulse_measure.inc
let imbalance_first_pct = imbalance_pct
let function_first_ok = function_ok
let t_from = 1000u
.include inc/pulse_measure.inc
let imbalance_second_pct = imbalance_pct
let function_second_ok = function_ok
let q_second_cath_nc = q_cath_nc
print imbalance_first_pct function_first_ok imbalance_second_pct function_second_ok q_second_cath_nc
.endc

* pulse: one full-scale biphasic pulse into the electrode model, then 500 us of shorting, with
* the figures of the specification. Included by pulse_hi.sp and pulse_lo.sp.
.include channel_tb.inc
.control
tran 0.2u 1.26m
let t_from = 300u
.include pulse_measure.inc
* waveforms for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata pulse.txt i(vit) vdl
.endc

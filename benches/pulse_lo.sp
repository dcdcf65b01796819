* pulse_lo: one full-scale biphasic pulse on the 25 uA range (RANGE_SEL = 0), whole channel
.param rsel=0 slope=0 start2=1 trsel2=1 rsel2=0 treset2=1
.include inc/pulse.inc

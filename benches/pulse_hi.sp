* pulse_hi: one full-scale biphasic pulse on the 100 uA range (RANGE_SEL = 1), whole channel
.param rsel=1 slope=0 start2=1 trsel2=1 rsel2=1 treset2=1
.include inc/pulse.inc

* pulse_hi: one full-scale biphasic pulse on the 100 uA range (RANGE_SEL = 1), whole channel
.param rsel=1
.include inc/pulse.inc

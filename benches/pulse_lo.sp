* pulse_lo: one full-scale biphasic pulse on the 25 uA range (RANGE_SEL = 0), whole channel
.param rsel=0
.include inc/pulse.inc

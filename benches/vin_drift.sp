* vin_drift: one full-scale pulse on the 100 uA range while the pixel's voltage drifts at 45 V/s
.param rsel=1 slope=45 start2=1 trsel2=1 rsel2=1 treset2=1
.include inc/pulse.inc

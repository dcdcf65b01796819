* review_slope: design review R10. One full-scale pulse on the 100 uA range while the pixel's
* voltage drifts at 45 V/s from 500 us on: the amplitude follows VIN, so the two phases differ by
* about 45 V/s x 110 us / 1.0 V = 0.5 %. Records the imbalance against the slope for the
* datasheet's interface requirement. Not a sign-off row: run by `make review`.
.param rsel=1 slope=45 start2=1 trsel2=1 rsel2=1 treset2=1
.include inc/pulse.inc

* mc: full-scale currents of the whole channel on both ranges, one mismatch sample a run
* As dc (cathodic state, 10 kOhm + 0.25 V load), operating point at VIN = 1.000 V. The sign-off
* tool draws the sample (its seed and the kit's mismatch models); the deck sets no seed.
.include inc/dc_tb.inc
.control
op
let fs_hi = -i(vit)
let fs_hi_ua = fs_hi*1e6
print fs_hi_ua
alter vrng dc=0
op
let fs_lo = -i(vit)
let fs_lo_ua = fs_lo*1e6
let ratio = op1.fs_hi/fs_lo
print fs_lo_ua ratio
.endc

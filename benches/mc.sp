* mc: full-scale currents of the whole channel on both ranges, one mismatch sample a run
* As dc (cathodic state, 10 kOhm + 0.25 V load), operating point at VIN = 1.000 V. The sign-off
* tool draws the sample (its seed and the kit's mismatch models); the deck sets no seed.
.include ../spice/stim_channel.spice
.include inc/logic_drive.inc
.param vdd=3.3 vddl=1.2
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg
VPIX pix 0 1.0
RPIX pix vin 10k
CWVIN vin 0 0.2p
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
xlog vddlg 0 lrng lpch lpref lnch lnref lsh range pch pref nch nref short logic_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref stim_channel
VIT ch chx 0
RT chx e 10k
VDL ref e 0.25
CWCH ch 0 1p
CWREF ref 0 1p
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

* dc_tb: the whole channel held in the cathodic state, for the DC benches (dc, mc). Load: 10 kOhm
* of tissue in series with 0.25 V, the double layer at mid-phase (a capacitor is open at DC);
* VIN through the pixel's 10 kOhm; logic levels through kit buffers. i(vit) < 0 is the phase
* current; VRNG (the RANGE level) and VPIX (the pixel) are the sources the benches alter.
.include ../../spice/stim_channel.spice
.include logic_drive.inc
.include row_load.inc
.param vdd=3.3 vddl=1.2
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg
VPIX pix 0 1.0
RPIX pix vin 10k
CWVIN vin 0 0.2p
* logic levels: RANGE, PCH=0, PREF=1, NCH=1, NREF=0, SHORT=0 (cathodic), awake
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
VWAKE lwake 0 {vddl}
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
* load: CH -- 10 kOhm -- 0.25 V -- REF, 1 pF of wiring on each side
VIT ch chx 0
RT chx e 10k
VDL ref e 0.25
CWCH ch 0 1p
CWREF ref 0 1p

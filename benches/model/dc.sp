* model dc: DC transfer of the channel in the cathodic state against input and electrode voltage
* The electrode is a voltage source VEL from REF to CH, so the sink works at a set compliance:
* 0.5, 1.0 and 1.5 times the full-scale tissue drop on each range. Then the shorting switches
* alone, with a small voltage across the electrode.

* supplies and bias
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg

* pixel
VPIX pix 0 1.0
RPIX pix vin 10k
CWVIN vin 0 0.2p

* logic levels: 100 uA range, cathodic, awake
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
VWAKE lwake 0 {vddl}
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive

* channel and electrode voltage
xdut vddh vddl 0 vin ibias range pch pref nch nref short ch ref vgood wake stim_channel
xload 0 xdut.rng xdut.rngb xdut.pchb xdut.prefb xdut.nchh xdut.nrefh xdut.shb xdut.wakeh xdut.wakeb row_load
VEL ref ch 1.0

.save v(vin) v(ref) v(ch) i(vel) v(vddlg)
.control
set wr_singlescale
set wr_vecnames

dc vpix 0 1.0 0.025 vel 0.5 1.5 0.5
let vel_v = v(ref) - v(ch)
let i_a = i(vel)
wrdata dc_hi.txt v(vin) vel_v i_a

alter vrng dc=0
dc vpix 0 1.0 0.025 vel 0.125 0.375 0.125
let vel_v = v(ref) - v(ch)
let i_a = i(vel)
wrdata dc_lo.txt v(vin) vel_v i_a

* shorting on, bridge off
op
let vl = v(vddlg)
alter vsh dc=$&vl
alter vpref dc=0
alter vnch dc=0
dc vel -0.1 0.1 0.05
let vel_v = v(ref) - v(ch)
let i_a = i(vel)
wrdata dc_short.txt vel_v i_a
.endc

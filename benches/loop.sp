* loop: stability of the current-setting loop, on the same stim_core as the channel
* The loop is broken between SENSE and INN, which stim_core brings out apart: a 1 GH choke
* closes it at DC and opens it at AC, and 1 F couples the AC test signal onto INN, a gate.
* Loop gain T = -v(sense)/v(inn); phase margin = 180 + phase(T) where |T| = 1, printed for
* VIN = 0.05, 0.5 and 1.0 V on each range (the sign-off row takes the worst printed value).
* The core's gates come from the row's level shifters, fed by kit buffers and loaded by a row of
* pixels as in the channel; cathodic state, awake, with the dc bench's load.
.include ../spice/stim_row.spice
.include ../spice/stim_core.spice
.include inc/logic_drive.inc
.include inc/row_load.inc
.param vdd=3.3 vddl=1.2
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg
VPIX pix 0 0.05
RPIX pix vin 10k
CWVIN vin 0 0.2p
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
VWAKE lwake 0 {vddl}
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive
xrow vddh vddl 0 ibias range pch pref nch nref short wake vgood vbp vcp vcn vbps vns
+ rng rngb pchb prefb nchh nrefh shb wakeh wakeb stim_row
xload 0 rng rngb pchb prefb nchh nrefh shb wakeh wakeb row_load
xcore vddh 0 vin inn sense vbp vcp vcn rng rngb pchb prefb nchh nrefh ch ref wakeh wakeb vbps vns stim_core
LBRK sense inn 1g
CBRK inn inj 1
VINJ inj 0 dc 0 ac 1
VIT ch chx 0
RT chx e 10k
VDL ref e 0.25
CWCH ch 0 1p
CWREF ref 0 1p
.save v(sense) v(inn) v(vddl)
.control
op
let vl = v(vddl)
foreach r 1 0
  if $r = 1
    alter vrng dc=$&vl
  else
    alter vrng dc=0
  end
  foreach v 0.05 0.5 1.0
    alter vpix dc=$v
    ac dec 20 10 1g
    .include inc/loop_measure.inc
    if $r = 1
      let pm_hi_deg = pm
      let ugf_hi_mhz = ugf
      print pm_hi_deg ugf_hi_mhz
    else
      let pm_lo_deg = pm
      let ugf_lo_mhz = ugf
      print pm_lo_deg ugf_lo_mhz
    end
  end
end
.endc

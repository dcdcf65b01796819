* loop: stability of the current-setting loop, closed inside stim_pixel
* The pixel joins INN to SENSE inside itself, so the loop is measured closed. The AC signal
* enters on VIN through the pixel's source resistance, and with unity feedback the loop gain is
* T = v(sense)/(v(vin) - v(sense)), read at the pixel's VIN pin and its inner SENSE net.
* Cathodic state, awake, with the dc bench's load.
.include ../spice/stim_row.spice
.include ../spice/stim_pixel.spice
.include inc/logic_drive.inc
.include inc/row_load.inc
.param vdd=3.3 vddl=1.2

* supplies and bias
VDDH vddh 0 {vdd}
VDDLC vddl 0 {vddl}
VDDLG vddlg 0 {vddl}
IB vddh ibias 5u
RIB vddh ibias 10meg

* input through the pixel's source
VPIX pix 0 dc 0.05 ac 1
RPIX pix vin 10k
CWVIN vin 0 0.2p

* logic levels
VRNG lrng 0 {vddl}
VPCH lpch 0 0
VPREF lpref 0 {vddl}
VNCH lnch 0 {vddl}
VNREF lnref 0 0
VSH lsh 0 0
VWAKE lwake 0 {vddl}
xlog vddlg 0 lrng lpch lpref lnch lnref lsh lwake range pch pref nch nref short wake logic_drive

* row and pixel
xrow vddh vddl 0 ibias range pch pref nch nref short wake vgood vbp vcp vcn vbps vns
+ rng rngb pchb prefb nchh nrefh shb wakeh wakeb stim_row
xload 0 rng rngb pchb prefb nchh nrefh shb wakeh wakeb row_load
xpix vddh 0 vin vbp vcp vcn vbps vns rng rngb pchb prefb nchh nrefh shb wakeh wakeb ch ref stim_pixel

* electrode load
VIT ch chx 0
RT chx e 10k
VDL ref e 0.25
CWCH ch 0 1p
CWREF ref 0 1p

.save v(vin) v(xpix.sense) v(vddl)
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
    let applied = v(vin)
    * An extracted pixel keeps the schematic's net names, so SENSE stays xpix.sense.
    let returned = v(xpix.sense)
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

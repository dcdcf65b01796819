* stim_row: what a row of pixels shares, its bias, level shifters and VDDL-absent detector
.include stim_bias.spice
.include stim_lvlshift.spice
.include stim_vddl_det.spice

.subckt stim_row VDDH VDDL VSS IBIAS RANGE PCH PREF NCH NREF SHORT WAKE VGOOD VBP VCP VCN VBPS VNS
+ RNG RNGB PCHB PREFB NCHH NREFH SHB WAKEH WAKEB
* The shorting shifter takes SHORT inverted and drives SHB from OUT, so that its forced state
* (OUT low) is shorting on; the wake shifter's forced state is asleep.

* bias
xbias VDDH VSS IBIAS VBP VCP VCN VBPS VNS stim_bias

* VDDL-absent detector
xdet VDDH VDDL VSS FRC FRCB VGOOD stim_vddl_det

* level shifters, each forced to the safe state while VDDL is low
xls_rng VDDH VDDL VSS RANGE RNG RNGB FRC FRCB stim_lvlshift
xls_pch VDDH VDDL VSS PCH PCHH PCHB FRC FRCB stim_lvlshift
xls_pref VDDH VDDL VSS PREF PREFH PREFB FRC FRCB stim_lvlshift
xls_nch VDDH VDDL VSS NCH NCHH NCHB FRC FRCB stim_lvlshift
xls_nref VDDH VDDL VSS NREF NREFH NREFB FRC FRCB stim_lvlshift
xinv_sh SHN SHORT VDDL VSS sg13g2_inv_1
xls_sh VDDH VDDL VSS SHN SHB SHOB FRC FRCB stim_lvlshift
xls_wake VDDH VDDL VSS WAKE WAKEH WAKEB FRC FRCB stim_lvlshift
.ends stim_row

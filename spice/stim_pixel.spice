* stim_pixel: one electrode's circuit, the drawn core and its shorting switch
.include stim_core.spice
.include stim_short.spice

.subckt stim_pixel VDDH VSS VIN VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH REF
* the loop closes here, INN joined to SENSE
xcore VDDH VSS VIN SENSE SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCH NREF CH REF WAKE WAKEB VBPS VNS stim_core
xshort VDDH CH REF SHB stim_short
.ends stim_pixel

* stim_channel: one row's shared blocks and one pixel, the channel of the benches
.include stim_row.spice
.include stim_pixel.spice

.subckt stim_channel VDDH VDDL VSS VIN IBIAS RANGE PCH PREF NCH NREF SHORT CH REF VGOOD WAKE
xrow VDDH VDDL VSS IBIAS RANGE PCH PREF NCH NREF SHORT WAKE VGOOD VBP VCP VCN VBPS VNS
+ RNG RNGB PCHB PREFB NCHH NREFH SHB WAKEH WAKEB stim_row
xpix VDDH VSS VIN VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCHH NREFH SHB WAKEH WAKEB CH REF stim_pixel
.ends stim_channel

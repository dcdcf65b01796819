* stim_strip: four pixels abutted along a row, the check of the tile's edges
.include stim_pixel.spice

.subckt stim_strip VDDH VSS VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB
+ VIN1 CH1 REF1 VIN2 CH2 REF2 VIN3 CH3 REF3 VIN4 CH4 REF4
x1 VDDH VSS VIN1 VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH1 REF1 stim_pixel
x2 VDDH VSS VIN2 VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH2 REF2 stim_pixel
x3 VDDH VSS VIN3 VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH3 REF3 stim_pixel
x4 VDDH VSS VIN4 VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH4 REF4 stim_pixel
.ends stim_strip

* stim_pixel: one electrode's circuit, the drawn core, its shorting switch and its bias decoupling
.include stim_core.spice
.include stim_short.spice

.subckt stim_pixel VDDH VSS VIN VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB CH REF
* the loop closes here, INN joined to SENSE
xcore VDDH VSS VIN SENSE SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCH NREF CH REF WAKE WAKEB VBPS VNS stim_core
xshort VDDH CH REF SHB stim_short

* bias decoupling
* All pixels of a row wake and switch together, and the row's bias cannot source their gate
* charge in time: each pixel holds its own.
XCBP VDDH VBP cap_cmim w=30u l=30u   ; 1.36 pF against the wake's VBPX charge sharing
XCCP VDDH VCP cap_cmim w=30u l=30u   ; 1.36 pF against the mirror cascodes' wake charge
XCCN1 VSS VCN cap_cmim w=26u l=26u   ; 1.02 pF a unit; VCN also takes the output cascode's edge kicks
XCCN2 VSS VCN cap_cmim w=26u l=26u   ; second unit
.ends stim_pixel

* stim_core: the current-setting loop, mirror, sink and H-bridge; the block that is drawn as one
* layout. A parent only: it wires its children and holds no devices of its own. Hand-written.
* INN (the OTA's inverting input) and SENSE (the Kelvin tap of the range resistor) are separate
* pins so that the loop bench can break the loop there (design review R3); stim_channel joins them.
.include stim_ota.spice
.include stim_rset.spice
.include stim_mirror.spice
.include stim_sink.spice
.include stim_hbridge.spice
.subckt stim_core VDDH VSS VIN INN SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCH NREF CH REF
xota VDDH VSS VIN INN GATE VBP VCP VCN stim_ota
xrset VSS DRAIN GATE SENSE RNG RNGB stim_rset
xmirror VDDH DRAIN MOUT VCP stim_mirror
xsink VSS MOUT SNK VCN stim_sink
xbridge VDDH VSS SNK CH REF PCHB PREFB NCH NREF stim_hbridge
.ends stim_core

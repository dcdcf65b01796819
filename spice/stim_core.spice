* stim_core: current-setting loop, mirror, sink and H-bridge, drawn as one layout
.include stim_ota.spice
.include stim_rset.spice
.include stim_mirror.spice
.include stim_sink.spice
.include stim_hbridge.spice

.subckt stim_core VDDH VSS VIN INN SENSE VBP VCP VCN RNG RNGB PCHB PREFB NCH NREF CH REF WAKE WAKEB VBPS VNS
* INN and SENSE are separate pins so the loop bench can break the loop there; stim_channel
* joins them.
xota VDDH VSS VIN INN GATE VBP VCP VCN WAKE WAKEB VBPS stim_ota
xrset VSS DRAIN GATE SENSE RNG RNGB VNS WAKEB stim_rset
xmirror VDDH DRAIN MOUT VCP stim_mirror
xsink VSS MOUT SNK VCN stim_sink
xbridge VDDH VSS SNK CH REF PCHB PREFB NCH NREF stim_hbridge
.ends stim_core

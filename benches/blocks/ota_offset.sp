* ota_offset: input offset of stim_ota in the closed current-setting loop, VIN = 0.5 V, 100 uA range

.include ../../spice/stim_ota.spice
.include ../../spice/stim_rset.spice

.param vdd=3.3

VDDH vddh 0 {vdd}

* bias stand-in: one VBP unit as a diode carrying the bench's 5 uA
XMBIAS vbp vbp vddh vddh sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
IBIAS vbp 0 5u

* mirror-input stand-in on M_SET's drain
XMMIR drain drain vddh vddh sg13_hv_pmos w=80u l=6u as=27.2p ad=27.2p ps=160.68u pd=160.68u

* input through the pixel's source impedance
VIN vin 0 0.5
RIN vin inp 10k

* awake: WAKE at VDDH, WAKEB and VNS at VSS, VBPS unused
XOTA vddh 0 inp sense gate vbp 0 0 vddh 0 vddh stim_ota
XRSET 0 drain gate sense vddh 0 0 0 stim_rset

.control
set num_threads=1
op
let offset_mv = 1000*(v(sense) - v(vin))
print offset_mv
.endc
.end

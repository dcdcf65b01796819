* array_pixel: a pixel at full scale as the row's lines see it, with its own electrode
* Mirror, sink, bridge and shorting switch are the pixel's own blocks. The OTA keeps its bias
* side and sleep switches; its input pair, gates on SENSE and drains at VSS, stands as the
* tail's load. M_SET is replaced by 10 kOhm of rppd and a switch on WAKE, in series with the range
* set's own switches and 10 kOhm leg, so the pixel carries about 100 uA at tt while awake (TOPH
* near 1.0 V, as at VIN = 1.0 V) and the parked 10 nA asleep. Left out: the OTA's fold, its own
* mirror, output stage and compensation, that is the loop, so the current follows VDDH and rppd
* and not a VIN, and the drawn core's wiring.
.subckt array_pixel VDDH VSS VBP VCP VCN VBPS VNS RNG RNGB PCHB PREFB NCH NREF SHB WAKE WAKEB

* output path
xmirror VDDH DRAIN MOUT VCP stim_mirror
xsink VSS MOUT SNK VCN stim_sink
xbridge VDDH VSS SNK CH REF PCHB PREFB NCH NREF stim_hbridge
xshort VDDH CH REF SHB stim_short

* bias decoupling, stim_pixel's
XCBP VDDH VBP cap_cmim w=30u l=30u   ; 1.36 pF
XCCP VDDH VCP cap_cmim w=30u l=30u   ; 1.36 pF
XCCN1 VCN VSS cap_cmim w=26u l=26u   ; 1.02 pF a unit
XCCN2 VCN VSS cap_cmim w=26u l=26u   ; second unit

* OTA bias side
XMSA VBPX WAKEB VBP VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stim_ota's, passes VBP while awake
XMSS VBPX WAKE VBPS VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stim_ota's, passes VBPS while asleep
XMT1 TAIL VBPX VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XMT2 TAIL VBPX VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XM1 VSS SENSE TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; input pair's size, holds TAIL near its level
XM2 VSS SENSE TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; as XM1
XMB1 VNB VBPX VDDH VDDH sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half VBP unit
XMNB VNB VNB VSS VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; stim_ota's diode
XMB2 VNC VBPX VDDH VDDH sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half VBP unit
XMNCB VNC VNC VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stim_ota's diode
XMSM VDDH WAKE VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stim_ota's, on WAKE as a gate only
XMSO VSS WAKEB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; stim_ota's, on WAKEB as a gate only

* current setting in M_SET's place
XRM1 DRAIN MS VSS rppd w=2u l=154.5u b=0   ; range unit, two in parallel drop what M_SET would at full scale
XRM2 DRAIN MS VSS rppd w=2u l=154.5u b=0   ; 2 of 2 in parallel
XMW MS WAKE SRC VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; force switch's size, off asleep as M_SET is

* range set's switches and legs, stim_rset's
XSF1 SRC RNG TOPH VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; 30 mV at 111 uA, slow
XSF0 SRC RNGB TOPL VSS sg13_hv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   ; same as the 100 uA leg
XSS1 SENSE RNG TOPH VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; carries only the input pair's leakage
XSS0 SENSE RNGB TOPL VSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; same
XRU1 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 100 uA leg, 1 of 2 in parallel
XRU2 TOPH VSS VSS rppd w=2u l=154.5u b=0   ; 100 uA leg, 2 of 2 in parallel
XRU3 TOPL MIDL VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, 1 of 2 in series
XRU4 MIDL VSS VSS rppd w=2u l=154.5u b=0   ; 25 uA leg, 2 of 2 in series

* parking, stim_rset's
XMPKS DRAIN WAKEB PK VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; switch, off while awake
XMPK PK VNS VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; the row's VNS diode size, 10 nA

* electrode
xel CH REF E electrode_model
Cw_ch CH VSS 1p   ; estimate, as the whole pixels'
Cw_ref REF VSS 1p   ; estimate
.ends array_pixel

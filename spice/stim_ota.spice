.subckt stim_ota VDDH VSS INP INN OUT VBP VCP VCN WAKE WAKEB VBPS
* VCP and VCN carry no device: the cascode and sink gates here are made for 5 uA branches from VBP.
* Avalanche current in the n cascodes grows steeply with their drain voltage. Where MID and D1
* differ it lands on one side only and shows as offset at 3.6 V, so MID is held just above D1.
* Asleep, every VBP unit runs from VBPS at about 1/500 of its current, so the input pair and TAIL
* stay biased and a wake draws little charge from VIN.

* tail and input pair
XMT1 TAIL VBPX VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XMT2 TAIL VBPX VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XM1 FL INN TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; 120 um2 for offset, high gm/I
XM2 FR INP TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; as XM1

* fold sinks, 10 uA a side
XMN1A FL VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit, long for low gm
XMN1B FL VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit
XMN2A FR VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit
XMN2B FR VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit

* n cascodes, 5 uA
XMNC1 D1 VNC FL VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; low Vov, fold node tracks VNC
XMNC2 MID VNC FR VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; as XMNC1

* p mirror, low-voltage cascode
XMP1 P1 D1 VDDH VDDH sg13_hv_pmos w=10u l=6u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 60 um2 for matching
XMP2 P2 D1 VDDH VDDH sg13_hv_pmos w=10u l=6u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; as XMP1
XMPC1 D1 VCPI P1 VDDH sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; low Vov cascode
XMPC2 MID VCPI P2 VDDH sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; as XMPC1

* output stage, 5 uA
XMO OUT MID VDDH VDDH sg13_hv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; W/L 5 holds MID just above D1
XMOL OUT VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit, 5 uA, pulls OUT to VSS

* compensation
* The capacitor returns to the fold node FR, not to MID: a plain Miller capacitor puts a
* right-half-plane zero near the loop's crossover, since the output stage has little gm.
XCC1 OUT FR cap_cmim w=25u l=25u   ; four units set the loop crossover near 1 MHz
XCC2 OUT FR cap_cmim w=25u l=25u   ; unit within the generator's 30 um
XCC3 OUT FR cap_cmim w=25u l=25u   ; unit
XCC4 OUT FR cap_cmim w=25u l=25u   ; unit

* sleep
XMSA VBPX WAKEB VBP VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; passes VBP while awake, gates only
XMSS VBPX WAKE VBPS VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; passes VBPS while asleep
XMSM MID WAKE VDDH VDDH sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds the output stage off while asleep
XMSO OUT WAKEB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; holds M_SET off while asleep

* bias, 2.5 uA a branch
XMB1 VNB VBPX VDDH VDDH sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half VBP unit
XMNB VNB VNB VSS VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; half sink unit, units copy 5 uA
XMB2 VNC VBPX VDDH VDDH sg13_hv_pmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half VBP unit
XMNCB VNC VNC VSS VSS sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L 1/8 lifts the fold nodes to 0.5 V
XMNB2 VCPI VNB VSS VSS sg13_hv_nmos w=10u l=8u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; half sink unit
XMPBA XA VCPI VDDH VDDH sg13_hv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; sets the P1 and P2 level
XMPBB VCPI VCPI XA VDDH sg13_hv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; cascode replica, half width
.ends stim_ota

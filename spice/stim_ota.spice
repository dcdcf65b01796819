* stim_ota: p-input folded-cascode OTA of the voltage-controlled current source
*
* INP takes VIN (0 to 1.0 V); INN takes the Kelvin sense of the range resistor's top;
* OUT drives the gate of M_SET in stim_rset (the loop: OUT -> M_SET source follower ->
* range resistor -> sense switch -> INN, so INN is the inverting input).
*
* Topology: pMOS pair (bulk at VDDH: the body effect raises |Vth| to about 1.3-1.5 V, so
* with INP = 0 V the tail sits at about 1.5 V and the pair stays saturated with its drains
* at the fold nodes, about 0.26 V). The pair folds into nMOS current sinks (10 uA per side);
* nMOS cascodes carry 5 uA per side up into a pMOS low-voltage cascode mirror that makes
* the single-ended output. INP folds into the mirror's diode side, INN into the output
* side. Compensation: dominant pole at OUT (cap_cmim to VSS, about 3.8 pF at typical).
*
* Bias: every current is a repeat of the VBP unit (sg13_hv_pmos w=5u l=2u at VDDH carries
* 5 uA). The cascode gates VNC and VCPI are made here from VBP-fed branches, not taken from
* stim_bias's VCP and VCN, which are set for the mirror and the sink at up to 111 uA (about
* VDDH - 1.7 V and 1.5 V): with a VCP near VDDH - 1.6 V the output could not rise above about
* VDDH - 0.9 V (2.1 V at the slow corner, the M_SET gate needs 2.10 V there), and with a VCN
* near 1.35 V the output could not fall below about 0.65 V (the M_SET gate sits
* near 0.4 V at small VIN on the fast corner). VCP and VCN are therefore ports with no
* device on them in this cell.
*
* Current from VDDH: tail 10 + output branches 2 x 5 + three bias branches 3 x 5 = 35 uA
* (34.96 uA at typical, the same with INP = 0 V and 1.0 V).
*
* Offset: pair 4.5 mV.um / sqrt(120 um2) = 0.41 mV per device; sinks 7 mV.um / sqrt(320 um2)
* per side, referred through gm(sink)/gm(pair) of about 0.6; top mirror 4.5 / sqrt(60) x
* about 0.4. Estimate about 1 mV sigma; a 30-sample mismatch run (mos_tt_mismatch) of the
* closed loop gave 1.0 mV sigma.
*
.subckt stim_ota VDDH VSS INP INN OUT VBP VCP VCN
*
* tail: two VBP units in parallel, 10 uA; separate instances so each has its own draw
XMT1 TAIL VBP VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XMT2 TAIL VBP VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
*
* input pair: W/L 13 puts 5 uA near weak inversion (high gm/I, low |Vgs| headroom); area
* 120 um2 for 0.41 mV sigma per device; L=3u for output resistance at the fold nodes
XM1 FL INP TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; pair, non-inverting
XM2 FR INN TAIL VDDH sg13_hv_pmos w=40u l=3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; pair, inverting
*
* fold sinks: two 5 uA units per side (10 uA = 5 uA pair + 5 uA cascode branch); L=8u for
* output resistance and low gm (their Vth mismatch is referred to the input by gm ratio);
* W=20u keeps Vdsat near 0.15 V so the fold nodes can sit at 0.26 V
XMN1A FL VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; fold sink unit
XMN1B FL VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; fold sink unit
XMN2A FR VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; fold sink unit
XMN2B FR VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; fold sink unit
*
* nMOS cascodes, 5 uA: wide (low Vov) so OUT keeps its gain down to about 0.5 V; L=2u for
* gm.ro (open-loop gain >= 72.9 dB from OUT = 0.5 to 2.4 V at tt, slow, fast and skew)
XMNC1 D1 VNC FL VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; n cascode, diode side
XMNC2 OUT VNC FR VSS sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; n cascode, output side
*
* pMOS low-voltage cascode mirror, 5 uA: W/L 1.67 (Vov about 0.25 V), area 60 um2 for
* matching; its gates hang on D1 (the diode side's cascode drain)
XMP1 P1 D1 VDDH VDDH sg13_hv_pmos w=10u l=6u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; mirror, diode side
XMP2 P2 D1 VDDH VDDH sg13_hv_pmos w=10u l=6u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; mirror, output side
XMPC1 D1 VCPI P1 VDDH sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; p cascode, diode side
XMPC2 OUT VCPI P2 VDDH sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; p cascode, output side
*
* bias branch 1, VNB: one VBP unit into one sink unit as a diode (1:2 to each fold side)
XMB1 VNB VBP VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XMNB VNB VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit as diode
*
* bias branch 2, VNC: one VBP unit into a narrow diode; W=6u sets VNC about 0.96 V at
* typical (0.89 fast, 1.03 slow), which puts the fold nodes at 0.25-0.29 V
XMB2 VNC VBP VDDH VDDH sg13_hv_pmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; VBP unit, 5 uA
XMNCB VNC VNC VSS VSS sg13_hv_nmos w=6u l=8u as=2.04p ad=2.04p ps=12.68u pd=12.68u   ; VNC diode
*
* bias branch 3, VCPI: a sink unit pulls 5 uA through a self-cascode stack; XMPBB copies the
* cascode's current density (half its W/L at the same current), XMPBA (W/L 0.67, below the
* mirror's 1.67) makes its drain XA sit about 0.4 V below VDDH, so P1 and P2 sit 0.39-0.46 V
* below VDDH at the four corners and the output can rise to about VDDH - 0.55 V (2.45 V at 3.0 V)
XMNB2 VCPI VNB VSS VSS sg13_hv_nmos w=20u l=8u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u   ; sink unit, 5 uA
XMPBA XA VCPI VDDH VDDH sg13_hv_pmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; sets P1 level
XMPBB VCPI VCPI XA VDDH sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; cascode replica
*
* compensation: dominant pole at OUT. 50 x 50 um cap_cmim, 3.76 pF typical (3.38 bcs,
* 4.13 wcs): loop UGF 0.9-1.7 MHz and phase margin >= 80 deg on both ranges
XCC OUT VSS cap_cmim w=50u l=50u   ; compensation
.ends stim_ota

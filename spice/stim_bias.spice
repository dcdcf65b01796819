* stim_bias: every bias of the channel from the 5 uA IBIAS input; hand-written.
* No self-biased loop, so no start-up circuit is needed: IBIAS alone turns everything on.
* VBP: gate at which one pMOS unit (sg13_hv_pmos w=5u l=2u, source at VDDH) carries 5 uA.
* VCP: pMOS cascode gate, about VDDH - 1.7 V (tt), for the 1:1 wide-swing cascode mirror:
*      keeps the mirror's main devices (Vov about 0.45 V at 111 uA, ss 0 C) saturated.
* VCN: nMOS cascode gate, about 1.45 V (tt), for the sink: bottom devices at Vds about 0.4 V.
* Supply current: 5 (IBIAS) + 5 (VBP) + 2.5 (VCP) + 2.5 (VCN) = 15 uA, budget 20 uA.
.subckt stim_bias VDDH VSS IBIAS VBP VCP VCN
* IBIAS receiver: diode, L=2u for matching to its copies at a few mV of Vds difference
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 5 uA at Vov ~0.15 V
XMN1 VBP IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1:1 copy, feeds the VBP diode
XMN2 VCP IBIAS VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 1:2 copy, 2.5 uA into the VCP diode
* VBP: the pMOS unit as a diode, so every w=5u l=2u pMOS on VBP copies 5 uA
XMP0 VBP VBP VDDH VDDH sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; the unit itself
* VCP: long narrow pMOS diode: Vsg = Vtp + ~0.9 V at 2.5 uA gives VDDH - 1.69 (tt), 1.73 (ss), 1.67 (ff)
XMP1 VCP VCP VDDH VDDH sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L 1/6 sets the 1.7 V drop
* VCN: 2.5 uA from a half unit into a long narrow nMOS diode: Vgs = Vtn + ~0.8 V, about 1.45 V (tt)
XMP2 VCN VBP VDDH VDDH sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half unit, 2.5 uA
XMN3 VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=7u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L 1/14 sets 1.45 V
* Decoupling: the cascode gates see the switched SNK node and mirror output through Cgd; 2 pF each
* holds them against those edges (diode impedance ~200 kOhm, so tau ~0.4 us).
XC1 VCN VSS cap_cmim w=36u l=36u   ; 1.9 pF to VSS
XC2 VDDH VCP cap_cmim w=36u l=36u   ; 1.9 pF to VDDH (VCP is referred to VDDH)
XC3 VDDH VBP cap_cmim w=20u l=20u   ; 0.6 pF, keeps the OTA tail quiet
Cw_vbp VBP VSS 50f   ; estimate: bias line to the OTA
Cw_vcp VCP VSS 80f   ; estimate: bias line to the OTA and the mirror
Cw_vcn VCN VSS 80f   ; estimate: bias line to the OTA and the sink
.ends stim_bias

.subckt stim_bias VDDH VSS IBIAS VBP VCP VCN VBPS VNS
* VCP and VCN see the switched SNK node and the mirror output through Cgd: keep their
* decoupling capacitors, or each phase edge kicks the cascodes.

* IBIAS receiver and copies
XMN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 5 uA at Vov about 0.15 V, L for matching
XMN1 VBP IBIAS VSS VSS sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 1:1 copy into the VBP diode
XMN2 VCP IBIAS VSS VSS sg13_hv_nmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; 1:2 copy into the VCP diode

* VBP unit
XMP0 VBP VBP VDDH VDDH sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; every w=5u l=2u pMOS on VBP copies 5 uA

* VCP, mirror cascode gate
XMP1 VCP VCP VDDH VDDH sg13_hv_pmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; W/L 1/6 at 2.5 uA sets VDDH - 1.7 V

* VCN, sink cascode gate
XMP2 VCN VBP VDDH VDDH sg13_hv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u   ; half unit, 2.5 uA
XMN3 VCN VCN VSS VSS sg13_hv_nmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L 1/10 at 2.5 uA keeps the input cascode saturated at 25 uA, fast

* sleep bias, VBPS and VNS
XMNS VBPS IBIAS VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; W/L 1/100 of the receiver: 50 nA
XMPS VBPS VBPS VDDH VDDH sg13_hv_pmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u   ; 5x the VBP unit at 50 nA: a unit on VBPS carries 10 nA
XMPN VNS VBPS VDDH VDDH sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; one unit, 10 nA
XMNN VNS VNS VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; the pixels' parking device, so they copy 10 nA

* decoupling
XC1 VCN VSS cap_cmim w=36u l=36u   ; 1.9 pF, tau about 0.4 us with the diode
XC2 VDDH VCP cap_cmim w=36u l=36u   ; 1.9 pF, VCP is referred to VDDH
XC3 VDDH VBP cap_cmim w=20u l=20u   ; 0.6 pF, keeps the OTA tail quiet
XC4 VDDH VBPS cap_cmim w=20u l=20u   ; takes the charge of the pixels' VBPX nodes at each sleep
XC5 VNS VSS cap_cmim w=20u l=20u   ; holds VNS against the parking switches' edges

* wire loads
Cw_vbp VBP VSS 50f   ; estimate: bias line to the OTA
Cw_vcp VCP VSS 80f   ; estimate: bias line to the OTA and the mirror
Cw_vcn VCN VSS 80f   ; estimate: bias line to the OTA and the sink
Cw_vbps VBPS VSS 20f   ; estimate: local node, the row's line is the bench's
Cw_vns VNS VSS 20f   ; estimate: as VBPS
.ends stim_bias

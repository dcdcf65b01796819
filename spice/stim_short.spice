.subckt stim_short VDDH CH REF SHB
* The two halves must stay identical, so that both electrodes see the same edge charge. The CH
* and REF wiring is counted in stim_hbridge.
XMSCH CH SHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; minimum L, W for Ron under 1 kOhm up to a 0.5 V drop, ss 3.0 V 85 C
XMSREF REF SHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; same as the CH side
.ends stim_short

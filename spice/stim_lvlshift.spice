* stim_lvlshift: level shifter from the 1.2 V logic (VDDL) to the 3.3 V switch gates (VDDH).
* OUT follows IN (OUT high = IN high), OUTB is its complement; both swing 0 to VDDH.
* Cross-coupled hv pMOS loads (weak, long L) on two hv nMOS pull-downs (strong); the input's
* complement is made inside by an inverter in the VDDL domain, so the shifter needs one input.
* Each internal node is buffered by a VDDH inverter, so the switch gate and its wiring do not
* load the latch:
*   IN high -> A low, B high -> OUT = not A = high, OUTB = not B = low.
* No static path once flipped: the current is junction and sub-threshold leakage only.
* Junction areas: ng=1, as=ad=w*0.34u, ps=pd=2*(w+0.34u).
.subckt stim_lvlshift VDDH VDDL VSS IN OUT OUTB
* input complement, VDDL domain (lv devices, the kit's inverter proportions)
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ drives one hv gate (MN2) only; minimum length
XMI2 INB IN VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ 1.5x the nMOS for a balanced edge
* pull-downs: must overpower the pull-up with only VDDL (1.08 V at the skew corner) on the gate
XMN1 A IN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ minimum L; at 1.08 V gate (sf, 0 C) 7x the current of MP1 at full drive (109 vs 15 uA), so it flips down to VDDL = 0.75 V there
XMN2 B INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ the same as MN1: both edges alike
* cross-coupled pull-ups: weak, so the pull-downs win at the skew corner (fast pMOS at 3.6 V)
XMP1 A B VDDH VDDH sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak: long L, 15 uA at 3.6 V gate drive (sf, 0 C), yet lifts its node in about 3 ns
XMP2 B A VDDH VDDH sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the same as MP1
* output buffers, VDDH domain: each drives one switch gate and ~20 fF of wire
XMO1 OUT A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ adds under 1 ns of delay with one switch gate and 20 fF of wire on OUT (benches/blocks/switches.sp)
XMO2 OUT A VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2x the nMOS for pMOS mobility
XMO3 OUTB B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same as MO1
XMO4 OUTB B VDDH VDDH sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the same as MO2
Cw_out OUT VSS 20f    ; estimate: route from the shifter to its switch gate across the channel
Cw_outb OUTB VSS 20f  ; estimate: the same for the complement
.ends stim_lvlshift

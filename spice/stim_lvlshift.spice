.subckt stim_lvlshift VDDH VDDL VSS IN OUT OUTB FRC FRCB
* FRC high (FRCB low) forces OUT low and OUTB high through the output gates, never through the
* latch, which a driven input holds. Both gates then lose their path from the opposite rail, so
* a latch left floating with VDDL absent draws no current through them.

* input complement, VDDL domain
XMI1 INB IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u ; drives one hv gate (MN2) only; minimum length
XMI2 INB IN VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u ; 1.5x the nMOS for a balanced edge

* pull-downs
XMN1 A IN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; minimum L, W to beat MP1 with only VDDL on its gate: at skew it still flips in 9 ns at the detector's falling threshold, 0.83 V
XMN2 B INB VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; as MN1, both edges alike

* cross-coupled pull-ups
XMP1 A B VDDH VDDH sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, long L, so the pull-downs win at skew (fast pMOS at 3.6 V)
XMP2 B A VDDH VDDH sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as MP1

* OI = NOR(A, FRC)
XMO1 OI A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the first buffer stage in under 1 ns
XMO5 OI FRC VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as MO1
XMO6 OT FRC VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; series pair at twice the width, the rise of one 2 um pMOS
XMO2 OI A OT VDDH sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as MO6, on the output side so its edge starts from a charged node

* OUTB = NAND(B, FRCB), straight onto the row's line
* A buffer chain here stopped the operating point of the whole channel from converging, so the
* gate itself is sized for the row.
XMO4 OUTB B VDDH VDDH sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; about 2 pF of gates and wire in a few ns
XMO8 OUTB FRCB VDDH VDDH sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as MO4
XMO3 OUTB B OBN VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; series pair, the fall of one 5 um nMOS
XMO7 OBN FRCB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; as MO3

* OUT buffer, for the gates of a row of pixels
XMB1N OIB OI VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a fifth of the last stage
XMB1P OIB OI VDDH VDDH sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2x the nMOS for pMOS mobility
XMB2N OUT OIB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; about 2 pF of gates and wire in a few ns
XMB2P OUT OIB VDDH VDDH sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 2x the nMOS for pMOS mobility

* wire loads
Cw_oi OI VSS 2f ; estimate: local node
Cw_oib OIB VSS 2f ; estimate: local node
Cw_out OUT VSS 10f ; estimate: to the row's line, which the bench carries
Cw_outb OUTB VSS 10f ; estimate: as OUT
.ends stim_lvlshift

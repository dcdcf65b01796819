* stim_mirror: 1:1 pMOS wide-swing cascode mirror; copies Iref (M_SET's drain current, IN) to OUT,
* the sink's input. Hand-written.
* Matching (design review R1): the Vth term of a mirror is gm/I * sqrt(2) * Avt / sqrt(W L).
* hv pMOS Avt = 4.5 mV um; main devices W L = 160u x 6u = 960 um2, gm/I about 4 /V at 111 uA
* (Vov ~0.45 V): 4 * 1.414 * 4.5 mV / 31 um = 0.08 % (budget 0.15 %).
* Headroom: IN sits at VDDH - Vsg(main), 1.28 V below VDDH at ss 0 C and 111 uA, so M_SET keeps
* about 0.45 V of Vds above the 1.11 V on the range resistor. VCP = VDDH - 1.7 V keeps the main
* devices at Vsd >= 0.44 V (ss) with the wide cascodes; at low currents the input cascode
* goes to triode and the input side acts as a plain diode (error < 0.2 % of a few uA).
.subckt stim_mirror VDDH IN OUT VCP
XMP1 A1 IN VDDH VDDH sg13_hv_pmos w=160u l=6u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u   ; input main, 960 um2 for matching
XMP1C IN VCP A1 VDDH sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; input cascode, wide: Vov ~0.2 V at 111 uA
XMP2 A2 IN VDDH VDDH sg13_hv_pmos w=160u l=6u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u   ; output main, separate instance (own mismatch draw)
XMP2C OUT VCP A2 VDDH sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u   ; output cascode, same as input side
.ends stim_mirror

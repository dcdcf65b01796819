* stim_sink: 1:1 nMOS wide-swing cascode mirror, the one current source that the electrode sees
* in both phases (output SNK, under the H-bridge). Hand-written.
* Matching (R1): hv nMOS Avt = 7 mV um; main devices 160u x 10u = 1600 um2, gm/I about 4.5 /V at
* 111 uA (Vov ~0.35 V): 4.5 * 1.414 * 7 mV / 40 um = 0.11 % (budget 0.15 %).
* Output resistance (imbalance budget >= 10 MOhm, droop >= 450 kOhm): with VCN = 1.45 V the
* bottom device sits at Vds ~0.4 V and the L=1u cascode gives 20 to 50 MOhm for SNK above 1.1 V
* (tt, ss, ff; DC runs of this pair), 4 to 7 MOhm from 0.6 to 1.1 V.
* Compliance: SNK works down to about 0.7 V at 111 uA (ss), within the 1.13 V the slow corner leaves.
.subckt stim_sink VSS IN SNK VCN
XMN1 N1 IN VSS VSS sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u   ; input main, 1600 um2 for matching
XMN1C IN VCN N1 VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; input cascode, Vov ~0.25 V
XMN2 N2 IN VSS VSS sg13_hv_nmos w=160u l=10u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u   ; output main, separate instance (own mismatch draw)
XMN2C SNK VCN N2 VSS sg13_hv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   ; output cascode, same as input side
.ends stim_sink

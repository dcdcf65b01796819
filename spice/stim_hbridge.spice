.subckt stim_hbridge VDDH VSS SNK CH REF PCHB PREFB NCH NREF
* The CH and REF halves must stay identical device for device: each switch injects its channel
* charge into CH or REF at its edges, and only equal halves give both phases the same edge charge.
* VSS is the body of the nMOS switches only.

* P switches, on when PCHB or PREFB is low
XMPCH CH PCHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; minimum L, W for Ron under 900 Ohm at 111 uA, slow
XMPREF REF PREFB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; same as P_CH

* N switches, source on SNK, on when NCH or NREF is high
XMNCH CH NCH SNK VSS sg13_hv_nmos w=9u l=0.45u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; W for Ron under 900 Ohm with SNK at 1.5 V, ss 3.0 V 85 C
XMNREF REF NREF SNK VSS sg13_hv_nmos w=9u l=0.45u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u   ; same as N_CH
.ends stim_hbridge

* stim_hbridge: the H-bridge that steers the one sink current (SNK) through the electrode.
* Cathodic: P_REF and N_CH on (REF to VDDH, CH to SNK). Anodic: P_CH and N_REF on.
* Gates come from the level shifters at VDDH levels: PCHB, PREFB low = on; NCH, NREF high = on.
* Port VSS (not in the architecture's port list) is the body of the nMOS switches only.
* Sizes: Ron <= 900 Ohm at 111 uA at the slow corner (ss, 3.0 V, 0 C) at the operating point:
*   P switches: source at VDDH, drain about 0.1 V below, gate at 0 V.
*   N switches: source at SNK, 0.7 to 1.2 V, body at VSS, gate at VDDH (least drive at 1.2 V).
* The same held at ss, 3.0 V, 85 C (the hot end of the range), with margin for wiring; no larger
* than that: each switch's channel charge is injected into CH or REF at its edges.
* The CH and REF halves are identical device for device, so both phases see the same edge charge.
* Junction areas: ng=1, as=ad=w*0.34u, ps=pd=2*(w+0.34u); ng=2 (drain between the two fingers,
* on CH or REF), from the kit's formula with w/ng per finger: as=w*0.34u, ad=w*0.19u,
* ps=2*(w+0.68u), pd=w+0.76u.
.subckt stim_hbridge VDDH VSS SNK CH REF PCHB PREFB NCH NREF
XMPCH CH PCHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ P_CH: minimum L; W for 700 Ohm at the slow corner, 800 Ohm at ss, 3.0 V, 85 C (limit 900)
XMPREF REF PREFB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ P_REF: identical to P_CH
XMNCH CH NCH SNK VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ N_CH: minimum L; W for 600 Ohm with SNK at 1.2 V (body effect) at the slow corner, 860 Ohm at ss, 3.0 V, 85 C (limit 900)
XMNREF REF NREF SNK VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ N_REF: identical to N_CH
Cw_ch CH VSS 10f $ * estimate: CH wiring inside the bridge (P_CH, N_CH, shorting switch, pin)
Cw_ref REF VSS 10f $ * estimate: REF wiring inside the bridge, the same as CH
Cw_snk SNK VSS 15f $ * estimate: SNK wiring between N_CH, N_REF and the sink output
.ends stim_hbridge

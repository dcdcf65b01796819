* stim_short: electrode shorting switch. Between pulses it ties CH and REF to VDDH, where each
* phase starts, so the double layer discharges through the tissue (tau = 20 nF x (10 kOhm + 2 Ron)).
* Gate SHB from a level shifter at VDDH levels: low = shorting on.
* Sizes: Ron <= 1 kOhm each at the slow corner (ss, 3.0 V, 0 C) with CH and REF within 0.5 V of
* VDDH, held at ss, 3.0 V, 85 C too; identical halves, so both electrodes see the same edge charge.
* No wire estimate here: the CH and REF wiring is counted in stim_hbridge (Cw_ch, Cw_ref).
* Junction areas, ng=2 (drain between the fingers, on CH or REF), from the kit's formula with
* w/ng per finger: as=w*0.34u, ad=w*0.19u, ps=2*(w+0.68u), pd=w+0.76u.
.subckt stim_short VDDH CH REF SHB
XMSCH CH SHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ minimum L; W for 700 Ohm at 0.1 V drop at the slow corner, 880 Ohm at about 0.5 V drop at ss, 3.0 V, 85 C (limit 1 kOhm); the same device as P_CH
XMSREF REF SHB VDDH VDDH sg13_hv_pmos w=9u l=0.4u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u $ identical to XMSCH
.ends stim_short

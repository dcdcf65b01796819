# Design reference

This page holds the arithmetic behind the channel's sizes: bias levels, headroom, matching and
switch resistance. Hand calculations are marked as such. Every simulated figure names the
bench and corner that reproduce it (`signoff sim signoff/stim.toml BENCH --corner C`, or
`benches/crossings.toml` for a crossing) and is from the schematic unless it says extracted.

## Current path

The OTA holds the top of the selected range leg at VIN, so M_SET carries Iref = VIN / R. The
pMOS mirror copies M_SET's drain current 1:1 into the nMOS sink, whose output SNK is the only
current source that the electrode sees. The H-bridge steers that one current through the
electrode in both phases, so the two phase amplitudes share every gain error of the chain and
match by construction. Between pulses the shorting switches tie CH and REF to VDDH, where each
phase starts, and every path to VSS runs through the sink.

| headroom at full scale, 100 uA range, slow corner (ss, 3.0 V, 0 C, rppd bcs: 111 uA) | V |
|---|---|
| electrode: 111 uA x 10 kOhm + 111 uA x 100 us / 20 nF | 1.67 |
| P switch and N switch, each at most 0.10 V | 0.20 |
| sink, wide-swing cascode | 0.60 |
| margin | 0.53 |

In the current-setting branch 1.11 V sits on the leg, at most 0.06 V on the force switch, at
least 0.2 V on M_SET and about 1.2 V on the mirror's input, which leaves about 0.5 V.

## Bias (stim_bias)

Every bias comes from the 5 uA IBIAS input, and no loop is self-biased, so the cell needs no
start-up circuit. The VBP unit is an hv pMOS w=5u l=2u at VDDH, so every such device on VBP
carries 5 uA. VCP, the mirror's cascode gate, comes from a 1u/6u pMOS diode at 2.5 uA and sits
about 1.7 V below VDDH, tracking the process (hand calculation: 1.69 V tt, 1.73 V ss, 1.67 V
ff). VCN, the sink's cascode gate, comes from a 0.5u/5u nMOS diode at 2.5 uA: 1.37 V at tt,
1.41 V at slow, 1.35 V at fast and 1.39 V at skew (blocks_mirror_chain, vcn_v). The cell draws 5 (IBIAS) + 5
(VBP) + 2.5 (VCP) + 2.5 (VCN) = 15 uA against a budget of 20 uA. The 1.9 pF capacitors on VCP and
VCN hold the cascode gates against the Cgd kicks of the switched nodes (diode impedance about
200 kOhm, tau about 0.4 us).

## Range legs and M_SET (stim_rset)

Four identical 20 kOhm rppd units (w=2u l=154.5u, 309 um2, 77 squares at 260 Ohm/sq plus heads)
make both legs: two in parallel give 10 kOhm (100 uA range), two in series 40 kOhm (25 uA range).
Each unit is its own instance, so each has its own mismatch draw, and the range ratio's sigma is
about one unit's sigma. The kit's rppd mismatch scales with area; 225 um2 or more keeps a unit
within the 0.1 % budget. The sense switches tap each leg's top and carry only the OTA's input
leakage, so the force switch's drop never enters the loop.

M_SET (w=100u l=1u, W/L 100) works in weak to moderate inversion, so its gate stays low: at 111
uA at the slow corner, with the source at 1.03 V, its gate sits at about 2.10 V, inside the OTA's
output swing (blocks_vccs, slow: gate_fs_v). The force switches (10u/0.5u) drop about 30 mV at
111 uA there (blocks_vccs, slow: fsw_mv), against a budget of 60 mV.

## Mirror and sink (stim_mirror, stim_sink)

Both are 1:1 wide-swing cascode mirrors. The Vth term of a mirror's copy error is
gm/I x sqrt(2) x Avt / sqrt(W L) (hand calculation):

| mirror | main devices | W L | Avt | gm/I at 111 uA | Vth term |
|---|---|---|---|---|---|
| pMOS (stim_mirror) | 160u / 6u | 960 um2 | 4.5 mV um | about 4 /V | 0.08 % |
| nMOS (stim_sink) | 160u / 10u | 1600 um2 | 7 mV um | about 4.5 /V | 0.11 % |

Each stays inside the 0.15 % budget that keeps the range ratio's sigma under 0.25 %: the mirrors
carry 100 uA on one range and 25 uA on the other, so their errors do not cancel between ranges.

The cascode gates are set for 111 uA. At small currents the mirror's input cascode leaves
saturation and the input side acts as a plain diode, so the copy gain moves with amplitude. The
dc bench prints the whole chain's copy error, the sink current over M_SET's current less one, at
2, 10 and 100 % of full scale on each range (copy_hi_*_pct, copy_lo_*_pct). M_SET's current is
SENSE over the selected leg's resistance, read from replica legs in the bench. The block bench
blocks_mirror_chain prints the copy error of bias, mirror and sink alone from 0.5 to 111 uA, and
the sink's output resistance against SNK.

The cascodes are short and narrow (20u/0.5u, two fingers, in both mirrors), because their gate
charge lands on the row's VCP and VCN lines whenever a row of pixels wakes or switches (the
pixel and its row, below). The nMOS cascode keeps its W/L of 40 and the pMOS one goes from 80 to
40, so only the pMOS cascode's overdrive grows, by about the square root of 2. The shorter
output cascode lowers the sink's output resistance: at 111 uA blocks_mirror_chain gave 23.2
MOhm with SNK at 1.1 V and 29.5 MOhm at 1.5 V at tt (39.6 and 58.2 MOhm with the earlier 80u/1u
and 40u/1u cascodes), and 22.3 and 27.4 MOhm at slow, with VCN from the earlier 0.5u/7u diode.

VCN's diode went from 0.5u/7u (1.53 V at tt) to 0.5u/5u with the drawn pixel. At fast the
sink's input cascode left saturation at 25 uA: the chain's copy error was 0.157 % at 25 uA
against 0.031 % at 100 uA (blocks_mirror_chain, fast), the range ratio sat 0.16 % below its
typical value, and the worst of mc's 30 samples at fast read 3.9825, a margin of 2.3 to the
ratio's 1 % limit. With 0.5u/5u the copy errors at 25 and 100 uA are 0.059 and 0.036 % at fast
and 0.023 and 0.027 % at tt, and mc's worst sample at fast is 3.9851. The lower VCN costs
output resistance: 12.1 and 14.9 MOhm with SNK at 1.1 and 1.5 V at tt, 10.7 and 13.1 MOhm at
slow, still above the 10 MOhm that the imbalance budget asks. A 0.5u/5.5u diode (tried with mc
at fast) keeps 14.7 MOhm at slow but leaves mc's worst sample at 3.9839, under a margin of 2.5.
The lowest SNK that holds the current (snk_min_v) is 0.386 V at tt.

## Switches (stim_hbridge, stim_short)

The bridge and the shorting switches are hv devices at minimum length, no wider than their
resistance budget needs, because each switch injects its channel charge into CH or REF at its
edges. The CH and REF halves are identical device for device.

| switch | size | budget | worst figure |
|---|---|---|---|
| P_CH, P_REF | 9u / 0.4u, 2 fingers | 900 Ohm at 111 uA | see docs/crossings.md |
| N_CH, N_REF | 9u / 0.45u, 2 fingers | 900 Ohm at 111 uA | see docs/crossings.md |
| shorting | 9u / 0.4u, 2 fingers | 1 kOhm | see docs/crossings.md |

The N switches' source is SNK, which sits highest when the current is smallest (rppd wcs) and the
supply lowest, so their gate drive is least there. At 5 um they dropped 0.124 V at ss, 3.0 V,
85 C with rppd wcs; at 9 um the drop scales to about 0.07 V. Junction areas follow the kit's
formula with w/ng per finger: as = w x 0.34u, ad = w x 0.19u, ps = 2 (w + 0.68u), pd = w + 0.76u
for two fingers with the drain between them.

## OTA (stim_ota)

The OTA is a p-input folded cascode followed by a class-A output stage. The pair (40u/3u, 5 uA
a side, gm about 51 uS at tt) folds into nMOS sinks of 10 uA a side; wide n cascodes carry 5 uA
up into a pMOS low-voltage-cascode mirror (10u/6u). The mirror's output side, MID, drives a pMOS
common-source device (10u/2u, gm about 36 uS) against one nMOS sink unit at 5 uA, so OUT reaches
VSS and comes within about 15 mV of VDDH. The second stage inverts, so INP feeds the pair device
on the output side. The pMOS pair with its bulk at VDDH works with both inputs at 0 V.

Bias levels at tt, 3.3 V (hand calculation from the operating point): VBP = VDDH - 1.02 V; VNB
= 0.78 V (sink Vov 0.22 V); VNC = 1.27 V from a 1u/8u diode at 2.5 uA, which puts the fold nodes
at 0.51 V, 0.30 V above the sinks' Vdsat; D1 = VDDH - 1.14 V; P1 and P2 = VDDH - 0.41 V; MID about
0.23 V above D1. The tail sits at 1.48 V with VIN = 0 and 2.23 V at 1.0 V.

MID just above D1 gives the output-side n cascode the larger Vds, so its finite gain and its
avalanche current put SENSE a few uV above VIN at every corner. At VIN = 0 the loop then holds a
small current (the offset over R, 0.1 to 3.5 nA) instead of pinning the output at its lowest
level (dc: izero_hi_na, izero_lo_na; blocks_vccs: gate_zero_hi_v, gate_zero_lo_v).

The loop's crossover is gm1 / (2 pi Cc). The compensation capacitor (four 25 x 25 um cap_cmim
units, about 3.8 pF; the kit's generator stops at 30 um) returns from OUT to the fold node FR,
the low-impedance source of the output cascode, so no feed-forward path and no right-half-plane
zero appear, and no nulling resistor is needed. M_SET's source-follower gain gm R / (1 + gm R)
sets the loop's crossover at 0.8 to 2.1 MHz (loop, every corner and crossing), with a phase
margin of 86 to 90 deg. The loop bench measures the loop closed, because stim_pixel joins INN to
SENSE inside the tile. The AC signal enters on VIN through the pixel's source resistance, and with
unity feedback the loop gain is v(sense) / (v(vin) - v(sense)).

| OTA supply current at tt | uA |
|---|---|
| tail | 10.0 |
| mirror branches, 2 x 5.19 | 10.4 |
| output stage | 5.2 |
| three bias branches, 3 x 2.57 | 7.7 |
| total (blocks_vccs, tt: ota_ua) | 33.2 |

| offset source at tt (hand calculation; Avt 7 mV um nMOS, 4.5 mV um pMOS) | referred to the input, mV |
|---|---|
| pair: 4.5 / sqrt(120) = 0.41 mV per device, x sqrt(2) | 0.58 |
| fold sinks: 0.55 mV per unit, as a current difference over gm1 | 0.92 |
| p mirror: 0.58 mV per device, x sqrt(2) x 20.9 / 50.9 | 0.34 |
| root sum of squares | 1.14 |

The 30-sample mismatch run of the closed loop gives 1.02 mV sigma (blocks_ota_offset, tt,
`--samples 30`; row ota_offset_sigma, budget 3 mV). The second stage's offset, divided by the
first stage's gain, is negligible.

## Level shifters and the VDDL-absent detector (stim_lvlshift, stim_vddl_det)

Each level shifter is a cross-coupled latch: two hv nMOS pull-downs (3u/0.45u) with only VDDL on
their gates against weak cross-coupled hv pMOS pull-ups (0.5u/4u), a W/L ratio of 53 to 1, so
the pull-downs win at the skew corner (slow nMOS at 1.08 V against fast pMOS at 3.6 V). Each latch
node drives its own VDDH output gate, so the switch gate and its wiring never load the latch.

A driven input holds the latch, so the detector never forces the latch itself. It forces the
output gates: OUT = NOR(A, FRC) and OUTB = NAND(B, FRCB), whose stacked devices are twice as wide
so the edges stay close to those of a single device. When forced, the device from the opposite
supply is off, so a floating latch cannot open a current path (1.6 pA per shifter with VDDL at
0 V at skew, blocks_vddl_det). N gates go low and P gates high. The shorting shifter takes SHORT
through a kit inverter on VDDL and drives SHB from OUT, so its forced state is shorting on. The
range shifter is forced too, to the 25 uA range, which gives it a defined state.

The detector copies the shifter's balance: two pull-downs with VDDL on their gates (0.26u and
0.18u wide, L 0.45u) against one pull-up of 0.5u/20u, a ratio of 39 to 1, 0.73 of the shifter's
strength, with the same device types and nMOS length so the corners track. It decides where node
X crosses the first inverter's threshold, near VDDH/2, while a shifter only needs its latch node
low enough to start the opposite pull-up, so the detector always trips first. While it forces,
a short-L switch on FRCB drops the 0.18u pull-down, which leaves 0.43 of the shifter's strength:
the hysteresis. The feedback must stay fast, or X oscillates at the threshold (docs/failures.md,
entries 16 and 17).

| corner (blocks_vddl_det) | falling threshold, V | rising, V | hysteresis, mV | static current, uA | unforced shifter flip at the falling threshold, ns |
|---|---|---|---|---|---|
| tt | 0.753 | 0.812 | 58 | 2.53 | 13.3 |
| slow | 0.843 | 0.885 | 42 | 1.95 | 10.1 |
| fast | 0.629 | 0.712 | 83 | 2.96 | 26.0 |
| skew | 0.833 | 0.892 | 58 | 3.24 | 9.0 |

The highest rising threshold, 0.892 V at skew, is 0.19 V below the lowest VDDL of 1.08 V. The
pull-up runs in saturation with VDDH on its gate (2.30 uA at tt), and a 0.3u/20u keeper adds 0.1
to 0.4 uA from VDDL.

VGOOD, the detector's VDDL-level output into the sequencer's asynchronous reset, is pulled down
by an open-drain hv nMOS on FRC and pulled up by an hv nMOS from VDDL whose gate is FRCB, with a
long keeper to VSS. A plain pull-up to VDDL would release the sequencer while VDDH, and so the
detector, is still absent in the VDDL-first order, and flops never reset would then drive the
shifters as VDDH rises. With the switched pull-up, VGOOD stays low until VDDH reaches about
1.3 V, and the sequencer then holds shorting on for 500 cycles. VDDL crossing the threshold
reaches FRC in 9.9 ns and the safe state in 11.1 ns at skew (power_up_sag).

## Clock-loss watchdog (stim_wdog)

The watchdog sits beside the sequencer in the VDDL domain and holds CLKOK high while the clock
runs. CLKOK enters the sequencer's asynchronous reset with RST_N and VGOOD, so a stopped clock
turns the bridge off and shorting on without a clock edge. The clock's return releases the reset
through the sequencer's two-flop synchroniser, after which busy stays high for 500 shorting
cycles, so a pulse begun before the stop is never finished. stim_channel holds no watchdog, and
its DC analyses see none.

Two RC timers watch the two clock levels. Timer A (TA) charges from VDDL through RA while CLK is
low and is cleared by MRA while CLK is high; timer B (TB) discharges through RB to VSS while CLK
is high and is set to VDDL by MRB while CLK is low. A clock stopped low lets TA rise through the
threshold of the inverter MIA, and one stopped high lets TB fall through the threshold of the
NAND that combines the two. A Schmitt inverter turns the slow edge of that NAND's output into one
clean edge on CLKOK. Both timers are switched by CLK itself, with no inverter and no switch in a
charging path, because every node that switches at each clock edge adds time points to every
transient that includes the sequencer (docs/failures.md, entry 25).

| quantity (hand calculation) | value |
|---|---|
| RA, RB: rppd 0.5 um wide, 108 segments of 50 um (5478 um), 260 Ohm/sq | 2.81 MOhm each |
| timer capacitor: two 30 x 30 um cap_cmim units, 1.5 fF/um2 | 2.71 pF each |
| tau = R C at tt; slow (rppd bcs, cmim wcs); fast (rppd wcs, cmim bcs) | 7.63; 7.54; 7.55 us |
| tau if rppd and cmim both moved 10 % the same way (no locked corner does) | 6.2 to 9.2 us |
| trip with a threshold at VDDL/2: tau ln 2 | 5.3 us |
| the furthest a timer runs in 0.6 us (60 % duty), 1 - exp(-0.6/7.63) | 7.6 % of VDDL |
| current through RA while CLK is high, or through RB while CLK is low, VDDL/R | 0.43 uA |

The locked corners pair low rppd with high cmim and the reverse, so tau stays within 1 % of its
typical value there. A rppd and cmim shift in the same direction would move the trip times by up
to 21 %, to about 4.2 and 7.2 us, still inside the 3 to 10 us aimed at. The timers' thresholds
sit near VDDL/2 at every corner (trip levels below), so the trip time scales with tau alone.

| corner (blocks_wdog) | trip, stopped high, us | trip, stopped low, us | release after a stop high / low, ns | trip level high / low, % of VDDL | furthest run while clocked, % | current clocked, uA | current stopped high / low, uA |
|---|---|---|---|---|---|---|---|
| tt | 5.87 | 5.48 | 7.6 / 8.4 | 50.5 / 48.1 | 7.0 | 0.83 | 0.76 / 0.59 |
| slow | 5.91 | 5.33 | 11.8 / 13.2 | 51.6 / 48.0 | 7.1 | 0.82 | 0.48 / 0.50 |
| fast | 5.64 | 5.76 | 5.4 / 6.2 | 48.3 / 49.3 | 6.9 | 0.85 | 1.74 / 0.92 |
| skew | 5.59 | 5.78 | 8.3 / 10.6 | 49.0 / 50.2 | 7.0 | 0.75 | 0.51 / 0.48 |

The trip time runs from the last clock edge at the watchdog's pin to its receiver's output
falling through VDDL/2, the release from the first edge after the stop to that output rising.
The clock runs at 40 % duty, then 60 %, then 50 % before each stop, and CLKOK falls exactly twice
(clkok_falls = 2 at every corner), once for each stop. Each figure is from the schematic,
`signoff sim signoff/stim.toml blocks_wdog --corner tt,slow,fast,skew`. The rows wdog_trip_high,
wdog_trip_low (at most 10 us), wdog_running (CLKOK falls exactly twice) and wdog_margin (a timer
runs at most 25 % of VDDL while clocked) hold these at every corner in CI; their reason says that
the deck has no VDDH. The idle row counts the watchdog's clocked current: 56.40 uA at tt (idle),
against 55.6 uA without it.

The watchdog sits on the sequencer's clock pin in the clock_stop, power_up and blocks_seq
benches. The pulse benches and the review and edge decks (benches/inc/channel_tb.inc) leave it
out and tie the sequencer's CLKOK input high through a kit sg13g2_tiehi, because its timers make
each of those transients 2.5 times longer (docs/failures.md, entry 25; signoff/pending).

In the whole channel (`signoff sim signoff/stim.toml clock_stop_cath clock_stop_anod --corner C`,
or `make clock_stop`: the blocks' schematics with the extracted core, VIN = 1.0 V on the 100 uA
range) the clock stops mid-phase and returns 1 ms later:

| bench, corner | current at the stop, uA | safe state after the last edge, us | double layer at the stop, mV | 500 us after shorting begins, mV | at the clock's return, mV | tissue charge after the return, nC | most the double layer can return, nC | no phase after the return |
|---|---|---|---|---|---|---|---|---|
| clock_stop_cath, tt (stopped high) | -100.0 | 5.89 | -250.0 | -28.8 | -3.05 | 0.046 | 0.061 | 1 |
| clock_stop_cath, skew | -100.4 | 5.60 | -251.1 | -27.6 | -2.78 | 0.042 | 0.056 | 1 |
| clock_stop_anod, tt (stopped low) | 100.0 | 5.48 | -247.3 | -22.7 | -2.40 | 0.036 | 0.048 | 1 |
| clock_stop_anod, skew | 100.4 | 5.79 | -248.4 | -21.6 | -2.19 | 0.033 | 0.044 | 1 |

The safe state is the last moment that an N gate is above 10 % of VDDH, a P gate below 90 % or
the shorting gate above 10 %; it is the watchdog's trip plus a few ns. After the return the bridge
inputs stay low, busy stays high, and the tissue carries only the double layer's own discharge
through shorting (20 nF times its voltage at the return bounds it); a START 20 us after the return
is ignored. The double layer is 22 to 29 mV 500 us after shorting begins: a phase cut in half
leaves about 250 mV, and shorting takes it down with tau = 20 nF x 12 kOhm, as after a reset
(reset_mid_pulse).

## The pixel and its row (stim_pixel, stim_row)

The channel is split where an array of pixels shares it. stim_row holds what one row of pixels
shares: stim_bias, the seven level shifters (RANGE, PCH, PREF, NCH, NREF, SHORT and WAKE), the
kit inverter on SHORT, and stim_vddl_det. stim_pixel holds one electrode's circuit, stim_core
with its sleep devices and stim_short. stim_channel is one row and one pixel, and it stays the
channel of every locked row's bench. The row's lines (RNG, RNGB, PCHB, PREFB, NCH, NREF, SHB, WAKE
and WAKEB) run along 32 pixels, so every bench of stim_channel hangs the gates of 31 more pixels
and about 5 mm of wire on them (benches/inc/row_load.inc). The gates are kit capacitors of the
charge that 31 pixels' devices take over a full swing: 0.82 pF on RNG and RNGB, 0.49 pF on each P
switch line, 0.56 pF on each N switch line, 0.98 pF on SHB, 0.11 and 0.18 pF on WAKE and WAKEB
(benches/blocks/gate_load.sp, tt), each with 0.8 pF of estimated wire. Kit devices in their
place left the pulse bench's operating point unconverged (docs/failures.md, entry 28).

Each shifter's OUT now leaves through a two-stage buffer (2u/4u, then 10u/20u) and its OUTB
straight from its NAND, whose four devices are 10 um wide; both drive about 2 pF.

### Sleep

The sequencer raises wake on the cycle after START and drops it when shorting begins after the
anodic phase, so a pixel is awake for 222 cycles of each pulse. While WAKE is low:
- the OTA's VBP units take their gates from VBPS in place of VBP (XMSA, XMSS). stim_bias makes
  VBPS from a 50 nA copy of IBIAS (a 0.5u/20u nMOS, 1/100 of the receiver) into a pMOS diode five
  VBP units wide, so each unit carries about 10 nA, 1/500 of its 5 uA. The tail keeps 20 nA and
  each fold sink about 10 nA, so the input pair and TAIL stay biased.
- MID is held at VDDH (XMSM), which turns the output stage off, and the OTA's output, M_SET's
  gate, is held at VSS (XMSO), so M_SET is off at any VIN.
- XMPKS lets XMPK, a copy of the row's VNS diode (1u/4u at 10 nA), draw 10 nA from the mirror's
  input. The mirror copies it into the sink's diode, so both gates wait near their thresholds.

By hand the pixel asleep draws 20 nA of tail, about 20 nA through the MID clamp (the fold
current that the p-mirror no longer carries), 15 nA in the three bias branches and 2 x 10 nA of
parking: 75 nA. idle prints 73.7 to 74.9 nA at tt over VIN = 0 and 1.0 V on both ranges, and
69.7 to 84.8 nA at the four corners, against 0.5 uA (stretch 0.1 uA). The row draws 18.95 uA
at tt (18.1 to 19.9 uA at the four corners, IBIAS included): 15 uA of bias as before, 60 nA of
sleep bias, and the detector's replica and the shifters' static draw; its budget is 20 uA at tt.
The channel at VIN = 0 draws 20.1 uA at tt against 56.4 uA awake before.

At a wake the mirror's gate (about 9 pF) and the sink's (about 15 pF) start from the 10 nA
level, so at code 1 of the 25 uA range (98 nA) they move by about n Ut ln 10, 80 mV, which the
reference current makes up in a few microseconds; at full scale the OTA slews M_SET's gate up in
well under a microsecond. The 20 settling cycles therefore stay as they were. The wake benches
(wake_hi, wake_lo) compare each woken pulse at codes 1, 2, 4, 16 and 255 with a pixel awake
throughout, over the cathodic phase's first 20 us.

Asleep, INN sits at VSS (M_SET is off), so the input pair is unbalanced and INP's device is
off: a wake turns it back on, and its channel and gate charge land on VIN. With the tail at 20 nA
rather than floating, TAIL starts near its working level, and the net charge drawn through the
VIN pin is 0.034 to 0.059 pC over the codes and corners, against a budget of 0.1 pC. On a
passive hold of 2.2 pF that is 15 to 27 mV, which at code 1 (3.9 mV) multiplies the current by
about five. Holding the pair at its working level asleep would need its gate charge to follow a
tail of 5 uA with tens of nA, so the sequencer times the sampling instant instead.

### Bias lines of a row

Every pixel of a row wakes, switches and sleeps at the same instants, so the row's bias lines
take 32 pixels' charge at once. Three kinds of charge land on them:
- at WAKE each OTA's VBPX node moves from VBPS to VBP and shares its charge with VBP;
- the mirror's and sink's cascodes go from the 10 nA park to the programmed current, and their
  gate charge grows on VCP and VCN (and shrinks again at sleep);
- at each phase edge the sink's output cascode moves between triode (SNK near VSS between phases)
  and saturation, on VCN.

The row's diodes run at 5 and 2.5 uA and conduct tens of microsiemens, so they return such
charge only over microseconds. With N pixels that each put a charge q on a line of C_row at the
row, and each hold C on the line themselves, the line moves by about N q / (C_row + N C), which
for a full row tends to q / C. Two changes keep q / C within the 50 mV budget:
- the cascodes of both mirrors are 20u/0.5u (from 80u/1u and 40u/1u), a quarter to an eighth of
  the gate charge (mirror and sink, above);
- each pixel holds its own bias lines: 1.36 pF on VBP and on VCP (to VDDH) and 2.04 pF on VCN (to
  VSS), about 3,150 um2 of cap_cmim, which the drawn tile stacks over its devices.

The array bench (`make array`, 32 pixels on every row line, docs/array.md) gives:

| line | before, tt | after, tt | after, slow | limit |
|---|---|---|---|---|
| VBP, mV | 313.7 | 26.6 | 22.3 | 50 |
| VCP, mV | 225.3 | 12.6 | 9.4 | 50 |
| VCN, mV | 587.4 | 21.3 | 17.6 | 50 |

Before is the channel with the earlier cascodes and no decoupling in the pixel; it was not run
at slow (docs/array.md). After the change every line's
largest move comes within 50 ns of WAKE (vbp_dev_us, vcp_dev_us, vcn_dev_us), where before VBP's
came at the sleep and VCN's at the anodic edge. At power-up the row's 2.5 uA diodes charge 32 x
2 pF on VCN and 32 x 1.36 pF on VCP in about 40 us (hand calculation), inside the 500 cycles of
busy after reset.

At tt on the extracted core, dc gives an INL of 0.023 and 0.062 % FS (0.021 and 0.059 before),
loop a phase margin of 88.6 and 87.9 deg (88.7 and 88.0), and idle 20.22 uA as before. The
shorter output cascode doubles the droop, to 0.009 % at tt and 0.014 % at slow (pulse_hi),
against 1 %, and halves the imbalance at full scale (net charge of a pulse, below).

### Sampling instant

The sequencer's hold rises at the clock edge that begins the last settle cycle, 19 us after wake
and 2 us before the cathodic edge, and falls with wake as shorting begins. Until hold rises the
imaging pixel drives VIN through its output impedance, so the wake's charge flows back from the
pixel: through 10 kOhm onto 2.2 pF the time constant is 22 ns, and the loop has settled long
before the sampling instant. From that edge to the end of the anodic phase VIN stands on the
pixel's hold, and the channel draws only what its phase edges couple in.

The wake benches (wake_hi, wake_lo) hold each pixel's VIN on 2 pF (two cap_cmim units and
0.2 pF of wire) behind a kit transmission gate of minimum devices, opened by hold through kit
inverters (benches/inc/pixel_hold.inc), and run the whole pulse. At every corner the woken and
the awake pixel's VIN move alike after the sampling instant, so the wake leaves nothing on the
held VIN. What moves it:

| cause | move over the window | where |
|---|---|---|
| the phase edges, through the input pair's capacitances, and the switch's leakage below 85 C | 0.009 to 0.036 mV | wake benches, tt, skew, and slow below full scale |
| the bench switch's off-state leakage (its pMOS, gate at VDDL over a drain near VSS), 85 C | 0.18 mV at codes 1 to 16 | wake benches, fast; 0.198 mV in blocks_pixel_hold alone |
| a few pA drawn by the VIN pin, slow, full scale | 0.58 mV, falling | wake benches, slow |
| the bench switch's charge as it opens | -0.052 to +0.011 mV, in the first 100 ns, left out of the window | wake benches, vin_inject_mv |

At slow, full scale, the VIN pin drew 3 to 4 pA awake and 9.5 pA asleep (read by hand from the
pin's meter, in wake_hi's deck at slow with its waveforms written out). A lone input device at
the same bias draws no gate current in an operating point and leaves a held gate still in a
transient, so the path was not found. The budget of 1 mV holds with 0.42 mV to spare there.

## Pulse sequence and the phase edges

The sequencer counts 1 MHz cycles: 20 cycles of settling with shorting on after START (the loop
settles on the range latched at START), one all-off cycle, 100 cathodic (P_REF, N_CH), a gap of
10 cycles, 100 anodic (P_CH, N_REF), one all-off cycle, then shorting; busy stays high for 500
cycles of shorting. P_REF stays on through the gap. In an all-off gap both electrode nodes float
and their wiring charge spreads across the tissue until CH and REF sit either side of the double
layer's voltage (2.11 V and 2.61 V at tt), so the anodic phase started from levels the cathodic
phase never sees, and its edge carried 1.22 pC more charge. With REF held at VDDH, CH settles to
VDDH less the double layer's voltage within the cathodic window, and the edge difference falls
to 0.45 to 0.54 pC at the four corners (docs/failures.md, entry 9). What remained was about the
electrode node's capacitance times the double layer's voltage at the end of the cathodic phase.
Since the pixel and row split and the bias repair the two starts differ by -0.146 to 0.075 pC on
the 100 uA range and 0.141 to 0.248 pC on the 25 uA range over the four corners (edge_diff_pc,
pulse_hi and pulse_lo in the clean-clone whole run of commit 49a09ef), within the 0.5 pC budget;
the net charge below gives the terms behind it.

### Net charge of a pulse

The net charge is the tissue current integrated over both windows, negative when the cathodic
phase carries more. It is made of terms of up to 1.7 pC that partly cancel, and the edge decks
print each of them (`make edges`; one pulse at tt on the extracted core, 1 pF on CH and REF):
- the phase starts: the first 5 us of each phase beyond its settled current (edge_cath_pc,
  edge_anod_pc). Each start charges the sink's output node, which sits near VSS between phases,
  from the electrode node that its N switch joins.
- the phase ends: after N_CH opens, CH floats while P_REF holds REF, so CH's capacitance charges
  through the tissue (cend_pc, in the first half of the gap). After the anodic phase both P_CH
  and N_REF open, both nodes float and share that charge, so about half of it flows (aend_pc).
- the bodies: each phase's current against its value 50 us in (cbody_pc, abody_pc), and the
  difference of the two phase currents at that instant, from the sink's output resistance at
  the two phases' different compliance.

| range, share of full scale | phase charge, nC | net, pC, before / after | imbalance, %, before / after | start edges cathodic / anodic, pC, after | ends cathodic / anodic, pC, after | deck |
|---|---|---|---|---|---|---|
| 100 uA, 100 % | 10.01 | -0.50 / -0.25 | 0.0050 / 0.0025 | 0.216 / 0.362 | -1.691 / 0.920 | edge_charge |
| 100 uA, 10 % | 1.003 | -0.315 / -0.261 | 0.031 / 0.026 | 0.525 / 0.355 | -0.190 / 0.110 | edge_charge_10pct |
| 100 uA, 1 % | 0.101 | -0.228 / -0.167 | 0.23 / 0.16 | 0.377 / 0.224 | -0.040 / 0.028 | edge_charge_1pct |
| 25 uA, 100 % | 2.502 | -0.400 / -0.354 | 0.016 / 0.014 | 0.557 / 0.417 | -0.436 / 0.244 | edge_charge_lo |
| 25 uA, 10 % | 0.252 | -0.250 / -0.191 | 0.099 / 0.076 | 0.426 / 0.262 | -0.066 / 0.042 | edge_charge_lo_10pct |
| 25 uA, 1 % | 0.0256 | -0.213 / -0.150 | 0.83 / 0.58 | 0.341 / 0.198 | -0.028 / 0.021 | edge_charge_lo_1pct |

Before is the channel as split into row and pixel, with the 80u/1u and 40u/1u cascodes; after is
the channel with the 20u/0.5u cascodes and each pixel's bias decoupling. The cascodes' smaller
drain junctions charge less at each start, so every net charge fell by 0.05 to 0.25 pC. Before
the split the same deck gave -0.14 pC at full scale on the 100 uA range (-0.10 pC on the 25 uA
range), with 0.32 and 0.82 pC at the cathodic and anodic starts (0.67 and 0.77 pC). The split
moved the anodic start's charge alone, to 0.44 pC (0.48 pC), when the row's gate loads and the
shifters' output buffers changed the switch gates' edges; the cathodic start and the ends moved
by less than 0.13 pC. The earlier small net charge was therefore a cancellation of a large
anodic start against the cathodic end, not a balance by design, and it was not restored.

At low codes the ends shrink with the current and the starts do not, so the net charge settles
near -0.15 to -0.17 pC a pulse, the difference of the two starts. On the 25 uA range at 1 % of
full scale that is 0.58 % of a 25.6 pC phase. No locked row asks for the imbalance below full
scale, and the net charge stays under the 0.5 pC that the woken-pulse budget allows a pulse;
a sink whose output node is held up between phases would remove most of the start charge, and
is not built (signoff/pending).

The sequencer is verified in Icarus by a self-checking testbench around the channel model and a
reset test (tb/, the seq bench). docs/seq.md lists what they check and their results.

## Layout of the pixel

The pixel (stim_pixel: the core, its sleep devices, stim_short and the bias decoupling) is one
tile, drawn by layout/stim_pixel.tcl from the kit's generators with the primitives of
layout/prims.tcl (a rectangle, a via, a guarded device with its straps, a tap, a row of matched
fingers, a MIM array with its plate bars). Devices stand in rows; between rows run channels of
Metal3 tracks at 0.5 um pitch, each listed by hand in the script, and every device terminal
reaches its track by a Metal4 riser straight up or down. Where risers come into one channel from
both sides, the nets that only one side uses take that side's end of the channel, and the rows'
devices are placed so that no two risers of different nets meet. From the bottom:

| row | devices | matching |
|---|---|---|
| range legs | six rppd bars, dummy, U1, U3, U4, U2, dummy | both legs share one centroid; dummies shorted to the tap strips |
| low channel | the legs' tops; the VNS, VCN, VSS, RNG, RNGB, NCH and NREF rails; N1, N2, PK, SRC, SNK | |
| range set and sink | M_SET between the force switches, sense switches outside, parking, sink cascodes, the bridge's n side; beside them the sink, two rows of 20u/10u fingers, each with a substrate tap strip above it, so that no part of a finger lies more than 20 um from a tie | sink ABBA / BAAB with a shorted dummy at each row end |
| mid channel | DRAIN, MOUT, GATE, SENSE, WAKEB, CH, REF | |
| mirror | one row of 20u/6u fingers; beside it the mirror cascodes, the bridge's p side and the shorting switch | ABBAABBA; the REF half of the bridge and of the shorting switch mirrors the CH half |
| high channel | GATE, SENSE; the WAKEB, PCHB, PREFB, SHB and WAKE rails; A1, A2; the VDDH, VCP, VBP and VBPS rails; VIN | |
| OTA, p side | input pair (ABBA, end dummies), its mirror, output stage, sleep and bias devices | |
| ota channel | the OTA's nets, a 1 um VSS track | |
| OTA, n side | fold sinks MN1A, MN2A, the cascodes, MN2B, MN1B, then the bias and output sinks | fold sinks ABBA around their cascodes |

Every row line crosses the tile on a Metal3 rail from edge to edge, so tiles abut along a row with
no wiring between them; the strip of four (layout/stim_strip.tcl, spice/stim_strip.spice) checks
their junctions. Two rails side by side couple about 28 fF across the tile (the extraction), so
the switching rails (PCHB, PREFB, SHB, WAKE, WAKEB, NCH, NREF) lie apart from the bias rails and
VIN, with VDDH, VSS or a quiet track between: VNS and VCN sit beside VSS, VCP, VBP, VBPS and VIN
above VDDH, and CH and REF at the top of the middle channel, away from the mirror's and the
sink's gates. In the extraction no bias line or loop node sees more than 3 fF from a line that
switches at a phase edge; WAKEB, which switches only at wake and sleep, sees 11 fF to SENSE and
6 fF to DRAIN and GATE, and RNG 21 fF to the sink's N2. VIN, CH and REF are pins at their
tracks' left ends. The MIM capacitors stand over the devices: the compensation capacitor (four
25 um units) over the OTA, clear of the high channel's rails, its plates barred and tied by vias
onto the n row's FR riser at MN2A and GATE riser at MOL; the decoupling (30 um units on VBP and
VCP, two 26 um units on VCN) over the mirror and the sink, barred and dropped onto their rails
where no riser crosses. The VCN decoupling's top plate is on VSS.

### The legs' returns (R25)

Each leg's top is sensed at its head by a wire of its own, apart from the force wire (the layout
fault tests/faults/sense_tap_force_side.patch moves the sense tap to the force side, and LVS
catches it). U1, U2 and U4 return on the right, where one 1 um Metal4 star collects them and
lands on the VSS rail through a via array; the tile's VSS pin is that landing, the ground that VIN
is referred to, and the sink's return lands on the rail beside it on a riser of its own. Every
head that carries a leg's current is widened outwards in Metal1 and Metal2, with cuts in every
layer up to the star (Magic's extraction puts 9 Ohm on each via cut, 88 mOhm/sq on Metal3 and
Metal4). The mirror's and the sink's source straps are 3 um wide with a column of cuts at every
source, and the mirror's strap is fed from both ends, so that the fingers see one source level.

A resistance-and-capacitance extraction of the tile (a scratch copy of signoff/stim.toml with
parasitics = "rc" for stim_pixel, `signoff sim ... dc mc --corner tt`, outside CI) agrees with
the capacitance-only one, which signs the rows (the clean-clone run of commit baf1503), within
0.05 %:

| figure, tt | capacitance only | with resistance | difference |
|---|---|---|---|
| full scale, 100 uA range, uA | 100.06 | 100.02 | -0.040 % |
| full scale, 25 uA range, uA | 25.013 | 25.006 | -0.028 % |
| range ratio | 4.0003 | 3.9998 | -0.012 % |
| mc range ratio, lowest / highest of 30 | 3.9861 / 4.0132 | 3.9858 / 4.0127 | -0.008 / -0.012 % |
| mc full scale, 100 uA range, lowest / highest, uA | 99.545 / 100.296 | 99.498 / 100.25 | -0.047 / -0.046 % |
| mc full scale, 25 uA range, lowest / highest, uA | 24.824 / 25.138 | 24.817 / 25.13 | -0.028 / -0.032 % |
| mc full scale sigma, 100 / 25 uA range, uA | 0.194 / 0.0798 | 0.194 / 0.0798 | 0 |

The first drawing read 0.41 % low on the 100 uA range's full scale with resistance: single via
cuts and 0.2 um risers on the legs' returns, and the pin at the far end of the VSS rail, behind
the sink's return (docs/failures.md, entry 43).

### Size

The tile measures 162.0 x 144.5 um, 23,406 um2 (stim_pixel.area_um2 from LVS), within the
25,000 um2 budget; the 16,900 um2 stretch is not met (signoff/pending). The range legs (155 um
bars) set the width, the sink's two 22 um rows and the mirror's one most of the height. A tile at
the stretch needs the matched devices at about two thirds of their area, and mc's range ratio at
fast already sits at a margin of 2.6 with today's areas (3.9848, `signoff sim signoff/stim.toml
mc --corner slow,fast`, 30 samples on the tile).

# Design failures met, with cause and fix

Each entry: what failed, where it was seen (run and corner), its cause, and the fix. Figures are
from the schematic unless said otherwise.

## 1. Mirror bias: main pMOS devices in triode at the slow corner
- Seen: DC runs of stim_mirror with an ideal VCP, in a first-cut deck that was not kept (ss,
  3.0 V, 0 C): with VCP = VDDH - 1.45 V and 40 um cascodes, the main devices sat at Vsd = 0.21 V
  at 111 uA (Vov about 0.45 V), in triode.
- Cause: the wide-swing cascode gate was set for typical Vth; at ss the cascode's Vsg grows by
  about 0.1 V and takes the main device's headroom.
- Fix: cascodes widened to 80 um (Vov about 0.2 V) and VCP moved to VDDH - 1.7 V, made by a
  1u/6u pMOS diode at 2.5 uA that tracks the process (1.69 V tt, 1.73 V ss, 1.67 V ff). At low
  currents the input cascode then goes to triode and the input acts as a plain diode; the chain
  bias-mirror-sink copies 111 uA within 0.013 % and 2 uA within 0.64 % at the four corners
  (blocks_mirror_chain, tt, slow, fast and skew; the worst of each is at fast).

## 2. OTA: no output swing with the shared cascode biases
- Seen: stim_ota's first cut with the bias cell's VCP and VCN, in runs of a first-cut deck that
  was not kept: the output reached only about VDDH - 0.9 V and did not go below about 0.65 V,
  short of the 2.10 V that M_SET's gate needs at the slow corner.
- Cause: VCP and VCN are set for the mirror and the sink at up to 111 uA, not for the OTA's
  5 uA branches.
- Fix: the OTA makes its own cascode and sink biases from VBP-fed branches; its VCP and VCN pins
  stay in the port list (the architecture's) and carry no device. Swing then about 2.45 V at
  3.0 V, slow corner; since the output stage of entry 10 the output reaches 2.986 V there
  (blocks_vccs, slow: out_high_v).

## 3. Switches too weak at slow process, low supply, hot
- Seen: block bench switches at ss, 3.0 V, 85 C (a crossing the specification's ranges allow,
  now `make crossings`): N switch Ron 960 Ohm and shorting switch Ron 1009 Ohm against 900 and
  1000.
- Cause: sized at the slow corner (0 C) only; hot mobility loss.
- Fix: N switches 4.5 -> 5 um, shorting pMOS 8 -> 9 um (two fingers); now 858 Ohm and 880 Ohm
  there.

## 4. Pulse bench too slow for CI
- Seen: pulse_hi at tt through `signoff sim`: 23 s for 60 us of a 1.25 ms run (about 8 minutes a
  corner against a budget of 3 CPU-minutes).
- Cause: the clock entered the co-simulation through a kit buffer that switched at every edge:
  about 1,750 time points per 20 us, against 250 with the clock stopped; and a 20 ns maximum step.
- Fix: the clock goes from its 1 kOhm source, with its 5 ns edges, straight into the adc_bridge
  with a 5 fF pin load; the transient's step is 0.2 us (breakpoints still resolve every edge).
  About 890 points per 20 us; a whole pulse bench takes about 2 minutes a corner (117 to 138 s
  with eight runs sharing eight cores, whole run).

## 5. Bench measurements lost across analyses
- Seen: dc at tt, first run: "RHS il[n-1] invalid"; the run was void.
- Cause: ngspice keeps each analysis's vectors in its own plot; a scalar made after the first
  sweep was not visible after the second.
- Fix: each figure is printed right after its own sweep, and the ratio reads the first plot by
  name (dc1.fs); the INL arithmetic moved into benches/inc/inl_measure.inc with its own tests.

## 6. Residual read as a lost unit prefix
- Seen: pulse_hi at tt: the sign-off tool refused residual_mv = 0.036 against a 2 mV limit as
  "not printed in mV".
- Cause: the residual is 50 times below its limit, which the tool takes for a missing prefix.
- Fix: the pulse benches list residual_mv (and the other small figures) in as_printed; the
  figure is in mV, from 1000 * |v(e) - v(ref)|.

## 7. A planted fault's description was wrong
- Seen: the fault range_leg_parallel was caught by range_ratio at 2.0, not the 1.0 its first
  description predicted (whole `signoff run`, all four corners).
- Cause: the patch ties the second unit of the 25 uA leg from the top to VSS, which leaves the
  first unit hanging: one 20 kOhm unit, not two in parallel.
- Fix: the patch's description now says what the slip does (the gain of the 25 uA range doubles).

## 8. Inline comments with '*'
- Seen: device comments written as `... pd=1u   * reason` in the first cut: one run reported a
  netlist error on such a line, others read it silently.
- Cause: in ngspice only `$` and `;` start an inline comment.
- Fix: every inline comment in spice/ and benches/ starts with `;`, the one inline marker.

## 9. Phase edges carrying unequal charge
- Seen: edge_charge at tt (schematic): the charge of the first 5 us of each phase beyond its
  settled current was 0.40 pC cathodic and 1.62 pC anodic, a difference of 1.22 pC against a
  budget of 0.5 pC; 5.36 pC with 5 pF on each of CH and REF (edge_charge_5pf, imbalance
  0.056 %). Before the cathodic phase CH and REF sat at 3.32 V, but before the anodic phase at
  2.11 V and 2.61 V (edge_charge, tt), so P_CH stepped CH by about 1.1 V and the tissue current
  peaked at 197 uA against 116 uA at the cathodic edge.
- Cause: in the all-off gap both electrode nodes float, and their wiring charge spreads across
  the tissue until CH and REF sit either side of the double layer's voltage. The anodic phase
  then starts from levels that the cathodic phase never sees.
- Attempt 1, kept: P_REF held on through the gap (stim_seq). REF stays at VDDH and CH settles to
  VDDH less the double layer's voltage, within the cathodic window. Edge difference 0.48 pC at
  tt, 0.54 at slow, 0.45 at fast, 0.47 at skew (edge_charge at tt, pulse_hi at the others);
  imbalance 0.0001 % (tt), 2.48 pC and 0.0017 % with 5 pF (edge_charge_5pf, tt), 0.03 pC at 10 %
  of full scale (edge_charge_10pct, tt).
  On the extracted core the difference is 0.50, 0.48, 0.42 and 0.51 pC at tt, slow, fast and
  skew, with imbalance at most 0.0014 % (pulse_hi, whole run).
- Attempt 2, dropped: a clamp on SNK (hv nMOS from VDDH with its gate on VCN) so that the sink's
  output does not collapse to 0 V between phases. Edge difference 1.21 pC at tt, unchanged: the
  clamp moves both edges alike.
- Attempt 3, dropped: P_CH held on through the gap in place of P_REF. REF then floats above VDDH
  and the double layer discharges through the tissue in the gap: imbalance 0.56 % at slow.
- What remains: about the electrode node's capacitance times the double layer's voltage at the
  end of the cathodic phase (1.1 pF x 0.5 V), because the anodic phase's switched node starts
  that much closer to its working level: 0.54 pC at slow on the schematic, 0.50 and 0.51 pC at
  tt and skew on the extracted core, against the 0.5 pC budget. It stays open in
  signoff/pending with these figures.

## 10. Current-setting loop not regulating at VIN = 0
- Seen: dc at fast (schematic): 130 nA and 61 nA flowed at VIN = 0 on the 100 uA and 25 uA
  ranges (19 and 8 nA at tt), with M_SET's gate at 0.29 to 0.37 V.
- Cause: the OTA's output came off its folded-cascode stack, whose fold sinks sat just above
  their Vdsat; below about 0.35 V the output cascode went into triode and the gain fell to about
  30 dB, while M_SET still leaked at that gate voltage.
- Fix: a class-A output stage (pMOS common source on the folded cascode's output, one sink unit
  as its load) that reaches VSS, with the input pair's sides swapped because the stage inverts.
  Now 0.70 and 0.18 nA at tt, at most 3.0 nA at fast, gate 0.036 to 0.363 V at the corners and
  crossings (dc: izero_*_na; blocks_vccs: i_zero_*_na and gate_zero_*_v).

## 11. OTA output stage: first tries
- nMOS common-source stage: offset -84 uV at tt and -150 uV at fast (scratch runs of the open
  OTA, not kept), so SENSE sat below VIN and the loop would pin the output at VIN = 0. MID sat at
  one nMOS Vgs against D1 at 2.2 V, which unbalanced the cascodes' Vds. Replaced by a pMOS stage,
  whose MID sits just above D1.
- pMOS stage with the fold nodes at 0.27 V: +110 uV at fast, 10 nA at VIN = 0, from avalanche
  current in the output-side n cascode (6.5 nA at Vds 2.53 V against 2.1 nA at 2.28 V on the
  diode side, read from the device's iavl). Longer cascodes did not help; the fold nodes were
  lifted to 0.5 V (VNC diode 1u/8u at 2.5 uA): +34 uV, 3.0 nA.
- Miller capacitor with an rppd nulling resistor: phase margin 24 to 59 deg with 39 kOhm, 60 to
  116 deg for other values, and singular-matrix warnings at the node between them. The
  capacitor now returns to the fold node FR, with no resistor: 87.8 to 91.1 deg (loop, every
  corner and crossing).
- Supply current: with the output stage added the OTA drew 39.9 uA against its 40 uA budget;
  the three bias branches were halved at the same current density, giving 33.2 uA.
- A half-unit output load raised MID 0.3 V above D1 and the offset to 5.7 nA at fast; dropped.
- A control variable named gmin in vccs_loop set ngspice's gmin option and voided the run; it
  was renamed.

## 12. Layout script painted over its previous run
- Seen: a change to the capacitor bars of layout/stim_core.tcl seemed to have no effect: the
  next GDS still held the old bars beside the new ones, and the same DRC errors came back.
- Cause: Magic's `load stim_core` reads a stim_core.mag left in the build folder by the last
  run, and the script then paints on top of it.
- Fix: the script deletes every .mag file in its folder before `load`, and `make layout`
  removes the old GDS first, so a failed run cannot leave a stale one behind.

## 13. First DRC of the drawn core: pad areas, via ends and the capacitor's bars
- Seen: `signoff run signoff/stim_core.toml --only drc`: M2.d (4), V3.c1 (14), and MIM.e,
  TM1.a, TM1.b, M5.b, M5.f around the compensation capacitor.
- Cause: the gate pads of the 0.5 um single-finger sense switches are below the Metal2 minimum
  area; the resistor head stubs ended flush with their Via3; the bars joining the 2 x 2
  cap_cmim array ran within 0.2 um of the plates and were 1.6 um wide.
- Fix: single-finger gate pads are lengthened outward in Metal2; every stub runs 0.15 um past
  its via; the plates' own tabs are lengthened so that the Metal5 and TopMetal1 bars keep 0.7 um
  and 1.8 um from the plates, and the TopMetal1 bar is 1.8 um wide.

## 14. CH and REF saw unequal wiring in the first floorplan
- Seen: the first extraction of stim_core: CH coupled 23 fF to NREF and REF 11.5 fF to PCHB,
  while REF to NCH and CH to PCHB were below 1 fF.
- Cause: the bridge sat at the far left, so its tracks ran 130 um to the spine in the order the
  devices were met, each output beside the other half's gate; the bridge's ports ran up the
  whole spine to the top edge.
- Fix: the bridge sits next to the spine, each output's track lies between its own switches'
  gate tracks, and the bridge's ports leave at the bottom edge. CH and REF now see 4.2 and
  3.5 fF to their N gates, 4.9 and 5.1 fF to their P gates, and 1.0 fF to each other.

## 15. Circuit faults no longer reached the benches
- Seen: with stim_core simulated from its extraction, the range_leg_parallel patch applied to a
  copy left dc at tt unchanged (ratio 3.9994, `signoff sim` in the faulted copy).
- Cause: both circuit faults patch schematics of blocks inside the drawn core; the benches
  simulate the core's extraction, which the patches did not touch.
- Fix: each circuit fault makes the same slip in the layout script and rebuilds the layout
  (`build = "make layout"`). In faulted copies at tt the range ratio reads 1.9999 and the
  phase margin -62.7 deg (100 uA range, reworked OTA), both caught; each faulted copy still
  matches its own schematic in LVS.

## 16. VDDL-absent detector oscillated at its threshold
- Seen: power_up_h10u at skew, first cut of stim_vddl_det: the run stalled when VDDL rose through
  the rising threshold (39.4 us); X swung between -0.18 V and 2.6 V with a period of about 1 ns
  and FRC sat near mid-rail.
- Cause: the hysteresis pMOS (0.5/30 um) had its gate on FRCB and its drain on X. Its gate
  capacitance, far above the rest of X's, coupled every FRCB edge back into X against the
  feedback.
- Fix: a small switch on the supply side carried FRCB and the long device kept its gate at VSS.

## 17. Detector still chattered with a slow hysteresis path
- Seen: blocks_vddl_det at skew with the switch of failure 9: FRC crossed its threshold at least
  50 times during one ramp (20 ns period), and the printed hysteresis was 0 mV.
- Cause: the positive feedback ran through the 30 um channel of the long pMOS (tens of ns of
  transit), slower than the inverter's Miller coupling from XB back into X.
- Fix: the hysteresis moved to the nMOS side: a second replica pull-down (0.18/0.45 um) on VDDL
  with a short-L switch on FRCB, dropped while forcing. The bench now prints frc_edges, which is
  2 for one switch each way.

## 18. Detector current counted as the shifters' static current
- Seen: blocks_switches at skew: ls_static_idle_pa rose from 26 pA to 23,700 pA per shifter.
- Cause: the detector added to the bench drew its VDDL keeper current from the shifters' own
  VDDL source.
- Fix: the detector has its own VDDH and VDDL sources in the bench; 24 to 35 pA again.

## 19. Comparisons in a control block read as redirections
- Seen: blocks_vddl_det, first run: "0.1*vhh): No such file or directory", figures void.
- Cause: in an ngspice .control block, `<` and `>` redirect input and output.
- Fix: `lt` and `gt` in every comparison of the bench.

## 20. Sequencer testbench read the gap's charge after overwriting it
- Seen: tb/stim_seq_tb.sv, first run with the stand-in charge source
  (tests/cases/seq_charge_source.sv): every pulse read 0 nC in both phases and failed the sign
  check.
- Cause: the charge at the middle of the gap was looked up at the end of the pulse in a ring of
  the last 64 rising edges, which the 500 shorting cycles had written over by then.
- Fix: the charge at the middle of the gap is taken from the ring when pch rises, ten edges
  after the gap began, while those edges are still in it.

## 21. Model read at clock edges between its steps
- Seen: tests/test_model.py, the model's pulse against a step-by-step integration: the double
  layer's voltage 500 us into shorting was 0.23 % off, while the phase charges agreed.
- Cause: the model's steps ran every microsecond from time 0, and the bench's clock rises on the
  half microsecond, so a read at a clock edge without an input change saw the value of half a
  microsecond before. The phase windows hid it, because no current flows at their bounds.
- Fix: the steps restart at every change of a switch input, so with a sequencer they fall on
  its clock edges whatever the clock's phase.

## 22. Frame of the model too slow
- Seen: model/sweep_tb.sv, 512 channels for 1.24 ms, in 15.4 s of Icarus, of which 7 s went to
  the phase-charge probes; a 32-row frame would have taken about 10 minutes.
- Cause: each probe woke at every clock edge of the whole run, and each step of the model
  computed an exponential.
- Fix: the probe waits for the sequencer's edges and reads every clock edge only through the
  gap; a step of the usual length reuses its exponential. The sweep takes 4.6 s, the frame 198
  to 291 s.

## 23. Model tests that passed a wrong model
- Seen: tests/test_model.py with the sign of the sink's conductance flipped in the model, a
  deliberate check of the test: the known-pulse test still passed.
- Cause: pytest.approx adds an absolute tolerance of 1e-12 by default, larger than the effect on
  a 10 nC charge (0.25 pC).
- Fix: every comparison of charges, currents and voltages sets abs=0. The flipped conductance,
  the edge charge's sign on the double layer, the shorting resistance, the conductance's sign in
  the amplitude and the dropped conductance term each fail the test now.

## 24. Watchdog timers charged through a pMOS from a node near VSS
- Seen: the first cut of stim_wdog (one resistor shared by both timers through a pMOS switch
  each, a clock inverter for timer B), in scratch runs of the cell alone at the four corners that
  were not kept: the timers ran out 6.7 to 8.9 us after the last edge, and a timer reached only
  3.9 % of VDDL in a 0.6 us half cycle against 6.5 % by hand.
- Cause: while a timer charges, the shared node sits just above that timer's voltage, near VSS,
  where the pMOS switch is off. The node had to rise by the pMOS's Vgs before current flowed,
  so each timer charged towards VDDL less that Vgs, which moves with the corner.
- Fix: transmission gates in place of the pMOS switches (trips 5.1 to 5.9 us in the same
  scratch runs). That cut was then dropped for its simulation time (entry 25).

## 25. Watchdog doubled the run time of every bench with the sequencer
- Seen: with the first cut (entry 24) in benches/inc/seq_drive.inc, pulse_hi at tt (`--samples
  0`) did not finish within its 10 minutes, against 277 s without the watchdog in a run beside
  it. In a scratch deck of the cell alone on a 1 MHz clock (100 us, not kept), the clock alone
  took 37 time points a cycle and the first cut 117.
- Cause: every node that switches at each clock edge, and each timer cleared at each edge, makes
  ngspice take small steps for some ns after the edge. The first cut had a clock inverter, two
  transmission gates and a shared resistor end that jumped between the two timers. The sequencer
  benches reduce trtol to 1 for the XSPICE devices (ngspice says so in every log), which
  tightens those steps further.
- Fix, partial: both timers switched by CLK directly, each resistor fixed to a supply at one end,
  no inverter and no switch in a charging path: 60 time points a cycle in the same scratch deck
  (104 with trtol 1, against 44 for the clock alone). In the whole channel the first 60 us of
  pulse_hi at tt take 6489 time points and 52 s with the watchdog, 2911 and 16.7 s without, and
  the whole of pulse_hi at tt took 848 s against 344 s without it (both by hand, from the decks
  that `signoff sim` wrote, on a shared machine), with imbalance 0.0007 %, residual 0.028 mV and
  function 1. With `.option xtrtol=7` the same 60 us take 29 s
  with the watchdog and 16.9 s without. Tried and dropped: slower clearing devices (12 % fewer
  time points, no shorter run), minimum-size clearing devices (8 % fewer, no shorter run), and
  an RC filter of the clock for a window detector, not built further because the rppd on the
  clock pin alone took 105 time points a cycle in the scratch deck. The run time of the
  sequencer benches stays open (signoff/pending).

## 26. Watchdog's Schmitt trigger stopped the transient at the fast corner
- Seen: blocks_wdog at fast, first run of the cell as built: "Timestep too small ... trouble
  with node clk" at the moment the stopped-low timer ran out; a scratch deck with 50 ns steps
  failed the same way, and passed with 10 ns steps.
- Cause: the Schmitt trigger's inner nodes SN and SP carried junction capacitance only, so its
  regenerative flip was far faster than anything else in the cell and the solver, coming from
  long steps, could not follow it. The node named is not the one at fault.
- Fix: their wire estimates (Cw_sn, Cw_sp, 1 fF each), as every other node carries. In scratch
  runs at the four corners with maximum steps of 20, 50, 100 and 200 ns, every trip and release
  then came through, within 0.1 us of each other.

## 27. Buffered level shifter outputs stopped the channel's operating point
- Seen: with a two-inverter buffer after both the NOR (OUT) and the NAND (OUTB) of stim_lvlshift,
  sized for a row of pixels, the operating point of the whole channel failed in dc, idle and
  pulse_hi at tt: gmin stepping, source stepping and the transient operating point all failed,
  with every node of the shifters and the pixel left at NaN. The shifter alone, the row alone,
  and the channel with the old shifter all converged.
- Cause: not found. Bisection showed it followed the OUTB buffer: a buffer on OUT alone
  converged, one on OUTB alone did not, and options (gmin, itl1, source steps, KLU, rshunt) did
  not help.
- Fix: OUT keeps a two-stage buffer (2u/4u, then 10u/20u); OUTB comes straight from the NAND,
  its devices widened to 10 um, so both drive about 2 pF of a row's gates and wire.

## 28. The row's gate loads as kit devices, and the operating point of the pulse benches
- Seen: with the 31 other pixels' switch gates as kit devices (one device of 31 times the width
  a line, source and drain at a rail) the pulse bench's operating point failed; without them it
  converged. With kit capacitors in their place it still failed, and so did the same deck with
  nothing but a 1 pF capacitor added on VIN, so the operating point of the powered channel with
  the sequencer's outputs unknown converged or not by chance.
- Cause: an operating point on the edge of convergence; a capacitor changes only the matrix's
  order at DC.
- Fix: the loads are kit capacitors sized from the devices' gate charge
  (benches/blocks/gate_load.sp), and every transient with the sequencer starts with the channel
  unpowered (VDDH, VDDL up in the first microsecond; the sequencer holds reset until 2.2 us), so
  its operating point is that of a dead circuit. The DC benches (dc, mc, loop, model) and idle
  converge with the loads in place. The pulse measure reads the supplies at the run's end.

## 29. A wire estimate inside a drawn block
- Seen: LVS of stim_core refused the schematic after the sleep devices went in: "the schematic
  holds ideal elements, which can't be drawn: xota/Cw_vbpx".
- Cause: the estimate of VBPX's wiring was written into stim_ota, which is drawn.
- Fix: removed; the extraction carries the node's wiring.

## 30. A transient cut short still printed idle figures
- Seen: idle with its supplies ramped from zero stopped at 0.58 us ("timestep too small",
  trouble with node range), yet printed pixel_sleep_ua = 0 and row_ua = 0: an average over a
  window beyond the run's end came out as zero, not as a failed measure.
- Cause: ngspice's avg measure does not fail on a window past the end of the data.
- Fix: idle keeps its operating point (it converges) and quits with an error when its transient
  ends before 100 us; the wake bench does the same before its measures.

## 31. The watchdog's receiver node far from its rail before it flips
- Seen: a scratch cut set timer A from the receiver's inner node CLKB, so that both timers would
  clear toward the rail they rest at. A DC sweep of CLK in 1 mV steps at tt, slow, fast, skew and
  fs found CLKB up to 0.53 V from its rail just before the latch flipped; CLKI stayed within
  0.14 V of its rail.
- Cause: the input inverter fights the keeper at that node, so it sits at their ratio, and a
  pMOS gated from it would have held timer A while CLKI held timer B.
- Fix: both timers take CLKI alone. A sweep of clock levels in 20 mV steps then tripped at every
  level.

## 32. The clock receiver lengthens every bench that carries the watchdog
- Seen: in the first 60 us of pulse_hi, 8.2k solver iterations with CLKOK tied high, 20.3k with
  the watchdog before the receiver and 34.8k with it; pulse_hi at tt with the watchdog took
  1276 s against 259 s without it.
- Cause: each stage that switches inside the 5 ns clock edge is resolved in steps of about
  20 ps, and the receiver adds two such stages at each edge.
- Fix, partial: a keeper-latched inverter in place of a six-device Schmitt trigger (60k to 75k
  iterations) and 0.5 um channels. Tried and dropped: timer A's capacitors to VDDL (3 % fewer
  iterations), weaker clearing devices (1 %), 1 um receiver channels (3 to 6 % more). The pulse
  benches keep CLKOK tied high (signoff/pending, R11).

## 33. The model bench stopped at skew on the range-bank fault
- Seen: with tests/faults/range_leg_parallel.patch in a copy of the project, `signoff sim
  signoff/stim.toml model --corner skew --samples 0` stopped with no figure, as the clean-clone
  CI run had. The tool quoted the log's last line, 'RHS "v(e) - v(ref)" invalid'. The run that
  failed was edge_lo, whose operating point at time 0 failed in gmin stepping, source stepping
  and the transient operating point, with every node at NaN. The same copy passed at tt, slow
  and fast, and the healthy channel at every corner.
- Cause: benches/model/pulse.sp still started from the powered channel's operating point, which
  converges or not by chance (entry 28). The 'invalid' line followed from it, since the deck's
  wrdata read a transient that never ran.
- Fix: the deck's supplies rise from zero in its first 0.5 us, so its operating point is that of
  a dead circuit; the inputs still toggle at 1 us, 19 us before shorting ends. The faulted copy
  then finished at all four corners (model_ratio 1.9994 to 1.9999). On the healthy channel
  err_hi_pct (in %) moved by at most 0.000001 and err_lo_pct by at most 0.000009 (skew, 0.005494
  to 0.005485), and model_ratio not at all, since the DC run is unchanged. The bench now ends a
  failed run with the log's first error, which the tool quotes.

## 34. A row's wake kicks its bias lines by hundreds of millivolts
- Seen: the array bench with 32 pixels on the row's lines (tt, before the fix) moved VBP by
  314 mV, VCP by 225 mV and VCN by 587 mV between WAKE and 30 us into shorting. The eight-pixel
  bench had measured from 1 us before the cathodic edge and so missed the wake.
- Cause: every pixel's mirror and sink cascodes go from the 10 nA park to the programmed current
  at once, each OTA's VBPX node moves from VBPS to VBP, and each sink's output cascode moves
  between triode and saturation at every phase edge. The row's diodes conduct only tens of
  microsiemens, so 32 pixels' gate charge moves the lines until they recover.
- Fix: the cascodes of both mirrors cut from 80u/1u and 40u/1u to 20u/0.5u, a quarter to an
  eighth of their gate charge, and each pixel's own cap_cmim on VBP, VCP and VCN (1.36, 1.36 and
  2.04 pF). The array bench's figures after the fix are in docs/array.md.

## 35. The shorter cascodes let the anodic edge dip on the 25 uA range
- Seen: with the 20u/0.5u cascodes, pulse_lo at slow and skew (extracted core) prints
  function_ok = 0 and anod_us of about 0.001 us. The tissue current at the anodic edge rises to
  22 uA, falls to 10.8 uA within 1.5 ns and then rises to its 27.9 uA level (slow), so the
  bench's 50 % crossing closes the phase at the dip. With the earlier cascodes the same bench gave
  function_ok = 1 and 100.008 us at slow.
- Cause: not analysed beyond the waveform; the dip lies inside the edge transient, where the
  sink's output node charges from REF.
- Fix: none yet. No row reads pulse_lo's function_ok (the function rows are the 100 uA range's),
  the charge of the dip is inside the anodic window, and the imbalance is 0.013 to 0.017 % at
  the four corners; the finding stands on signoff/pending.

## 36. A wake moved the pixel's held VIN
- Seen: wake_hi and wake_lo at tt with VIN held passively from 1 us before WAKE (the decks that
  `signoff sim` wrote, hold moved by hand): VIN 16.0 mV higher at the cathodic edge at code 1
  and 22.7 mV at full scale, 135 mV at its peak 0.24 us after WAKE; the first 20 us of a code-1
  pulse carried 40.5 pC against 8.3 pC awake (wake margin 64.5 on the 100 uA range, 16.2 on the
  25 uA range).
- Cause: asleep, INN is at VSS and the input device on VIN is off; at WAKE it turns on and its
  charge lands on VIN. The wake benches had refilled the hold from an ideal source behind
  10 kOhm, so they read no error.
- Fix: the sequencer's hold output sets the sampling instant at the last settle cycle, after the
  wake's transient; the imaging pixel drives VIN until then. The wake benches hold VIN behind a
  sample switch from that instant to the end of the anodic phase: at most 0.58 mV, wake margin
  at most 0.017, at the four corners.

## 37. The bench's sample switch leaked into the hold at 85 C
- Seen: first run of the held-VIN wake benches at fast, with a 0.3 um nMOS and a 0.6 um pMOS in
  the sample switch: VIN at codes 1 to 16 rose 0.78 mV over the window, the woken and the awake
  pixel alike.
- Cause: the off pMOS, its gate at VDDL over a drain and source near VSS, leaks about 9.5 pA
  into the hold at ff, 85 C. In operating points by hand the leakage follows the width alone:
  half the width gave half of it, and neither the junction areas nor a longer channel moved it.
- Fix: both devices at the minimum width of 0.15 um: 0.18 mV over the window at fast (0.198 mV
  for the switch alone, blocks_pixel_hold).

## 38. wake_lo stopped at skew during power-up
- Seen: with the switch resized (entry 37), wake_lo at skew stopped at 0.77 us, "timestep too
  small", trouble at IBIAS, in two runs of `signoff sim`; the same deck run by hand from another
  start-up file passed, as did every small change of the power-up tried.
- Cause: not found beyond the step sequence of the supplies' 1 us ramp; the run starts with the
  row unpowered (entry 28), on the edge of convergence.
- Fix: the supplies and IBIAS ramp over 2 us. The first 40 s of each of the eight runs were
  checked by hand before the whole set was rerun, and all eight finished.

## 39. The first tile was over its area budget
- Seen: the first drawing of the pixel tile, clean in DRC and LVS, measured 166 x 160 um,
  26,567 um2 (stim_pixel.area_um2), against 25,000 um2.
- Cause: the channels' tracks at 0.6 um pitch, the range bars at 3.0 um, the rows placed at fixed
  heights with slack, and the range set in a row of its own.
- Fix: tracks at 0.5 um, bars at 2.7 um, each row placed from the channel below it, the range
  set beside the sink, the mirror beside its cascodes and the bridge's p side: 162 x 142.9 um,
  23,153 um2; 23,406 um2 after the return paths of entry 43.

## 40. The MIM top plates were left open
- Seen: LVS of the tile found eight cap_cmim where the schematic has four parallel sets, and
  DRC found TopMetal1 notches (TM1.b) at every plate tab.
- Cause: the generator's TopMetal1 tab starts 0.8 um beyond the plate's TopMetal1, so a bar on
  the tabs alone does not reach the plates.
- Fix: each tab is drawn 2 um into the plate before it runs out to the bar.

## 41. Risers from two rows met in a channel
- Seen: LVS merged the OTA's D1, FL and FR into one net; DRC reported only one Metal4 spacing
  error nearby, because overlapping wires are no spacing error.
- Cause: risers coming up from the OTA's p row and down from its n row to the same channel lay
  at the same x and overlapped over the height between their tracks.
- Fix: the nets that only one row uses take that row's end of the channel, and the n row's
  spacing was chosen so that no riser of a shared net meets another (a listing of every riser
  against every other, run by hand while drawing).

## 42. The range bars at 2.7 um pitch were the closest EXTBlock allows
- Seen: DRC of the tile with the bars at 2.6 um: EXTB.b, EXTBlock space 0.24 um against 0.31 um.
- Cause: the EXTBlock added over each bar grows it by 0.18 um a side.
- Fix: 2.7 um pitch.

## 43. The legs' returns read 0.41 % low with wire resistance
- Seen: dc on a resistance-and-capacitance extraction of the first tile at tt: full scale 99.625
  against 100.04 uA, 24.970 against 25.014 uA, range ratio 3.9897 against 3.9993.
- Cause: every return head had two via cuts at each layer (9 Ohm a cut in the extraction), the
  star was a 0.2 um riser, and the tile's VSS pin lay at the rail's far end, so the sink's
  current crossed the rail between the legs' star and the pin. Zeroing VSS's wire resistance by
  hand in the extracted netlist recovered 0.39 % of the 0.41 %.
- Fix, in three steps, each rerun by dc on the resistance extraction (full scale 100 uA range,
  difference to capacitance only): a 1 um star with a via array at its landing and the VSS pin
  there (-0.16 %); each return head widened outwards with cut arrays in every layer (-0.058 %);
  uncut heads used to their full height, a 1 um VSS track under the OTA, whose fold sinks moved
  the offset by 0.06 mV, and the mirror's source strap fed from both ends (-0.047 %); -0.040 %
  with the bias change of entry 44 (docs/design.md, the legs' returns).

## 44. The range ratio's mismatch samples at fast kept a margin of only 2.3
- Seen: mc's 30 samples on the tile's extraction at fast: range ratio 3.9825 to 4.005, against
  3.9873 to 4.0108 at tt; 3.9825 leaves 2.3 times its distance to the 3.96 limit.
- Cause: at fast the sink's input cascode leaves saturation at 25 uA with VCN from a 0.5u/7u
  diode: the chain's copy error at 25 uA is 0.157 % against 0.031 % at 100 uA
  (blocks_mirror_chain), which moves the ratio down by about 0.13 % at that corner alone.
- Fix: VCN's diode at 0.5u/5u (1.53 V to 1.37 V at tt): mc's worst sample at fast 3.9851, a margin
  of 2.7 (3.9848, 2.6, on the final tile, whose extraction orders the devices, and so the samples'
  draws, differently); the sink's output resistance at SNK = 1.1 V falls to 10.7 MOhm at slow, above the
  10 MOhm that the imbalance budget asks.

## 45. Neighbouring rails kicked the bias lines and the held VIN
- Seen: wake_lo and wake_hi at fast on the tile: VIN moved 1.69 mV (limit 1 mV), the woken and
  the awake pixel alike, at the shorting switch's turn-off 1 us after the sampling instant
  (VIN written out by hand from the deck that signoff sim wrote). The extraction gave 28 fF
  between each pair of neighbouring rails: PCHB to VCP, NCH to VCN, WAKE to VBP, SHB to VBPS,
  RNGB to VNS.
- Cause: the rails run side by side across the whole tile, and the rail order had put switching
  lines next to bias lines; SHB's edge kicked VBPS and the OTA's tail, and through the input
  pair the hold.
- Fix: the switching rails apart from the bias rails and VIN, with VDDH, VSS or a quiet track
  between, and the compensation capacitor's bottom plate moved off the high channel: VIN moves
  0.30 and 0.51 mV at fast (wake_hi, wake_lo), and no bias line sees more than 3 fF from a line
  that switches at a phase edge.

## 46. Power-up stops at IBIAS came back with the tile
- Seen: in the first clean-clone run on the tile, wake_hi at tt and skew stopped at about
  1.2 us, and the model bench on the range-bank fault at skew at 0.39 us, each "timestep too
  small" at IBIAS. In the second, with rshunt added, wake_hi stopped at skew at 1.55 us and the
  faulted model bench at fast; with cshunt as well, wake_hi and wake_lo stopped at fast at
  0.79 us and the faulted model bench at skew.
- Cause: the unpowered start on the edge of convergence (entries 28, 33 and 38), tipped by the
  extraction's changed netlist. Each change tried (an IBIAS wire estimate of 0.2 pF, steps of at
  most 20 ns in the model's pulse deck, a larger gmin, IBIAS ramped with the supplies) cured one
  stop and left or made another.
- Fix: rshunt=1e15 and cshunt=1e-16 among stim.toml's simulator options (1 fA per volt and 0.1 fF
  at every node, far under what the rows resolve), IBIAS ramped with the supplies, and a
  breakpoint every 20 ns through the supplies' ramp in the wake benches and the model's pulse
  deck, which holds the steps short there and nowhere else. With these, wake_hi, wake_lo and the
  model bench ran at the four corners, and the model bench on the range-bank fault at the four
  corners (`signoff sim`), before the clean-clone run of docs/ci-times.md.

## 47. The sink's upper row was out of a tie's reach
- Seen: a check of LU.b read for each part of N+ active outside NWell (a tie within 20 um) found
  one miss in stim_pixel at (105.65, 73.05) and four in stim_strip, one a tile. The kit's deck as
  signoff runs it had passed both, because it drops only a whole shape that does not touch the
  tie grown by 20 um.
- Cause: fingers drew the sink's tap strip after row 0 alone. Row 1's 20 um fingers end 20.9 um
  above that strip (ysink + 32.4 against ysink + 11.5 in layout/stim_pixel.tcl), with no tie above.
- Fix: a tap strip after each row ({0 1}), 1.2 um above row 1 as the first is above row 0, its
  VSS pad in the first strip's column. Size, area and pins are unchanged; the extraction's wiring
  went from 2,611 to 2,616 fF.

## 48. Model bench stopped where the VDDL-absent detector released in mid-ramp
- Seen: with the tap strip of entry 47, `signoff run signoff/stim.toml` stopped the model bench
  at skew in edge_lo at 0.39 us, "timestep too small" at IBIAS. With a 0.2 pF IBIAS wire
  estimate tried instead, the range-bank fault's pulse_hi stopped at skew at 0.389 us.
- Cause: with VDDH and VDDL rising together, VDDL crosses the detector's threshold at skew near
  0.39 us and the detector releases while both supplies still ramp. IBIAS is only the first
  unconverged node ngspice names. A kit pMOS mirror feeding IBIAS moved the stop to its
  reference node, and itl4, gmin, pivrel and the sparse solver left it where it was.
- Fix: benches/model/pulse.sp raises VDDL in 0 to 0.5 us, then VDDH and IBIAS by 0.9 us, so the
  detector never forces. The pulse it measures starts at 21 us as before. The whole run and the
  clean-clone run of the same netlist then passed at every corner, faults included.


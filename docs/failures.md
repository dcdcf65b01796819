# Design failures met, with cause and fix

Each entry: what failed, where it was seen (run and corner), its cause, and the fix. Figures are
from the schematic unless said otherwise.

## 1. Mirror bias: main pMOS devices in triode at the slow corner
- Seen: DC runs of stim_mirror with an ideal VCP (hand decks of the first cut, ss, 3.0 V, 0 C):
  with VCP = VDDH - 1.45 V and 40 um cascodes, the main devices sat at Vsd = 0.21 V at 111 uA
  (Vov about 0.45 V), in triode.
- Cause: the wide-swing cascode gate was set for typical Vth; at ss the cascode's Vsg grows by
  about 0.1 V and takes the main device's headroom.
- Fix: cascodes widened to 80 um (Vov about 0.2 V) and VCP moved to VDDH - 1.7 V, made by a
  1u/6u pMOS diode at 2.5 uA that tracks the process (1.69 V tt, 1.73 V ss, 1.67 V ff). At low
  currents the input cascode then goes to triode and the input acts as a plain diode; the chain
  bias-mirror-sink copies 111 uA within 0.011 % and 5 uA within 0.49 % (hand DC runs, all four
  corners).

## 2. OTA: no output swing with the shared cascode biases
- Seen: stim_ota's first cut with the bias cell's VCP and VCN (hand runs by the OTA's designer):
  the output reached only about VDDH - 0.9 V and did not go below about 0.65 V, short of the
  2.10 V that M_SET's gate needs at the slow corner.
- Cause: VCP and VCN are set for the mirror and the sink at up to 111 uA, not for the OTA's
  5 uA branches.
- Fix: the OTA makes its own cascode and sink biases from VBP-fed branches; its VCP and VCN pins
  stay in the port list (the architecture's) and carry no device. Swing now about 2.45 V at
  3.0 V, slow corner.

## 3. Switches too weak at slow process, low supply, hot
- Seen: block bench switches (hand runs), ss, 3.0 V, 85 C, a crossing the specification's
  ranges allow: N switch Ron 960 Ohm and shorting switch Ron 1009 Ohm against 900 and 1000.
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
- Seen: the first-cut brief wrote device comments as `... pd=1u   * reason`; one designer's run
  reported a netlist error on such a line, another's runs read it silently.
- Cause: in ngspice only `$` and `;` start an inline comment.
- Fix: every inline comment in spice/ and benches/ starts with `;` or `$`.

## 9. VDDL-absent detector oscillated at its threshold
- Seen: power_up_h10u at skew, first cut of stim_vddl_det: the run stalled when VDDL rose through
  the rising threshold (39.4 us); X swung between -0.18 V and 2.6 V with a period of about 1 ns
  and FRC sat near mid-rail.
- Cause: the hysteresis pMOS (0.5/30 um) had its gate on FRCB and its drain on X. Its gate
  capacitance, far above the rest of X's, coupled every FRCB edge back into X against the
  feedback.
- Fix: a small switch on the supply side carried FRCB and the long device kept its gate at VSS.

## 10. Detector still chattered with a slow hysteresis path
- Seen: blocks_vddl_det at skew with the switch of failure 9: FRC crossed its threshold at least
  50 times during one ramp (20 ns period), and the printed hysteresis was 0 mV.
- Cause: the positive feedback ran through the 30 um channel of the long pMOS (tens of ns of
  transit), slower than the inverter's Miller coupling from XB back into X.
- Fix: the hysteresis moved to the nMOS side: a second replica pull-down (0.18/0.45 um) on VDDL
  with a short-L switch on FRCB, dropped while forcing. The bench now prints frc_edges, which is
  2 for one switch each way.

## 11. Detector current counted as the shifters' static current
- Seen: blocks_switches at skew: ls_static_idle_pa rose from 26 pA to 23,700 pA per shifter.
- Cause: the detector added to the bench drew its VDDL keeper current from the shifters' own
  VDDL source.
- Fix: the detector has its own VDDH and VDDL sources in the bench; 24 to 35 pA again.

## 12. Comparisons in a control block read as redirections
- Seen: blocks_vddl_det, first run: "0.1*vhh): No such file or directory", figures void.
- Cause: in an ngspice .control block, `<` and `>` redirect input and output.
- Fix: `lt` and `gt` in every comparison of the bench.

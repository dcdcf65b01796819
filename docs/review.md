# The design review's findings, and what shows each handled

Each finding of the design review (R1 to R12 before any circuit, R13 to R22 after the first
channel, R23 to R31 on the signed-off channel and the pixel-and-row plan, R32 and R33 on the pixel and its row) is restated here in the project's words, with the run that shows it handled, or 'open'
with the reason. "Whole run" is `signoff run signoff/stim.toml` (all four corners, the pixel or,
before the tile, the core extracted); a bench name with a corner is `signoff sim signoff/stim.toml BENCH --corner C`, also
on the extracted pixel unless the bench includes the block schematics itself (the blocks_*
benches). The crossings are in docs/crossings.md.

| # | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | The mirrors carry 100 uA on one range and 25 uA on the other, so their Vth mismatch moves the range ratio instead of cancelling. | rppd units of 309 um2; mirror main devices of 960 um2 (pMOS) and 1600 um2 (nMOS), Vth terms 0.08 % and 0.11 % at 111 uA by hand calculation (docs/design.md). | mc, tt, 30 samples (whole run of commit baf1503, the tile extracted): range ratio 3.9861 to 4.0132 in every sample; full-scale sigma/mean 0.19 % (100 uA) and 0.32 % (25 uA). blocks_rppd_unit, tt, 30 samples (whole run, row rppd_unit_sigma): unit sigma/mean 0.087 %, budget 0.1 %. | handled |
| R2 | A balanced pulse leaves almost nothing on the double layer, so the residual row cannot see a dead shorting switch. | function_ok also needs CH and REF within 10 mV of VDDH 2 us after shorting begins; shorting Ron at most 1 kOhm. | pulse_hi, every corner (whole run): function 1, CH and REF within 0.019 mV of VDDH. blocks_switches: shorting Ron at most 880 Ohm at ss, 3.0 V, 85 C (crossings). A stuck-open shorting switch is not planted as a fault: only pulse_hi could catch it, at four corners. | handled, fault not planted |
| R3 | Once the core is drawn, a loop bench needs a place to break the loop. | The loop is measured closed inside stim_pixel, which joins INN to SENSE. The AC signal enters on VIN through the pixel's source resistance, and with unity feedback the loop gain is v(sense)/(v(vin) - v(sense)). | loop, every corner (whole run of commit baf1503, the tile extracted): phase margin at least 88.8 deg (100 uA) and 87.4 deg (25 uA). signoff/stim_pixel.toml runs the same bench on the drawn pixel alone (stability_hi at least 88.8 deg). | handled |
| R4 | Shorted to VSS, the cathodic phase would start from 0 V and carry a wiring charge the anodic phase does not. | Shorting ties CH and REF to VDDH; the phase windows run from shorting's end to shorting's start. | pulse_hi and pulse_lo, every corner (whole run): imbalance at most 0.0041 % (100 uA) and 0.0171 % (25 uA). | handled |
| R5 | A range change just before the cathodic phase would leave the loop's settling tail in that phase alone. | The sequencer latches RANGE_SEL at START and waits 20 cycles with shorting on. | range_change, tt: a 100 uA pulse, then RANGE_SEL falls 2 us before the next START: imbalance 0.0014 % then 0.0043 %, both functions 1. | handled at tt |
| R6 | With VDDH up before VDDL the level shifters settle by mismatch and could turn the bridge on. | The VDDL-absent detector (see R15, R18, R21). | power_up_h10u, power_up_l10u, power_up_h1m, power_up_l1m, skew: see R15. | handled |
| R7 | VDDL and VDDH move independently; the level shifters' worst case is low VDDL with high VDDH, slow nMOS, fast pMOS, cold. | The locked skew corner; shifters sized for it. | Every row at skew (whole run), all met; blocks_switches, skew: worst flip 4.70 ns (limit 50 ns). | handled |
| R8 | Reset mid-phase leaves charge on the double layer and allowed an immediate restart; a stopped clock holds a phase. | Reset turns the bridge off and shorting on and holds busy for 500 cycles; the clock watchdog stim_wdog asserts that reset when the clock stops at either level. | reset_mid_pulse, tt: bridge off and shorting on 0.6 ns after reset's edge, double layer -247.5 mV then -25.6 mV 500 us later, busy held 501.5 us after release, a START 100 us after reset ignored (restart_ignored = 1). clock_stop_cath and clock_stop_anod, tt and skew: the clock stopped high mid-cathodic or low mid-anodic reaches the safe state 5.5 to 5.9 us after its last edge; see R20. blocks_wdog, four corners: trips 5.3 to 5.9 us after the last edge at either level, never while a 40 to 60 % duty clock runs. | handled (reset at tt; clock loss at tt and skew) |
| R9 | Without dead time a late P switch could overlap shorting. | One all-off cycle before the cathodic and after the anodic phase; shorting to VDDH, so every path to VSS runs through the sink. | pulse benches, every corner (whole run): shorting begins 0.99 us after the anodic current ends; peak VDDH current 4.4 to 8.5 mA (100 uA range) and 4.3 to 8.4 mA (25 uA), against 1.6 to 1.9 and 0.87 to 1.7 mA before the bias repair; they are edge currents that the sink limits to its own current in DC, and neither their width nor the edge that carries them is measured. | handled; peak width and its rise since the bias repair not examined |
| R10 | The amplitudes match only if VIN holds still through the pulse. | An interface requirement on the pixel. | vin_drift, tt: 45 V/s of drift gives 0.49 % imbalance (function 1). Stated in README.md. | handled at tt |
| R11 | CI time had no budget. | A time per bench in docs/ci-times.md; minutes set from it; faults aimed at dc and loop. | docs/ci-times.md. | handled; the watchdog is kept out of the pulse benches for their time (signoff/pending) |
| R12 | A first-crossing rise would measure the wiring spike. | rise_us is the settling time into +-10 % of the value 50 us into the phase; the sink's own rise is printed beside it. | pulse benches, every corner (whole run): rise 0.036 to 0.042 us (100 uA) and 0.062 to 0.077 us (25 uA); sink_rise_us 0.044 to 0.079 us. | handled |
| R13 | The mirrors' cascode gates are set for 111 uA, so at small currents the input cascodes leave saturation and the copy gain moves with amplitude. | Printed; VCN's diode lowered for the ratio at fast (docs/failures.md, entry 44), which lowered the low-code figures too; no further bias change made (see R22). | dc, every corner (whole run of commit baf1503): copy error at 2, 10 and 100 % of full scale, 100 uA range: 0.50, 0.18, 0.063 % (tt), 0.11, 0.062, 0.050 % (slow), 1.57, 0.79, 0.073 % (fast), 0.85, 0.43, 0.076 % (skew); 25 uA range: 0.69, 0.38, 0.055 % (tt), 0.22, 0.088, 0.041 % (slow), 1.85, 1.28, 0.11 % (fast), 1.12, 0.63, 0.068 % (skew). INL at most 0.15 % FS. | printed; the aim (0.2 % from 5 % of full scale) is open (signoff/pending) |
| R14 | At the hot corners the OTA's output could not go low enough, so the loop stopped regulating at VIN = 0 and M_SET leaked up to 130 nA. | A class-A output stage on the OTA that reaches VSS (docs/failures.md, entry 10). | dc, every corner (whole run): current at VIN = 0 of 0.70, 0.48, 2.96, 2.28 nA (100 uA range) and 0.18, 0.12, 0.88, 0.57 nA (25 uA) at tt, slow, fast, skew; at most 3.6 nA at the crossings. | handled |
| R15 | With VDDH up and VDDL at 0 V, the shifters' latches float near 2.2 V, their output stages draw 170 to 200 uA, and only chance keeps the bridge off. | The VDDL-absent detector, stim_vddl_det, forces every shifter's output gates to the safe state, and its VGOOD holds the sequencer in reset. | power_up_h10u, power_up_l10u, power_up_h1m, power_up_l1m (both supply orders, 10 us and 1 ms ramps), skew: N gates at most 58 mV, P gate drive at most 0.42 V; shorting on at the end and busy held 501.0 to 515.3 us after the sequencer's release. With VDDL up first, VGOOD waits for VDDH to reach 1.28 V. blocks_vddl_det: forced shifters draw 1.6 pA each with VDDL at 0 V at skew. | handled |
| R16 | After the all-off gap CH floats near 2.1 V, so P_CH steps it about 1.1 V and the anodic edge carries 1.0 to 1.4 pC more charge than the cathodic one, more with more capacitance on CH and REF. | P_REF held on through the gap (docs/failures.md, entry 9, with three attempts). | pulse_hi, every corner (whole run): edge difference 0.50, 0.48, 0.42, 0.51 pC at tt, slow, fast, skew (was 1.06 to 1.42); after the pixel and row split and the bias repair -0.146, -0.128, -0.092 and 0.075 pC (100 uA) and 0.141, 0.157, 0.160 and 0.248 pC (25 uA) (edge_diff_pc, clean-clone whole run of commit 49a09ef). edge_charge_5pf, tt: 2.46 pC and imbalance 0.0026 % with 5 pF on each of CH and REF (5.36 pC and 0.056 % before, schematic). edge_charge_10pct, tt: edge difference 0.014 pC and imbalance 0.0057 % at 10 % of full scale. | handled: within 0.5 pC at every corner since the bias repair |
| R17 | The N switch dropped 0.124 V at ss, 3.0 V, 85 C with rppd wcs, against 0.10 V, and its comment claimed a resistance measured at a lower SNK. | N switches widened from 5 um to 9 um (two fingers); the comment now names SNK at 1.5 V. | blocks_switches at the crossings: N switch at most 797 Ohm with SNK at 1.5 V at ss, 3.0 V, 85 C (limit 900). | handled |
| R18 | A pull-down on a latch node cannot override a driven input, so forcing the latch leaves an N switch on while VDDL is present. | FRC gates each shifter's output stage, never its latch. | power_up_sag, skew: with every input driven, VDDL falling to 0.7 V mid-cathodic reaches the safe state 11.1 ns after VDDL crosses the 0.833 V threshold (FRC 9.9 ns); the double layer -246.9 mV at the sag, -24.4 mV 500 us later. | handled |
| R19 | A clock-loss watchdog inside stim_channel would sit timed out in every DC analysis and force the bridge off. | The watchdog stim_wdog is a leaf beside the sequencer in the VDDL domain, acting through its reset; stim_channel holds none. | dc and mc include stim_channel only, so they read as before. The clock_stop, power_up and blocks_seq benches put the watchdog on the sequencer's clock pin, and the idle row counts its current. The pulse, review and edge benches leave it out and tie CLKOK high through a kit cell, because it makes them 2.5 times longer (docs/failures.md, entry 25); the blocks_wdog rows hold it untripped by a running clock at every corner. | handled; the pulse benches run without the watchdog (signoff/pending) |
| R20 | A watchdog or supply monitor that releases when the cause goes lets the sequencer finish a pulse it began before. | VDDL-good and clock-good enter the sequencer's asynchronous reset, so it resumes in shorting with busy held. | power_up_sag, skew: after the sag the bridge stays off and shorting on through VDDL's return. clock_stop_cath and clock_stop_anod, tt and skew: after the clock's return 1 ms later the bridge inputs stay low, busy stays high and a START 20 us after the return is ignored; the tissue carries 0.033 to 0.046 nC, the double layer's own discharge through shorting (at most 0.044 to 0.061 nC), where the rest of a phase would carry about 5 nC (docs/design.md, clock-loss watchdog). | handled |
| R21 | A fixed 0.7 V threshold lies below the shifters' working range, so a sag to 0.72 V freezes P_REF and N_CH on. | The detector's threshold comes from a replica of the shifter's latch, with hysteresis. | blocks_vddl_det, skew: falling threshold 0.833 V, rising 0.892 V; an unforced shifter still flips in 9.0 ns at the falling threshold. Falling thresholds 0.63 to 0.84 V over the four corners. | handled |
| R22 | A cascode bias switched with RANGE, or one that follows the current on the input sides only, brings its own errors and a self-biased loop. | No bias change made. | - | not taken up |
| R23 | The watchdog's clearing devices took their gates from the CLK pin, so a clock stopped between the rails held both timers cleared. | One Schmitt receiver in stim_wdog (an inverter latched by a keeper) clears and sets both timers and clocks the sequencer through CLKI. | blocks_wdog, every corner (schematic): clock stopped at VDDL/2 through 1 kOhm trips in 4.83 to 5.29 us (row wdog_trip_mid, limit 10 us); high and low stops 5.33 to 5.91 us; three CLKOK falls, none while running. clock_stop_mid, tt, once outside CI: safe state 4.99 us after the last edge, -28.4 mV 500 us after shorting begins, no phase after the clock returns. | handled |
| R24 | Awake between pulses, the channel drew 56 uA at VIN = 0 and 256 uA at VIN = 1.0 V. | The pixel sleeps on the sequencer's wake (docs/design.md, the pixel and its row). | idle, every corner: pixel asleep 0.070 to 0.085 uA (row pixel_sleep, limit 0.5, stretch 0.1); row 18.95 uA at tt (row row_current, limit 20); channel 20.1 uA at tt. Before, at tt: 56.40 / 56.47 uA at VIN = 0 and 256.63 / 106.63 uA at VIN = 1.0 V (100 / 25 uA range; idle with VIN and RANGE altered, on the landed channel). | handled |
| R25 | The range legs are Kelvin-sensed at their tops only and return through one narrow VSS column. | The drawn pixel (layout/stim_pixel.tcl): U1, U2 and U4 return on one side to one 1 um Metal4 star that lands on the VSS rail through a via array, where the tile's VSS pin is; the sink returns beside it on its own riser; every head that carries a leg's current is widened with cut arrays in every layer; the sense taps keep their own wires (docs/design.md, the legs' returns). | dc and mc at tt on a resistance-and-capacitance extraction of the tile against the capacitance-only one of the clean-clone run of commit baf1503 (scratch configuration, outside CI): full scale 100.02 / 100.06 uA and 25.006 / 25.013 uA, range ratio 3.9998 / 4.0003, mc range ratio 3.9858 to 4.0127 / 3.9861 to 4.0132, full-scale sigma 0.194 / 0.194 and 0.0798 / 0.0798 uA: all within 0.05 % (docs/design.md, the legs' returns). | handled |
| R26 | The model's low-code charge is unverified, and no model figure moves under the range-bank fault. | The model bench prints model_ratio, a row of 4.00 within 1 % at every corner, and the range-bank fault's failing row is model_ratio. | model: model_ratio 3.9941 to 3.9998 at the four corners; with tests/faults/range_leg_parallel.patch 1.9994 to 1.9999 (docs/model.md). | handled in part: transistor pulses at low codes in the model bench open (signoff/pending) |
| R27 | The reset timing was measured at the sequencer's logic pins. | reset_mid_pulse measures at the switch gates' half swing. | reset_mid_pulse, tt: N_CH's gate falls 6.7 ns, P_REF's gate rises 2.4 ns and SHB falls 6.9 ns after RST_N falls; busy held 501 us. | handled |
| R28 | Waking at the lowest codes, the mirror's and sink's gates start from the rails and the cathodic phase loses charge. | Both gates parked near their thresholds by 10 nA while asleep; 20 settling cycles kept. | wake_hi, wake_lo: woken pulses at codes 1, 2, 4, 16 and 255 against pixels awake throughout; worst margin 0.017 of the budget (25 uA range, code 1, slow), 0.0092 at fast, 0.014 at tt, 0.0066 at skew, on VINs held from the sampling instant (R32). | handled; the model's wake term open (signoff/pending) |
| R29 | A sleeping OTA with its tail cut draws its pair's gate charge from VIN at each wake. | The tail and fold keep about 10 nA a unit asleep. | wake_hi, wake_lo: 0.034 to 0.061 pC drawn through the VIN pin (limit 0.1 pC). VIN there came from a source behind 10 kOhm that refilled the hold, so its figure of VIN at the cathodic edge said nothing (R32). | handled in part; the held VIN is R32 |
| R30 | A 16,900 um2 tile at today's device areas would cost the range ratio's margin. | The pixel drawn as one tile at today's matched areas, with the compensation and decoupling capacitors over its devices: 162.0 x 144.5 um, 23,406 um2 (stim_pixel.area_um2, LVS); a strip of four abutted tiles, clean in DRC and LVS; LEF checked (signoff/stim_pixel.toml). VCN's diode resized so that the ratio holds its margin at fast (docs/failures.md, entry 44). | mc, 30 samples on the tile's extraction: range ratio 3.9861 to 4.0132 at tt (whole run of commit baf1503); outside CI (`signoff sim signoff/stim.toml mc --corner slow,fast` and `--corner skew`), 3.9864 to 4.0130 (slow), 3.9848 to 4.0107 (fast), 3.9855 to 4.0138 (skew): a margin of at least 2.6 to the 1 % limit, at fast. Full-scale sigma/mean 0.19 to 0.20 % (100 uA) and 0.31 to 0.33 % (25 uA) at the four corners. | handled within 25,000 um2; the 16,900 um2 stretch is open (signoff/pending) |
| R31 | A compliance flag armed through a whole phase trips at every phase end. | - | - | open: the modes and the compliance flag are order of work 6 (signoff/pending) |
| R32 | Asleep, the OTA's input device on VIN is off, and a wake pushes its charge into VIN; on a passive 2 pF hold that moves VIN by about 17 mV, and the wake benches refilled the hold from an ideal source. | The sequencer's hold output: the imaging pixel drives VIN until hold rises at the last settle cycle, 19 us after WAKE and 2 us before the cathodic edge, and holds it passively from there. The wake benches hold each pixel's VIN on 2 pF behind a kit transmission gate opened at that instant, through to the end of the anodic phase. | wake_hi, wake_lo, four corners: VIN's largest move from 100 ns after the sampling instant to the end of the anodic phase at most 0.58 mV at slow, full scale, and 0.017 to 0.18 mV at the other corners (limit 1 mV), the woken and the awake pixels alike; charge drawn from WAKE to the sampling instant 0.034 to 0.059 pC (limit 0.1 pC); wake margin at most 0.017. Before, the decks that `signoff sim` wrote at tt with the hold moved to 1 us before WAKE (by hand): VIN at the cathodic edge 16.0, 16.5 and 22.7 mV above its level at WAKE at codes 1, 16 and 255 (a peak of 135 mV 0.24 us after WAKE), the first 20 us of a code-1 pulse 40.5 against 8.3 pC on the 100 uA range, wake margin 64.5 (100 uA) and 16.2 (25 uA), vin_err_mv 135 and 158. | handled |
| R33 | The row's bias lines never carried 32 pixels, and the eight-pixel bench measured from the cathodic edge, missing the wake: with 32 pixels every pixel's cascodes, OTA bias node and sink output move VBP, VCP and VCN at once. | Mirror and sink cascodes cut to 20u/0.5u, and each pixel decouples VBP, VCP and VCN (1.36, 1.36 and 2.04 pF of cap_cmim); docs/design.md, bias lines of a row. | array, tt (32 pixels on every row line, 24 of them reduced; window from WAKE to 30 us into shorting): VBP 26.6 mV, VCP 12.6 mV, VCN 21.3 mV against 50 mV (313.7, 225.3 and 587.4 mV before); full-scale pixels 0.0025 % and -0.25 pC, as pulse_hi alone; docs/array.md. array, slow (`--corner slow --samples 0 -j 1`): VBP 22.3 mV, VCP 9.4 mV, VCN 17.6 mV; full-scale pixels 0.0013 % and +0.15 pC. | handled at tt and slow |

The imbalance figures have a resolution of about 1e-5 %, because ngspice keeps a measure's
result to about seven significant digits; pulse_hi at skew reads 0 for that reason.

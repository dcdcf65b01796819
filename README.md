# Alpen-Stim: charge-balanced biphasic current stimulator channel (IHP SG13G2)

Hard IP for a subretinal imaging chip: one channel that turns a pixel voltage VIN (0 to 1.0 V)
into a charge-balanced biphasic current pulse into a Pt-black electrode, on 0 to 25 uA or 0 to
100 uA full scale, from a 3.3 V sg13_hv supply (3.0 to 3.6 V) and a 1.2 V logic supply, 0 to
85 C. One current sink under an H-bridge carries both phases, so the cathodic and anodic
amplitudes match by construction; an electrode shorting switch to VDDH follows each pulse.

Status: the channel is split into what a row of pixels shares (stim_row: bias, seven level
shifters, the VDDL-absent detector) and one electrode's circuit (stim_pixel: the drawn core and
the shorting switch); stim_channel is one row and one pixel. The pixel sleeps between pulses on
the sequencer's new wake output: asleep it draws 0.070 to 0.085 uA from VDDH at any VIN, and the
channel between pulses 20.1 uA at tt where it drew 56.4 uA (VIN = 0) and 256.6 uA (VIN = 1.0 V,
100 uA range) awake. The sequencer's hold output marks the sampling instant of VIN, 2 us before
the cathodic edge, after the wake's transient: pulses woken from a long sleep at codes 1 to 255,
on VINs held passively from there, lose at most 0.017 of their budget, and the held VIN moves by
at most 0.58 mV (wake benches). The watchdog now sees the clock through one Schmitt receiver, which
also clocks the sequencer. All 32 pixels of a row wake and switch together, so each pixel
holds its own bias lines (1.36, 1.36 and 2.04 pF on VBP, VCP and VCN) and the mirrors' cascodes
are small: with 32 pixels on the row's lines the bias lines move at most 30.8 mV at tt on the
drawn tile (26.6 mV at tt and 22.3 mV at slow on the earlier drawn core), where they moved up to
587 mV before the repair (array bench). The whole pixel, with its decoupling capacitors, is one
drawn tile of 23,406 um2 that abuts along a row; it passes DRC, LVS and the LEF check, and every
bench that uses it simulates its extraction. docs/design.md holds the arithmetic,
docs/datasheet.md the datasheet, docs/array.md a row of 32 pixels pulsing together. What is not met or not built stands in `signoff/pending`.

## Block diagram

```
 VDDH ----+------------------------+------------+--------------+-------------+
          |                        |            |              |             |
     stim_mirror (pMOS 1:1         |          P_CH           P_REF      stim_short
     wide-swing cascode)           |            |              |        CH, REF -> VDDH
          | IN <- DRAIN       OUT  |       CH o-+--[electrode]--+-o REF
  stim_rset:                       v          N_CH           N_REF      (stim_hbridge)
   M_SET -> force sw -> rppd    stim_sink      +----- SNK ----+
   GATE     SENSE (Kelvin sw)   (nMOS 1:1 wide-swing cascode: the one current source)
     ^        |
 VIN -> stim_ota (+), (-) <- INN == SENSE (joined in stim_pixel; apart in stim_core)
 stim_pixel (one an electrode, drawn as one tile): stim_core above, with its sleep devices on
   WAKE/WAKEB, stim_short and the bias decoupling
 stim_row (one a row of pixels):
   IBIAS -> stim_bias -> VBP VCP VCN, and VBPS VNS (the pixels' sleep bias)
   PCH PREF NCH NREF SHORT RANGE WAKE (1.2 V) -> stim_lvlshift x7 -> 3.3 V lines of the row
   VDDL -> stim_vddl_det (VDDH domain) -> FRC FRCB (every shifter's output gates), VGOOD
 stim_channel = stim_row + one stim_pixel (the benches' channel)
 CLK -> stim_wdog (VDDL domain, beside the sequencer): Schmitt receiver -> CLKI, timers -> CLKOK
 CLKI RST_N START RANGE_SEL VGOOD CLKOK -> stim_seq (SystemVerilog, 1 MHz) -> PCH PREF NCH NREF SHORT RANGE WAKE BUSY HOLD
```

Iref = VIN / R: the OTA holds the top of the selected range leg (10 kOhm or 40 kOhm, from four
identical 20 kOhm rppd units) at VIN through a sense switch that carries no current; M_SET's
drain current is copied 1:1 by the pMOS mirror into the nMOS sink. Cathodic: P_REF and N_CH on;
anodic: P_CH and N_REF on. The sequencer counts 1 MHz cycles: 20 cycles of settling after START
with shorting on, one all-off cycle, 100 cathodic, a gap of 10 with P_REF alone on (so the
anodic edge starts from levels like the cathodic one's), 100 anodic, one off, then shorting;
busy for 500 cycles of shorting.

While VDDL is below what the level shifters need, the VDDL-absent detector forces every
shifter's output gates to the safe state (bridge off, shorting on, 25 uA range) and holds VGOOD
low, which resets the sequencer. Its falling threshold comes from a scaled replica of a shifter's
latch, so it trips while every shifter can still flip; it releases 40 to 80 mV higher.

## Results

The table below is from `signoff run signoff/stim.toml` on commit beade5d (the whole sign-off,
all four corners, 30 mismatch samples at tt where a row asks), read from
build/signoff/stim/spec/values.csv: spec 41 of 41 items passed, faults 3 of 3.
The pixel is simulated from its drawn tile's extraction (capacitance only), the other blocks
from their schematics with estimated wire loads; the tool labels every row 'schematic'
(signoff/pending, tool row). Corners: tt (tt, 3.3 V, 27 C, VDDL 1.2 V); slow (ss, 3.0 V, 0 C,
rppd bcs, VDDL 1.08 V); fast (ff, 3.6 V, 85 C, rppd wcs, VDDL 1.32 V); skew (sf, 3.6 V, 0 C,
VDDL 1.08 V). Every row is met, and every locked row at least 2.5 times inside its limit (the
loop's phase margin, a floor, is 87.4 deg against 60).

| row | limit | bench | tt | slow | fast | skew |
|---|---|---|---|---|---|---|
| charge imbalance, 100 uA range, % | <= 0.5 | pulse_hi | 0.0018 | 0.0113 | 0.0003 | 0.0005 |
| charge imbalance, 25 uA range, % | <= 0.5 | pulse_lo | 0.0118 | 0.0122 | 0.0136 | 0.0151 |
| imbalance in 4 mismatch samples, 100 / 25 uA, % (own rows) | <= 0.5 | pulse_hi, pulse_lo | 0.0005 to 0.0031 / 0.0114 to 0.0124 | | | |
| residual double-layer voltage, 100 uA range, mV | <= 2 | pulse_hi | 0.0293 | 0.0410 | 0.0248 | 0.0270 |
| residual double-layer voltage, 25 uA range, mV | <= 2 | pulse_lo | 0.0056 | 0.0066 | 0.0046 | 0.0049 |
| droop over a 100 uA phase, % | <= 1 | pulse_hi | 0.0153 | 0.0304 | 0.0101 | 0.0144 |
| rise, stretch, 100 uA range, us | <= 2 | pulse_hi | 0.040 | 0.038 | 0.043 | 0.035 |
| rise, stretch, 25 uA range, us | <= 2 | pulse_lo | 0.067 | 0.061 | 0.074 | 0.059 |
| cathodic charge at full scale, 100 uA range (function_typ), nC | 10 +- 5 %, tt | pulse_hi | 10.008 |  |  |  |
| pulse function (function_ok) | = 1 | pulse_hi | 1 | 1 | 1 | 1 |
| INL, 100 uA range, % FS | <= 1 | dc | 0.012 | 0.006 | 0.072 | 0.036 |
| INL, 25 uA range, % FS | <= 1 | dc | 0.033 | 0.005 | 0.151 | 0.064 |
| range ratio | 4.00 +- 1 % | dc | 4.0003 | 4.0004 | 3.9985 | 4.0003 |
| range ratio in 30 mismatch samples | 4.00 +- 1 % | mc | 3.9861 to 4.0132 | | | |
| supply current between pulses, VIN = 0, clock watchdog included, uA | <= 100, tt | idle | 20.22 |  |  |  |
| loop phase margin, 100 uA range (worst of VIN 0.05, 0.5, 1.0 V), deg | >= 60 | loop | 89.6 | 90.2 | 88.8 | 89.6 |
| loop phase margin, 25 uA range, deg | >= 60 | loop | 88.3 | 89.2 | 87.4 | 88.3 |
| model phase charge against transistors, 100 uA range, % | <= 2 | model | 0.0037 | 0.0055 | 0.0047 | 0.0042 |
| model phase charge against transistors, 25 uA range, % | <= 2 | model | 0.0055 | 0.0056 | 0.0052 | 0.0058 |
| model range ratio (own row) | 4.00 +- 1 % | model | 4.0004 | 4.0006 | 3.9984 | 4.0003 |
| pixel asleep, uA (own row) | <= 0.5 | idle | 0.0747 | 0.0696 | 0.0846 | 0.0730 |
| row between pulses, uA (own row) | <= 20, tt | idle | 18.95 |  |  |  |
| woken pulse margin, 100 / 25 uA (own rows) | <= 1 | wake_hi, wake_lo | 1.4e-05 / 0.0046 | 2e-05 / 0.0079 | 8e-06 / 0.0033 | 1e-05 / 0.0030 |
| held VIN move, 100 / 25 uA, mV (own rows) | <= 1 | wake_hi, wake_lo | 0.155 / 0.432 | 0.580 / 0.580 | 0.300 / 0.506 | 0.174 / 0.448 |
| VIN charge to the sampling instant, 100 / 25 uA, pC (own rows) | <= 0.1 | wake_hi, wake_lo | 0.038 / 0.038 | 0.034 / 0.035 | 0.044 / 0.044 | 0.039 / 0.039 |

The same run gives: full-scale sigma/mean 0.19 % (100 uA) and 0.32 % (25 uA) over 30 samples;
seq_bench 0 failures, seq_reset 0 unknown outputs; flow 0 route violations, slack 0.435 ns
(slow) and 0.151 ns (fast); watchdog trips 5.33 to 5.91 us (stopped high or low) and 4.83 to
5.29 us (held at VDDL/2); rppd unit sigma/mean 0.087 %, OTA offset sigma 1.02 mV. Mismatch at
slow and fast on the tile, outside CI, is in docs/review.md (R30). The older schematic-core
figures below predate the split and were not rerun.

Full-scale currents (dc, the same run): 100.06 / 25.013 uA at tt, 111.62 / 27.90 at slow,
89.99 / 22.51 at fast, 100.50 / 25.12 at skew. The absolute amplitude follows rppd's sheet
resistance; the specification sets no absolute accuracy. At VIN = 0 the channel carries 0.70 nA (tt) to 3.0 nA (fast) on the 100 uA range.
Rows of the project's own in the same run: rppd unit sigma/mean 0.087 % (budget 0.1 %) and OTA
offset sigma 1.02 mV (budget 3 mV), 30 samples each, on the blocks' schematics.

The pixel is drawn as one tile (layout/stim_pixel.tcl, from the kit's generators): 162.0 x
144.5 um, 23,406 um2 from LVS, within the 25,000 um2 budget (the 16,900 um2 stretch is open,
signoff/pending). Its row lines cross it on rails from edge to edge, so tiles abut along a row;
the capacitors stand over its devices, and its range legs return to one star with via arrays on
every head. `signoff run signoff/stim_pixel.toml` checks DRC, LVS, the LEF and the loop's phase
margin on the tile, and DRC and LVS on a strip of four abutted tiles. The tile's extraction
carries 2,616 fF of wiring capacitance, and every bench of signoff/stim.toml simulates it. With
wire resistance extracted as well, dc and mc at tt agree with the capacitance-only figures
within 0.05 % (docs/design.md, layout of the pixel).

![The strip of four tiles, and one tile enlarged](docs/layout.png)

Every row also holds at six crossings of supply, temperature, process and passives
(docs/crossings.md). The design review's findings and the figures that show each handled,
power-up and VDDL loss among them, are in docs/review.md; the design's arithmetic is in
docs/design.md. Four planted faults are caught: a range-bank wiring slip, which halves the
model's fitted range ratio model_ratio at every corner (the dc bench's range ratio reads 2.0
too, docs/model.md), and a compensation capacitor 1/100 of its size (phase margin below zero),
both [[fault]] entries of the whole run and each made in the schematic and the layout script
alike; the sense tap moved to the force side of its switch by LVS of stim_core; and the
sequencer's all-off cycle after the anodic phase dropped, by the seq bench (25 failures).

## Use

Tools the project needs: `signoff` (the sign-off command of this machine; only a last line of
SIGNOFF PASS is signed off, SIGNOFF OPEN means that all that failed is on signoff/pending),
ngspice 45 with XSPICE d_cosim and ivlng, Icarus Verilog, Magic, OpenROAD-flow-scripts under
$FLOW_HOME with OpenROAD and Yosys (the sequencer's flow), a Python with KLayout's module in
$PYTHON_EXE (for the layout), Python 3 with pytest (for the tests) and matplotlib (`make plots`
only, in a venv of its own), and the IHP SG13G2 kit under $PDK_ROOT.

- `make` runs the main job: builds the sequencer for the co-simulation and simulates one
  full-scale pulse on the 100 uA range at the typical corner (whole channel with its sequencer),
  printing its figures.
- `make test` runs CI's check: builds everything from source, runs the project's own tests
  (tests/: the bench measurements on synthetic records of known figures), runs
  `signoff run` on each configuration in signoff/ (failing on SIGNOFF FAIL or ERROR), and prints
  signoff/pending. `.ci/run` installs what it uses and calls `make test`.
- `make layout` draws the pixel tile and its LEF (layout/stim_pixel.tcl in Magic, from the kit's
  generators, with layout/prims.tcl) and the strip of four tiles (layout/stim_strip.tcl), and
  adds EXTBlock over their rppd bodies (layout/extblock.py in KLayout): build/layout/stim_pixel.gds,
  stim_pixel.lef and stim_strip.gds. `$PYTHON_EXE layout/plot.py build/layout/stim_pixel.gds
  build/layout/stim_strip.gds docs/layout.png` redraws the picture.
- `make model` runs the model bench at the four corners; `make model_sweep` and `make
  model_frame` run the model's 256-step linearity sweep and a 32-row frame (docs/model.md).
- `make flow` runs the sequencer through the stock OpenROAD flow into build/flow; `make
  gate_pulse` simulates its routed netlist in the pulse bench's place of the RTL (docs/flow.md).
- `make clock_stop` runs the clock-stop benches at tt and skew; `make plots` redraws the
  datasheet's plots from dc and pulse_hi at tt and the last whole run.
- `make seq` runs the sequencer's self-checking testbench around the channel model and its
  Icarus reset test (tb/run_seq.sh, the seq bench), printing failures and reset_unknown.
- `make review` runs the design review's benches (range change, reset mid-pulse, VIN drift) at
  tt; `make edges` the phase-edge decks (1 pF and 5 pF on CH and REF, 10 % of full scale) at tt;
  `make power_up` the power-up and VDDL-sag benches at skew; `make crossings` the crossings of
  docs/crossings.md; `make blocks` the block benches at tt. `make model` runs the model bench at
  the four corners; `make model_sweep` and `make model_frame` then run the model's 256-step
  linearity sweep and a 32-row frame of 32 x 32 channels (docs/model.md). One bench at one corner:
  `signoff sim signoff/stim.toml BENCH --corner tt`.

## Files

- spice/: stim_row and stim_pixel (a row's shared blocks and one electrode's circuit), then one hand-written subcircuit a file, with the reason for each size beside the device:
  stim_bias, stim_ota, stim_rset, stim_mirror, stim_sink, stim_hbridge, stim_short,
  stim_lvlshift, stim_vddl_det, stim_wdog (leaves); stim_core and stim_channel (parents; stim_channel
  holds one kit inverter, on the shorting input); stim_strip (four pixels along a row, the
  schematic of the abutted tiles).
- rtl/stim_seq.sv (the sequencer), rtl/stim_seq_cosim.sv (its one-vector wrapper for d_cosim).
- tb/: stim_seq_tb.sv (the sequencer's self-checking testbench), stim_seq_reset_tb.sv (its reset
  test) and run_seq.sh, which builds and runs both (docs/seq.md).
- model/: stim_channel.sv (the real-number model of a channel and its electrode), fit.py (its
  parameters from the model bench's block runs), agree.py (model against transistors),
  phase_charge.sv, pulse_tb.sv, sweep_tb.sv, frame_tb.sv (the model's benches in Icarus),
  summary.py (linearity and frame figures), image.py (the frame's test image), records.py.
- benches/: plain ngspice decks: pulse_hi, pulse_lo, dc, mc, idle, loop (sign-off rows); model.sh
  and model/ (the model bench: block runs, fit, the model and a transistor pulse);
  range_change, reset_mid_pulse, vin_drift (design review); edge_charge* (phase edges);
  power_up_* (supply orders, ramps and a VDDL sag); blocks/ (block benches); inc/ (the test
  bench of the channel, the electrode model, the logic drivers, the imaging pixel's sample
  switch and hold, and the measurements, which tests/ checks); crossings.toml (the crossings' corners, outside signoff/ so CI does not run it).
- flow/: config.mk, stim_seq.sdc, pdn.tcl, make_tracks.tcl, fastroute.tcl (the sequencer's
  settings for the stock flow), run.sh (the flow bench), slack.tcl and figures.py (its figures),
  cell_models.py (the kit's cell models in a form Icarus reads, for the gate-level pulse).
- layout/: stim_pixel.tcl (the Magic script of the pixel tile), prims.tcl (its drawing
  primitives), stim_strip.tcl (four tiles abutted), extblock.py, plot.py.
- signoff/: stim.limits.toml (the locked limits, an exact copy), stim.toml (cells, benches,
  faults), stim_pixel.toml (DRC, LVS, LEF and the loop's phase margin on the drawn pixel, DRC
  and LVS of the strip of four, and the layout fault), pending (what is not met or not built, with reasons).
- tests/: test_measure.py, test_seq.py (the sequencer testbench's charge measurement and its
  failures on missing or broken inputs), test_model.py, test_flow.py, test_plots.py,
  test_cell_models.py, cases/ (synthetic records and test inputs the project wrote;
  make_model_cases.py writes the model's), faults/ (planted faults, each a patch that says it
  is a deliberate test bug).
- docs/: design.md (the design's arithmetic), datasheet.md, model.md (the channel model, its
  parameters and its agreement), seq.md (the sequencer's testbench and reset test), flow.md
  (the sequencer through the standard-cell flow), review.md (the design review's findings and
  what shows each handled), crossings.md, failures.md (design failures met, cause and fix),
  ci-times.md (bench run times), plot_datasheet.py and the PNGs it made, layout.png (made by
  layout/plot.py).

## Interface requirements

The datasheet (docs/datasheet.md) states them in full.

- IBIAS: 5 uA into the pin. Clock 1 MHz. Logic inputs at VDDL levels, active high.
- VGOOD (a VDDL-level output) must reach the sequencer's vddl_ok, and stim_wdog's CLKOK its
  clk_ok; both are ANDed with RST_N into its asynchronous reset. VGOOD needs VDDH as well as VDDL: with VDDL up first it stays low until
  VDDH reaches 1.28 V (power_up_l10u and power_up_l1m, skew).
- WAKE (the sequencer's wake, through the row's seventh shifter) must reach every pixel of the
  row.
- HOLD (the sequencer's hold) must reach every imaging pixel of the row: its rising edge, at the
  clock edge that begins the last settle cycle (19 us after WAKE, 2 us before the cathodic edge),
  is the sampling instant of VIN. Until then the imaging pixel drives VIN through its output
  impedance and supplies the charge a wake draws, at most 0.059 pC; from then to the end of the
  anodic phase it holds VIN on its own capacitance, which the channel moves by at most 0.58 mV on
  2 pF (wake_hi, wake_lo, four corners). HOLD falls as shorting begins.
- VIN must hold still from the sampling instant to the end of the anodic phase: a drift of 45 V/s
  moves the charge balance by 0.49 % (vin_drift, tt, extracted core), about 0.011 % per V/s.

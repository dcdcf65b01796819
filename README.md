# Alpen-Stim: charge-balanced biphasic current stimulator channel (IHP SG13G2)

Hard IP for a subretinal imaging chip: one channel that turns a pixel voltage VIN (0 to 1.0 V)
into a charge-balanced biphasic current pulse into a Pt-black electrode, on 0 to 25 uA or 0 to
100 uA full scale, from a 3.3 V sg13_hv supply (3.0 to 3.6 V) and a 1.2 V logic supply, 0 to
85 C. One current sink under an H-bridge carries both phases, so the cathodic and anodic
amplitudes match by construction; an electrode shorting switch to VDDH follows each pulse.

Status: first whole circuit, on transistors, every analog block a first cut; the core
(stim_ota, stim_rset, stim_mirror, stim_sink, stim_hbridge) is drawn by a Magic script and the
benches simulate its extraction. The real-number model, the sequencer's own bench and its
OpenROAD flow are not built yet. What is not met or not built stands in `signoff/pending`.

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
 VIN -> stim_ota (+), (-) <- INN == SENSE (joined in stim_channel; apart in stim_core)
 IBIAS -> stim_bias -> VBP VCP VCN
 PCH PREF NCH NREF SHORT RANGE (1.2 V) -> stim_lvlshift x6 -> 3.3 V gates
 VDDL -> stim_vddl_det (VDDH domain) -> FRC FRCB (every shifter's output gates), VGOOD
 CLK RST_N START RANGE_SEL VGOOD -> stim_seq (SystemVerilog, 1 MHz) -> PCH PREF NCH NREF SHORT RANGE BUSY
```

Iref = VIN / R: the OTA holds the top of the selected range leg (10 kOhm or 40 kOhm, from four
identical 20 kOhm rppd units) at VIN through a sense switch that carries no current; M_SET's
drain current is copied 1:1 by the pMOS mirror into the nMOS sink. Cathodic: P_REF and N_CH on;
anodic: P_CH and N_REF on. The sequencer counts 1 MHz cycles: 20 cycles of settling after START
with shorting on, one all-off cycle, 100 cathodic, 10 off, 100 anodic, one off, then shorting;
busy for 500 cycles of shorting.

While VDDL is below what the level shifters need, the VDDL-absent detector forces every
shifter's output gates to the safe state (bridge off, shorting on, 25 uA range) and holds VGOOD
low, which resets the sequencer. Its falling threshold comes from a scaled replica of a shifter's
latch, so it trips while every shifter can still flip; it releases 40 to 80 mV higher.

## Results

Figures from the schematic (every block on transistors, with junction areas and estimated wire
loads; no layout is extracted yet), from `signoff run signoff/stim.toml` (the whole sign-off,
all four corners; 30 mismatch samples at typical where a row asks), read from its
build/signoff/stim/spec/values.csv. Corners: tt (tt, 3.3 V, 27 C, VDDL 1.2 V); slow (ss, 3.0 V,
0 C, rppd bcs, VDDL 1.08 V); fast (ff, 3.6 V, 85 C, rppd wcs, VDDL 1.32 V); skew (sf, 3.6 V,
0 C, VDDL 1.08 V).

| row (specification) | limit | bench | tt | slow | fast | skew | status |
|---|---|---|---|---|---|---|---|
| charge imbalance, 100 uA range | <= 0.5 % | pulse_hi | 0.0140 | 0.0165 | 0.0130 | 0.0133 | met (schematic) |
| charge imbalance, 25 uA range | <= 0.5 % | pulse_lo | 0.0121 | 0.0126 | 0.0118 | 0.0119 | met (schematic) |
| imbalance, stretch, both ranges | <= 0.1 % | pulse_hi, pulse_lo | as above | | | | met (schematic) |
| residual double-layer voltage, 100 uA range | <= 2 mV | pulse_hi | 0.036 | 0.044 | 0.031 | 0.034 | met (schematic) |
| residual double-layer voltage, 25 uA range | <= 2 mV | pulse_lo | 0.0087 | 0.0105 | 0.0075 | 0.0083 | met (schematic) |
| droop over a 100 uA phase | <= 1 % | pulse_hi | 0.0039 | 0.0069 | 0.0024 | 0.0034 | met (schematic) |
| rise, stretch, 100 uA range | <= 2 us | pulse_hi | 0.040 | 0.041 | 0.042 | 0.041 | met (schematic) |
| rise, stretch, 25 uA range | <= 2 us | pulse_lo | 0.063 | 0.053 | 0.072 | 0.063 | met (schematic) |
| cathodic charge at full scale, 100 uA range (function_typ) | 10 nC +- 5 %, tt | pulse_hi | 10.002 nC | (11.16) | (8.996) | (10.05) | met (schematic) |
| pulse function (function_ok) | = 1 | pulse_hi | 1 | 1 | 1 | 1 | met (schematic) |
| INL, 100 uA range | <= 1 % FS | dc | 0.013 | 0.002 | 0.096 | 0.035 | met (schematic) |
| INL, 25 uA range | <= 1 % FS | dc | 0.042 | 0.012 | 0.197 | 0.076 | met (schematic) |
| range ratio | 4.00 +- 1 % | dc | 3.9994 | 3.9997 | 3.9941 | 3.9997 | met (schematic) |
| range ratio in 30 mismatch samples | 4.00 +- 1 % | mc | 3.9871 to 4.0152 | | | | met (schematic) |
| full-scale sigma/mean, 100 uA range, 30 samples | <= 2 % | mc | 0.21 % | | | | met (schematic) |
| full-scale sigma/mean, 25 uA range, 30 samples | <= 2 % | mc | 0.31 % | | | | met (schematic) |
| supply current between pulses, VIN = 0 | <= 100 uA, tt | idle | 57.7 uA (note 1) | | | | met (schematic) |
| loop phase margin, 100 uA range (worst of VIN 0.05, 0.5, 1.0 V) | >= 60 deg | loop | 81.4 | 82.4 | 80.4 | 81.0 | met (schematic) |
| loop phase margin, 25 uA range | >= 60 deg | loop | 80.8 | 81.8 | 79.8 | 80.5 | met (schematic) |
| model against transistors, both ranges | <= 2 % | model | - | - | - | - | not built (pending) |
| sequencer bench, reset test, OpenROAD flow | 0 failures, 0 unknown, 0 violations, slack >= 0 | seq, flow | - | | | | not built (pending) |

Note 1: with the VDDL-absent detector, from `signoff sim signoff/stim.toml idle --corner tt`
(55.1 uA in the whole run before it).

Full-scale currents (dc): 100.02 / 25.008 uA at tt, 111.57 / 27.895 at slow, 89.95 / 22.52 at
fast, 100.45 / 25.115 at skew: the absolute amplitude follows the rppd sheet resistance (the
specification sets no absolute accuracy; charges in brackets are not held to the typical row).
Extra figures printed by the pulse benches (R4, R9, R12) are in docs/review.md. Two planted
circuit faults (tests/faults/) are caught by the same run: a range-bank wiring slip (range ratio
2.0) and a compensation capacitor 1/100 of its size (phase margin 30 deg).

## Use

Tools the project needs: `signoff` (the sign-off command of this machine; only a last line of
SIGNOFF PASS is signed off, SIGNOFF OPEN means that all that failed is on signoff/pending),
ngspice 45 with XSPICE d_cosim and ivlng, Icarus Verilog, Magic, a Python with KLayout's
module in $PYTHON_EXE (for the layout), Python 3 with pytest (for the measurement tests), and
the IHP SG13G2 kit under $PDK_ROOT.

- `make` runs the main job: builds the sequencer for the co-simulation and simulates one
  full-scale pulse on the 100 uA range at the typical corner (whole channel with its sequencer),
  printing its figures.
- `make test` runs CI's check: builds everything from source, runs the project's own tests
  (tests/: the bench measurements on synthetic records of known figures), runs
  `signoff run` on each configuration in signoff/ (failing on SIGNOFF FAIL or ERROR), and prints
  signoff/pending. `.ci/run` installs what it uses and calls `make test`.
- `make layout` draws stim_core (layout/stim_core.tcl in Magic, from the kit's generators) and
  adds EXTBlock over its rppd bodies (layout/extblock.py in KLayout): build/layout/stim_core.gds.
  `$PYTHON_EXE layout/plot.py build/layout/stim_core.gds docs/layout.png` redraws the picture.
- `make review` runs the design review's benches (R5, R8, R10) at the typical corner;
  `make blocks` the block benches of the first cut; `make power_up` the power-up and VDDL-sag
  benches at the skew corner. One bench at one corner:
  `signoff sim signoff/stim.toml BENCH --corner tt`.

## Files

- spice/: one hand-written subcircuit a file, with the reason for each size beside the device:
  stim_bias, stim_ota, stim_rset, stim_mirror, stim_sink, stim_hbridge, stim_short,
  stim_lvlshift, stim_vddl_det (leaves); stim_core and stim_channel (parents; stim_channel
  holds one kit inverter, on the shorting input).
- rtl/stim_seq.sv (the sequencer), rtl/stim_seq_cosim.sv (its one-vector wrapper for d_cosim).
- benches/: plain ngspice decks: pulse_hi, pulse_lo, dc, mc, idle, loop (sign-off rows);
  review_* (design review); power_up_* (supply orders, ramps and a VDDL sag); blocks/ (block benches); inc/ (the test bench of the channel, the
  electrode model, the logic drivers, and the measurements, which tests/ checks).
- layout/: stim_core.tcl (the Magic script of the core), extblock.py, plot.py.
- signoff/: stim.limits.toml (the locked limits, an exact copy), stim.toml (cells, benches,
  faults), stim_core.toml (DRC, LVS and the loop's phase margin on the drawn core, and its
  layout fault), pending (what is not met or not built, with reasons).
- tests/: test_measure.py, cases/ (synthetic records the project wrote), faults/ (planted
  faults, each a patch that says it is a deliberate test bug).
- docs/: layout.png (the drawn core), review.md (the design review's findings and what shows each handled), failures.md
  (design failures met, cause and fix), ci-times.md (bench run times).

## Interface requirements (so far)

- IBIAS: 5 uA into the pin. Clock 1 MHz. Logic inputs at VDDL levels, active high.
- VGOOD (a VDDL-level output) must reach the sequencer's vddl_ok, which is ANDed into its
  asynchronous reset. VGOOD needs VDDH as well as VDDL: with VDDL up first it stays low until
  VDDH reaches 1.28 V (power_up_l10u and power_up_l1m, skew).
- VIN must hold still from START to the end of the anodic phase: a drift of 45 V/s moves the
  charge balance by 0.51 % (review_slope, tt, schematic), about 0.011 % per V/s.

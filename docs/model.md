# Channel model

`model/stim_channel.sv` is a real-number SystemVerilog model of one channel with its electrode,
for array simulations in Icarus. It takes the sequencer's switch outputs and the pixel voltage,
and returns the tissue current, the double layer's voltage and the charge through the tissue.
Its parameters come from block runs of the channel at one corner, which the `model` bench makes
and fits each time it runs (`benches/model.sh`, `model/fit.py`), so the model always describes
the netlist that sign-off simulates: stim_core's extraction and the other leaves' schematics.

| port | direction | type | meaning |
|---|---|---|---|
| vin | in | real | pixel voltage, V |
| range_q | in | logic | 1: 100 uA range |
| pch, pref, nch, nref, shrt | in | logic | the sequencer's switch outputs |
| i_tissue | out | real | A, CH to REF through the tissue; negative while cathodic, as i(vit) in the benches |
| v_dl | out | real | V across the double layer (electrode side minus REF) |
| q_tissue | out | real | C, integral of i_tissue from time 0 |

The parameter file is named by the plusarg `+stim_params=FILE` and read at time 0. A missing
file, a missing, repeated or unreadable value, or table points out of order stop the simulation
with `$fatal`. The module parameter STEP (default 1000 ns) is the longest interval between
updates.

## Equations

The sink current at input v and electrode voltage v_el (across CH and REF, switches included) is

    I(v, v_el) = I0(v) - g(v) (v_el - v_ref)
    I0(v)      = gain v + offset + inl(v)                  v at or above the first table point
    I0(v)      = izero + (I0(v1) - izero) v / v1           0 <= v < v1, the first table point

with inl(v) and g(v) interpolated linearly in the table and held beyond its ends. In the
cathodic phase (P_REF and N_CH on, the other two off) the electrode voltage is I rt - v_dl, in the
anodic phase (P_CH and N_REF on) I rt + v_dl. Solving for I, both phases take the form

    i_tissue = j - k v_dl,   j = -amp (cathodic) or +amp (anodic)
    amp = (I0 + g v_ref) / (1 + g rt),   k = g / (1 + g rt)

so the sink's conductance acts as a conductance k across the double layer, and the droop and
the imbalance it causes follow from the double layer's voltage. With shorting on, both
electrodes are tied to VDDH through r_short each: j = 0 and k = 1 / (rt + 2 r_short). In every
other switch state (the gap, the dead cycles, or a combination the sequencer never makes) the
tissue carries no current: j = k = 0. In every state the double layer obeys

    cdl dv_dl/dt = j - (k + 1/rf) v_dl

which relaxes to v_end = j / (k + 1/rf) with tau = cdl / (k + 1/rf). Over an interval dt the
model steps v_dl and q_tissue exactly:

    v_dl(t + dt) = v_end + (v_dl(t) - v_end) exp(-dt/tau)
    q(t + dt)    = q(t) + j dt - k (v_end dt + (v_dl(t) - v_end) tau (1 - exp(-dt/tau)))

At each phase edge a charge moves through the tissue beyond what the step current carries (the
electrode nodes' capacitance times their voltage steps, switch charge, the first microsecond's
overshoot). The model adds it to q_tissue and to the double layer (q / cdl) at the edge:
q_cath_on when the cathodic phase starts, q_cath_off when it ends, and the same for the anodic
phase, each scaled by amp / i_edge, the phase amplitude over the amplitude at which it was
measured. So the imbalance at full scale holds the edge charges of the block runs, and smaller
pulses carry proportionally less.

The model updates at every change of an input and every STEP after the latest change of a switch
input. Driven by a sequencer, whose outputs change only on clock edges, every clock edge is an
update, where v_dl and q_tissue are exact (there is no integration error to accumulate);
i_tissue is the current just after the update. `tests/test_model.py` checks the model against
a separate step-by-step integration of the same equations.

## Parameters

| name | meaning | from (each a run of the model bench, extracted core) |
|---|---|---|
| rt, cdl, rf | tissue 10 kOhm, double layer 20 nF, Faradaic 10 MOhm | the specification's electrode model (fit.py's defaults) |
| r_short | one shorting switch's resistance | dc.sp, shorting on, bridge off: slope of the current over -0.1 to +0.1 V across CH and REF, halved |
| v_ref_R | electrode voltage of the table | dc.sp: the mean of the grid's electrode voltages, 1.0 V (100 uA range) and 0.25 V (25 uA range), the full-scale tissue drop |
| point_R v inl g | table of the input: deviation from gain and offset, and conductance | dc.sp: the cathodic state with a voltage source from REF to CH at 0.5, 1.0 and 1.5 times the full-scale tissue drop; at each input (0 to 1.0 V in 25 mV) a least-squares line of current against electrode voltage gives the current at v_ref and g |
| gain_R, offset_R | straight line of the table's currents | least squares over the inputs from 0.1 to 1.0 V |
| izero_R | current at zero input | dc.sp, input 0 V |
| q_cath_on_R, q_cath_off_R, q_anod_on_R, q_anod_off_R | edge charges | pulse.sp with 20 us phases and a 4 nF double layer (50 MOhm Faradaic), so that each phase ends at a full 100 us phase's double-layer voltage: a start edge is the charge of its first 5 us beyond the current 5 us into the phase; the cathodic end edge is the charge of the 5 us after it; the anodic end edge the charge up to shorting |
| i_edge_R | amplitude of the edge run | the mean magnitude of the two phases' currents 5 us in |

R is hi (100 uA range) or lo (25 uA range). Logic edges are taken at half of VDDL at the level
shifters' inputs, as the pulse benches take them.

## Agreement with the transistors

The model bench (`signoff sim signoff/stim.toml model --corner tt,slow,fast,skew -j 3 --out
build/sim_model`, which `make model` runs) fits the parameters at each corner, runs the model
through rtl/stim_seq.sv's timing (`model/pulse_tb.sv`: reset, 500 cycles of shorting, START,
one pulse on each range at VIN = 1.0 V) and compares it with a whole-channel pulse on transistors
at the same corner (`benches/model/pulse.sp`: stim_channel with the extracted core and the
electrode model, VDDL rising from zero in the first 0.5 us and VDDH and IBIAS after it by
0.9 us, logic through kit buffers on the sequencer's cycle timing, run to 2 us after shorting
begins). Phase charges use the windows of the specification, section 3. err is the larger of
the cathodic and anodic differences in % of the transistors' phase charge (the row's limit is
2 %). The figures below are from `signoff sim signoff/stim.toml model --corner
tt,slow,fast,skew -j 1 --out build/model4` (extracted core).

| corner | range | transistors, cathodic / anodic, nC | model, cathodic / anodic, nC | err, % | imbalance transistors / model, % |
|---|---|---|---|---|---|
| tt | 100 uA | 10.003109 / 10.002755 | 10.003581 / 10.003239 | 0.0048 | 0.0035 / 0.0034 |
| tt | 25 uA | 2.501717 / 2.501364 | 2.501845 / 2.501494 | 0.0052 | 0.0141 / 0.0140 |
| slow | 100 uA | 11.158732 / 11.158464 | 11.159347 / 11.158953 | 0.0055 | 0.0024 / 0.0035 |
| slow | 25 uA | 2.790492 / 2.790072 | 2.790636 / 2.790217 | 0.0052 | 0.0151 / 0.0150 |
| fast | 100 uA | 8.996525 / 8.996134 | 8.996937 / 8.996588 | 0.0050 | 0.0043 / 0.0039 |
| fast | 25 uA | 2.253096 / 2.252749 | 2.253213 / 2.252866 | 0.0052 | 0.0154 / 0.0154 |
| skew | 100 uA | 10.046164 / 10.045696 | 10.046662 / 10.046215 | 0.0052 | 0.0047 / 0.0044 |
| skew | 25 uA | 2.512354 / 2.511929 | 2.512490 / 2.512067 | 0.0055 | 0.0169 / 0.0169 |

The model's charge is 0.005 % high at every corner on both ranges. On the 100 uA range that is
about 5 nA over a 100 us phase (tt), within the transient's own convergence tolerance (reltol
1e-4 of 100 uA is 10 nA); the DC runs and the transient do not agree more closely than that.
The imbalance is 0.0024 to 0.0047 % on the 100 uA range and 0.014 to 0.017 % on the 25 uA range
on transistors, and the model's is within 0.0012 % of it at every corner (its largest
difference is at slow, 100 uA range), both far below the specification's 0.5 %.

The double layer's voltage 500 us after shorting begins (model_vres_R in model.log, model) is
0.0266, 0.0318, 0.0229 and 0.0250 mV on the 100 uA range and 0.0053, 0.0062, 0.0044 and
0.0047 mV on the 25 uA range at tt, slow, fast and skew. The pulse benches' residuals in
README.md (0.028, 0.035, 0.024 and 0.027 mV, and 0.0066, 0.0081, 0.0060 and 0.0064 mV) are from
the last whole run before the pixel was made to sleep, and were not rerun with these figures.

Fitted figures at each corner (same runs, extracted core):

| figure | tt | slow | fast | skew |
|---|---|---|---|---|
| gain, 100 uA range, uA/V | 99.9987 | 111.5715 | 89.8423 | 100.3990 |
| gain, 25 uA range, uA/V | 24.9886 | 27.8907 | 22.4774 | 25.0872 |
| offset, 100 / 25 uA range, nA | 14.5 / 17.7 | 2.9 / 3.9 | 90.1 / 47.1 | 40.3 / 23.6 |
| current at zero input, 100 / 25 uA range, nA | 0.70 / 0.18 | 0.48 / 0.12 | 2.96 / 0.91 | 2.28 / 0.57 |
| largest table deviation from gain and offset, % FS, 100 / 25 uA | 0.0086 / 0.049 | 0.0025 / 0.0049 | 0.055 / 0.159 | 0.014 / 0.060 |
| conductance at full scale, 100 / 25 uA range, nS | 4.77 / 0.086 | 6.35 / 0.101 | 4.39 / 0.240 | 4.47 / 0.198 |
| edges, 100 uA range, cathodic on / off, anodic on / off, pC | -0.28 / -1.67, 0.45 / 0.91 | -0.05 / -2.02, 0.19 / 1.13 | -0.51 / -1.47, 0.63 / 0.80 | -0.24 / -1.66, 0.29 / 0.94 |
| edges, 25 uA range, pC | -0.65 / -0.43, 0.49 / 0.24 | -0.58 / -0.51, 0.38 / 0.30 | -0.74 / -0.39, 0.56 / 0.22 | -0.64 / -0.43, 0.39 / 0.25 |
| one shorting switch, Ohm | 511 | 688 | 428 | 404 |

The offsets are those of the least-squares line above 0.1 V, where the mirrors' copy gain moves
with amplitude (docs/review.md, R13); the current at zero input is the channel's own.

## Linearity sweep

`make model_sweep` runs `model/sweep_tb.sv` with each corner's parameter file from `make model`:
256 channel models on each range, input n / 255 V for code n, one pulse through the sequencer.
`model/summary.py linearity` takes the cathodic phase charge against the code, from the straight
line through codes 0 and 255, and prints the largest INL and DNL magnitudes with their sign and
code. All figures are from the model with parameters from the extracted core at the corner,
the parameter files of build/model4 (`make model_sweep MODEL_RUNS=build/model4/spec/model`).

| corner | range | INL, LSB | INL, % FS | DNL, LSB | DNL, % FS | LSB, pC | dc bench INL, % FS (extracted) |
|---|---|---|---|---|---|---|---|
| tt | 100 uA | 0.055 (code 19) | 0.021 | 0.0058 | 0.0023 | 39.23 | 0.021 |
| tt | 25 uA | 0.151 (code 51) | 0.059 | 0.0075 | 0.0029 | 9.81 | 0.059 |
| slow | 100 uA | 0.012 (code 7) | 0.0046 | 0.0019 | 0.0007 | 43.76 | 0.005 |
| slow | 25 uA | 0.042 (code 26) | 0.016 | 0.0034 | 0.0013 | 10.94 | 0.016 |
| fast | 100 uA | 0.238 (code 38) | 0.093 | 0.0156 | 0.0061 | 35.28 | 0.093 |
| fast | 25 uA | 0.427 (code 64) | 0.167 | 0.0166 | 0.0065 | 8.84 | 0.168 |
| skew | 100 uA | 0.100 (code 32) | 0.039 | 0.0089 | 0.0035 | 39.40 | 0.039 |
| skew | 25 uA | 0.208 (code 44) | 0.081 | 0.0117 | 0.0046 | 9.85 | 0.081 |

Every INL is positive (the charge bows above the end-point line at low codes, where the mirrors'
copy gain is lowest) and matches the dc bench's INL of the current (whole run, extracted,
README.md) to the last digit printed there; the specification's limit is 1 % FS. DNL is at most
0.017 LSB. The model is linear between its table points (25 mV, 6.4 codes), so DNL here shows
the table's slope changes, not any finer structure of the transistors. The worst imbalance over
codes 1 to 255 is 0.0057 to 0.0066 % on the 100 uA range and 0.0141 to 0.0169 % on the 25 uA
range, at codes 1 to 6 (`imbalance_R_worst_pct`).

## Frame

`make model_frame` writes a 32 x 32 test image with `model/image.py` (a bright disc on a ramp, a
dark bar across it, one full-scale and one black pixel) and runs `model/frame_tb.sv` with the tt
parameters on the 100 uA range: 32 sequencers, one a row, each with 32 channel models, the rows
pulsed one after another, each as soon as the previous row's shorting is over. The frame ends at
23.96 ms. `model/summary.py frame` writes the per-channel table (input, both phase charges,
imbalance in % and pC, double-layer voltage at the frame's end) to build/model/frame_table.txt
and prints, with the tt parameters of build/model4 (`make model_frame
MODEL_RUNS=build/model4/spec/model`):

| figure (model, tt parameters) | value |
|---|---|
| channels | 1024 |
| largest cathodic charge | 10.0036 nC (the full-scale pixel) |
| worst imbalance | 0.0057 % (row 20, column 5, in the dark bar, 0.012 V; the bar's darkest pixels agree to four digits) |
| mean imbalance | 0.0050 % |
| worst and mean charge difference | 0.343 pC, 0.161 pC |
| worst and mean double-layer voltage at the frame's end | 0.0129 mV (the last row, 500 us into its shorting), 0.00023 mV |
| wall time | 264 s, on a machine shared with other jobs (earlier runs of the same vvp command took 198 and 291 s) |

## A planted fault seen by the model

tests/faults/range_leg_parallel.patch ties the 25 uA leg's second unit from the leg's top to
VSS, so that leg is one 20 kOhm unit instead of two in series and the 25 uA range's gain doubles.
The model follows the circuit, so its agreement rows cannot see the slip. Its fitted range
ratio, model_ratio (4.00 within 1 % at every corner), can, and it is the row that the fault's
[[fault]] entry in signoff/stim.toml names. `signoff run signoff/stim.toml --only faults -j 2`
planted the patch in a copy of the project, rebuilt the layout and ran the model bench there
(extracted core):

| corner | gain, 25 uA range, uA/V | full scale, 100 / 25 uA range, uA | model_ratio | err_lo_pct |
|---|---|---|---|---|
| tt | 49.989 | 100.02 / 50.010 | 1.999939 | 0.005202 |
| slow | 55.786 | 111.58 / 55.789 | 1.999947 | 0.005171 |
| fast | 44.909 | 89.95 / 44.989 | 1.999400 | 0.005136 |
| skew | 50.189 | 100.45 / 50.226 | 1.999941 | 0.005492 |

model_ratio failed at all four corners, and the 100 uA range's gain is that of the healthy
channel at each. The check as a whole still ended in an error for all three faults, because
its run of the whole specification on a clean copy, one simulation at a time on a machine shared
with other jobs, had not finished after 60 minutes. `signoff sim signoff/stim.toml model
--corner C --samples 0` in a scratch copy with the patch printed the same figures at each corner.
Before the transistor pulse started from unpowered supplies, that run stopped at skew at its
edge_lo run's operating point and gave no figure (docs/failures.md, entry 33). The dc bench's
range_ratio fails with the fault as well: `signoff sim signoff/stim.toml dc --corner tt
--samples 0` on the scratch copy printed a ratio of 1.999937 (3.96 to 4.04), with the 25 uA
range's full scale at 50.01 uA.

## Limits

- One set of parameters describes one corner's nominal devices; the model holds no mismatch.
- The edge charges scale with amplitude from their full-scale values, so at small inputs the
  switches' own charge, which does not scale, is left out; the edge charges of the pulse benches
  at 10 % of full scale (edge_charge_10pct) are not compared with the model.
- The loop's settling after a range change, the sequencer's supply and clock faults, and VIN
  moving during a pulse are not modelled; the model takes VIN and range_q as they are at each
  event.
- Switch states that the sequencer never makes (a P and an N switch on the same side, both N
  switches) give no tissue current in the model.

## Run times

The model bench took 111, 127, 114 and 133 s at tt, slow, fast and skew, one corner at a time
(`-j 1`) on a machine that other jobs loaded to about six cores: 28 to 32 s for the DC grid,
19 to 26 s for each edge run and 20 to 28 s for each 234 us pulse on transistors, and a few
seconds for the fit, Icarus and the comparison. On the faulted copy inside `signoff run --only
faults` a corner took 118 to 150 s. `make model_sweep` takes about 10 s a corner and `make
model_frame` 198 to 291 s.

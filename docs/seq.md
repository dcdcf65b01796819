# Sequencer testbench and reset test

The sequencer, rtl/stim_seq.sv, is verified in Icarus by two testbenches. tb/stim_seq_tb.sv
drives it with a 1 MHz clock and feeds its outputs to the channel model, stim_channel_model,
whose parameters come from the file named by `+stim_params`. tb/stim_seq_reset_tb.sv is the
reset test. tb/run_seq.sh builds and runs both and is the seq bench of signoff/stim.toml, which
judges its two figures at tt alone (the bench has no corners):

| figure | row | limit |
|---|---|---|
| failures | seq_bench | 0 |
| reset_unknown | seq_reset | 0 |

`make seq` runs the same script by hand into build/seq. The script reads the model from
model/stim_channel.sv and its parameters from model/stim_params_tt.txt unless SEQ_MODEL and
SEQ_PARAMS name other files. It exits non-zero, and prints no figure that could pass, when a
file is missing, a testbench or the model does not compile, a simulation stops with an error or
reports one, or a figure is not printed exactly once.

## Checks of the testbench

Outputs are sampled at every falling clock edge. Each failed check prints a line beginning
with FAIL and adds one to failures.

| check | how it is judged |
|---|---|
| phase lengths | each complete pulse, from its output codes: settle 19 cycles (shorting on, busy, wake), the last settle cycle with hold as well, all off 1, cathodic 100 (pref, nch), gap 10 (pref alone), anodic 100 (pch, nref), all off 1 (wake and hold high through all of these), shorting 500 with busy alone, then idle |
| start | busy rises at the first rising edge that samples start in idle; a start while busy is ignored, so a restart shows as a wrong phase length |
| interlocks | in every cycle, never pch with nch, pref with nref, or shrt with any bridge switch |
| wake | rises only with busy, at a start taken in idle; outside a reset falls only as shorting begins |
| hold | rises 19 cycles after wake and busy, and the cathodic edge (nch) follows it by exactly 2 cycles; falls only at the same instant as wake, whether shorting or a reset takes it down, and wake never falls with hold still high |
| range | range_q takes range_sel at the accepted start and holds it through the pulse and after it, while range_sel moves during pulses |
| reset at once | at each assertion of rst_n, vddl_ok or clk_ok, the outputs 1 ps later show shorting on, busy, the bridge off and wake and hold low, and every output change carries the reset's own time; no clock edge falls in between, and the clock is stopped before clk_ok falls |
| reset held | in reset, and after release until busy falls, the outputs stay at shorting on, busy, the bridge off, and wake and hold low, so no pulse resumes, and idle follows until a start; busy falls at the 502nd rising edge after release (two synchroniser flops, then 500 shorting cycles); range_q is 0 from the reset on |
| reset coverage | each of the three sources must have hit each of the nine states (idle, settle, the last settle cycle, the two all-off cycles, cathodic, gap, anodic, shorting) |
| charge | each complete pulse: cathodic charge from the end of shorting to the middle of the gap, negative; anodic charge from the middle of the gap to the start of shorting, positive; cathodic charge within 10 % of vin x full scale x 100 us; imbalance 100 x abs(Qcath + Qanod) / abs(Qcath) at most 0.5 % |

The stimulus is directed first: a power-up reset with every flop unknown, a pulse on each range
with range_sel moved and start repeated while busy, start held high for back-to-back pulses, and
27 resets (each source in each state, with start held through every other one). Then 24 random
pulses from seed 1 follow, with random idle time, range, start width, a range_sel change and a
second start during the pulse; in about a third of them a reset from a random source falls at a
random cycle and is held for 1 to 30 cycles. Inputs change at least 10 ns from a rising edge.
vin is 1.0 V, full scale.

## Reset test

Every flop starts unknown. Each case has its own instance of the sequencer. While in reset,
start and range_sel take random 0, 1 and X values every 50 ns; after release they are known, and
the case runs 600 cycles and one pulse. An output that is X or Z at any sample adds one to
reset_unknown. The test prints no figure if the outputs were not all unknown before a reset, or
if no pulse followed its release.

| case | reset | held | clock |
|---|---|---|---|
| rst_n | rst_n falls at 0.25 us | 23 us | running |
| vddl_ok | vddl_ok falls at 0.25 us | 23 us | running |
| clk_ok | clk_ok falls at 0.25 us | 23 us | X for 20 us, then running for 3 cycles before release |
| from time zero | all three low from time zero | 20 us | running |

A reset held low from time zero gives the asynchronous clear no edge in simulation, so the
outputs of that case are X until the first rising clock edge and are sampled from then on. In
the circuit the clear acts on its level.

## Results

`signoff sim signoff/stim.toml seq --corner tt --out build/sim_seq` runs the bench with the
channel model (model/stim_channel.sv) and the model bench's fit at tt on the extracted core
(model/stim_params_tt.txt, written by `make model_params`):

| figure | value |
|---|---|
| failures | 0 |
| reset_unknown | 0 |
| pulses complete / cut by a reset | 23 / 31 |
| charge, 100 uA range, cathodic / anodic | -10.0058 / 10.0057 nC, imbalance 0.0004 to 0.0005 % |
| charge, 25 uA range, cathodic / anodic | -2.5024 / 2.5021 nC, imbalance 0.0124 % |
| run time | about 1 s |

The planted fault tests/faults/seq_dead_cycle_dropped.patch (the all-off cycle after the anodic
phase dropped) gives failures = 26 in a copy of the project with the model: every complete
pulse fails for its missing all-off cycle (23), and no reset source reaches that cycle (3).

Slips of the hold output were made by hand in copies of rtl/stim_seq.sv and run through
tb/run_seq.sh; none is kept as a planted fault. Each was caught:

| slip | failures | caught by |
|---|---|---|
| hold rises one cycle late, with the all-off cycle | 167 | phase lengths; hold 20 cycles after wake; cathodic edge 1 cycle after hold |
| hold rises with wake | 179 | phase lengths; hold 0 cycles after wake; cathodic edge 21 cycles after hold |
| hold falls one cycle early, at the all-off cycle after the anodic phase | 60 | that cycle's code; hold falling without wake |
| hold falls one cycle late, in the first shorting cycle | 85 | a ninth phase; wake falling with hold high |
| hold never falls until idle | 17,659 | shorting's code after every reset and pulse |
| hold left out of the reset | 256 (reset_unknown = 924) | reset at once; in reset; an unknown hold in the reset test |

tests/test_seq.py checks the charge measurement on tests/cases/seq_charge_source.sv, an ideal
current source whose charges are known (-10.0000 and 10.0000 nC, -2.5000 and 2.5000 nC at
balanced scales): 0.4 % of imbalance either way is read as 0.4000 % and passes, 0.8 % fails
every pulse, half the charge fails every pulse, and swapped signs fail every pulse.

Through the co-simulation with its kit receivers and buffers (`signoff sim signoff/stim.toml
blocks_seq --corner tt`), HOLD rises 2.00 us before PREF and NCH (hold_lead_us) and falls 7.5 ps
before SHORT rises (hold_fall_us).

The routed netlist of the standard-cell flow, before the hold output was added, also passed the
testbench (docs/flow.md).

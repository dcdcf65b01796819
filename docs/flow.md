# Sequencer through the standard-cell flow

stim_seq goes through the kit's stock OpenROAD flow for ihp-sg13g2 (OpenROAD-flow-scripts in
$FLOW_HOME) by `flow/run.sh`, which the `flow` bench of signoff/stim.toml runs on every landing
and `make flow` runs by hand into build/flow. The design's own settings are in flow/:

| file | sets |
|---|---|
| config.mk | rtl/stim_seq.sv read by slang; CORNERS = slow fast, so the flow repairs at both; hold margin 0.1 ns; 35 % core utilisation; clock-tree clusters of 8 and buffers every 100 um (the cells' fanout limit is 8) |
| stim_seq.sdc | 1 MHz clock with 1 ns setup uncertainty; start and range_sel 200 ns after the clock; outputs 200 ns before it into 30 fF; every input driven by an sg13g2_buf_1; rst_n, vddl_ok and clk_ok false paths (asynchronous assertion, release through the two-flop synchroniser); 5 % derate (early 0.95, late 1.05) |
| pdn.tcl | the platform's grid with its TopMetal straps at a 20 um pitch, because the platform's 75.6 um pitch does not fit a core this small |
| make_tracks.tcl, fastroute.tcl | tracks on the cells' 0.48 x 0.42 um grid, layer adjustment 0.3 |
| slack.tcl | the routed design read back at one corner alone, with the SDC and the extracted SPEF: worst setup and worst hold slack |
| figures.py | route_violations from the detailed router's metrics record, and the worse of setup and hold slack at each corner (tested by tests/test_flow.py) |

The slow corner is the kit's sg13g2_stdcell_slow_1p08V_125C Liberty, the fast corner
sg13g2_stdcell_fast_1p32V_m40C. Recovery and removal checks on the flops' asynchronous clears
are part of both slacks.

## Results

`signoff sim signoff/stim.toml flow --corner tt --out build/sim_flow` (the flow runs once; its
figures are read at the slow and fast corners), on the sequencer with its hold output:

| figure | value |
|---|---|
| route_violations | 0 |
| slack_slow_ns (hold; setup 797.9 ns) | 0.435 |
| slack_fast_ns (hold; setup 798.6 ns) | 0.151 |
| standard cells | 146, of which 27 flops (the state is recoded one-hot), besides fill |
| cell area | 2,526 um2 in a 6,477 um2 core; die 13,658 um2 |
| run time | 1 min 55 s on one core, the machine shared |

Hold, not setup, sets both slacks: the clock period is 1000 ns, and the tightest paths are
flop-to-flop hops of the counter and the synchroniser.

## Gate-level pulse

`make gate_pulse` simulates the flow's routed netlist (6_final.v) in the RTL's place in the
pulse bench at tt: the d_cosim wrapper is compiled with the netlist and the kit's cell models,
whose specify blocks Icarus cannot read. flow/cell_models.py writes a run-time copy without them
to a scratch folder, driving each delayed_X net from its pin, so the cells are zero-delay and the
co-simulation's 200 ps bridge delay stands for their timing.

Run on the extracted core, `make gate_pulse` (pulse_hi at tt, no mismatch samples), on the
netlist routed before the sequencer had its hold output; the gate-level pulse and the testbench
on the netlist have not been rerun since:

| figure | gate level | RTL (whole run) |
|---|---|---|
| imbalance_pct | 0.0014 | 0.0014 |
| residual_mv | 0.028 | 0.028 |
| droop_pct | 0.0043 | 0.0043 |
| rise_us | 0.040 | 0.040 |
| q_cath_nc | 10.003 | 10.003 |
| function_ok | 1 | 1 |

The phase edges fall on the same clock edges (cathodic 527.5 to 627.5 us, anodic 637.5 to
737.5 us, shorting again from 738.5 us). The same netlist also passes the sequencer's testbench
(tb/stim_seq_tb.sv compiled with 6_final.v and the untimed cell models in place of the RTL:
failures = 0, with the model's tt parameters), a run by hand that is not part of CI. The reset
test gave no figure on the netlist: its own validity check (every output unknown before the
reset, and a pulse after it) did not hold there, and the cause was not looked into.

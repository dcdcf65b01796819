# Run time of each bench

Wall time of one run, from the run folders of `signoff run signoff/stim.toml -j 8` on this
8-core machine, with every run of the configuration sharing the cores. Benches that use the
core simulate its extraction (172 devices, each finger apart, and 340 wiring capacitors, in
place of 48 devices), which about doubles a pulse run against the schematic. Each bench's
`minutes` in signoff/stim.toml (a run's time-out) is set from these, at most twice the
architecture's budget.

| bench | corners and samples | s a run | runs | budget (architecture) | minutes |
|---|---|---|---|---|---|
| pulse_hi | tt slow fast skew, and 4 samples at tt | 240 to 283 | 8 | 5 CPU-min a run (extracted) | 10 |
| pulse_lo | tt slow fast skew, and 4 samples at tt | 241 to 280 | 8 | 5 CPU-min a run (extracted) | 10 |
| dc | tt slow fast skew | 6.0 to 9.9 | 4 | 8 CPU-min with mc, loop, idle | 2 |
| mc | tt, 30 samples | 3.5 to 6.2 | 30 | (as dc) | 2 |
| loop | tt slow fast skew | 10.3 to 11.8 | 4 | (as dc) | 2 |
| idle | tt | 15.6 | 1 | (as dc) | 2 |
| model | tt slow fast skew | 62 to 74 (`make model`, three corners at once) | 4 | 4 CPU-min a corner | 4 |
| blocks_rppd_unit | tt, 30 samples | 0.2 | 30 | - | 1 |
| blocks_ota_offset | tt, 30 samples | 0.3 to 0.7 | 30 | - | 1 |
| faults (range ratio and loop rerun on a rebuilt layout) | as their rows | 29 in all | 2 | 15 CPU-min with seq and flow | - |

The whole run took 9 min 58 s of wall time (75.6 CPU-min), of which the spec check took 568 s
and the faults 29 s. `signoff run signoff/stim_core.toml` (DRC, LVS, extraction, the loop at
four corners and the layout fault) takes about 22 s, and `make layout` a few seconds.

Not in CI (no row uses them), each timed while sharing the cores with the others of its command:
range_change (2.0 ms transient) 465 s, reset_mid_pulse 300 s, vin_drift 325 s (`make review`
runs them at tt); edge_charge, edge_charge_5pf and edge_charge_10pct 310 to 317 s (`make
edges`); power_up_h10u and power_up_l10u 275 to 281 s, power_up_h1m and power_up_l1m 633 s,
power_up_sag 311 s at skew (`make power_up`); `make crossings` 4 min 24 s for 42 runs.

With the clock watchdog on the sequencer's clock pin, timed one bench at a time with two or
three runs sharing the machine: pulse_hi at tt 848 s (ngspice by hand on the deck that
`signoff sim` wrote, which stopped it at its 10 minutes) against 344 s without the watchdog
(docs/failures.md, entry 25), so the pulse benches tie CLKOK high and leave the watchdog out
(signoff/pending);
idle at tt 37 s; clock_stop_cath 631 s (tt) and 555 s (skew), clock_stop_anod 661 s (tt) and
590 s (skew) (`make clock_stop`, minutes = 20); blocks_wdog under a minute a corner;
blocks_seq 85 s.

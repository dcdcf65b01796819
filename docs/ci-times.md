# Run time of each bench (R11)

Wall time of one run, from the run folders of `signoff run signoff/stim.toml -j 8` on this
8-core machine (all runs in parallel, so each shares the cores); each bench's `minutes` in
signoff/stim.toml (a run's time-out) is set from these, at most twice the architecture's budget.

| bench | corners and samples | s a run | runs | budget (architecture) | minutes |
|---|---|---|---|---|---|
| pulse_hi | tt slow fast skew | 119 to 138 | 4 | 3 CPU-min each | 6 |
| pulse_lo | tt slow fast skew | 117 to 134 | 4 | 3 CPU-min each | 6 |
| dc | tt slow fast skew | 1.8 to 3.2 | 4 | 8 CPU-min with mc, loop, idle | 2 |
| mc | tt, 30 samples | 1.1 to 1.6 | 30 | (as dc) | 2 |
| loop | tt slow fast skew | 2.8 to 4.1 | 4 | (as dc) | 2 |
| idle | tt | 7.6 | 1 | (as dc) | 2 |
| faults (dc and loop rerun) | as their rows | about 5 in all | 2 | 15 CPU-min with seq and flow | - |

The whole run took 2 min 27 s of wall time (18.5 CPU-min). Not in CI (no row uses them):
review_range (2.0 ms transient), review_slope and review_reset, blocks_seq (about 45 s),
blocks_switches and blocks_vccs (a few s each).

Since the core is simulated from its extraction (build/layout/stim_core.gds: 172 devices, each
finger apart, and 330 wiring capacitors, in place of 48 devices), a pulse run takes about twice
as long: pulse_hi at tt took 197 s alone (`signoff sim signoff/stim.toml pulse_hi --corner tt
-j 1`, other jobs sharing the machine), against 110 s for the schematic in the same conditions,
so the pulse benches' `minutes` went from 6 to 8 (budget 5 CPU-min a run on the extracted core).
The whole run has not been repeated since; eight pulse runs of about 4 minutes on eight cores
add about 2 minutes of wall time to it. dc took 8.4 s at tt.
The power-up benches are not in CI either: power_up_h10u and power_up_l10u take about 2 min a
run, power_up_h1m and power_up_l1m about 6 min, power_up_sag about 2.5 min, and blocks_vddl_det
about 6 s (skew, `signoff sim`, with other runs sharing the cores).

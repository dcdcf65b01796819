# Run time of each bench

Wall time of one run, from the run folders of `signoff run signoff/stim.toml -j 6` on this
8-core machine, with every run of the configuration sharing six of the cores. Benches that use
the core simulate its extraction (172 devices, each finger apart, and 340 wiring capacitors, in
place of 48 devices), which about doubles a pulse run against the schematic. Each bench's
`minutes` in signoff/stim.toml (a run's time-out) is set from these, at most twice the
architecture's budget.

| bench | corners and samples | s a run | runs | budget (architecture) | minutes |
|---|---|---|---|---|---|
| pulse_hi | tt slow fast skew, and 4 samples at tt | 261 to 289 | 8 | 5 CPU-min a run (extracted) | 10 |
| pulse_lo | tt slow fast skew, and 4 samples at tt | 251 to 282 | 8 | 5 CPU-min a run (extracted) | 10 |
| dc | tt slow fast skew | 6 to 9 | 4 | 8 CPU-min with mc, loop, idle | 2 |
| mc | tt, 30 samples | 3 to 6 | 30 | (as dc) | 2 |
| loop | tt slow fast skew | 10 to 12 | 4 | (as dc) | 2 |
| idle | tt | 27 | 1 | (as dc) | 2 |
| model | tt slow fast skew | 53 to 65; 111 to 150 on the row and pixel (one run at a time, shared machine, docs/model.md) | 4 | 4 CPU-min a corner | 8 |
| seq | once (no corners) | under 1 | 1 | 15 CPU-min with flow and faults | 2 |
| flow | once (no corners) | 67 | 1 | (as seq) | 5 |
| blocks_wdog | tt slow fast skew | 2 to 3 | 4 | - | 2 |
| blocks_rppd_unit | tt, 30 samples | under 1 | 30 | - | 1 |
| blocks_ota_offset | tt, 30 samples | under 1 | 30 | - | 1 |
| faults (range ratio and loop rerun on a rebuilt layout, the seq bench on the patched RTL) | as their rows | 31 in all | 3 | (as seq) | - |

The whole run took 16 min 5 s of wall time (82.5 CPU-min), of which the spec check took 933 s
and the faults 31 s. With all eight cores (`.ci/run`) the pulse runs share more of them; the
closing note of each change gives CI's own time. `signoff run signoff/stim_core.toml` (DRC, LVS,
extraction, the loop at four corners and the layout fault) takes about 22 s, and `make layout`
a few seconds.

Not in CI (no row uses them), each timed while sharing the cores with the others of its command:
range_change (2.0 ms transient) 465 s, reset_mid_pulse 300 s, vin_drift 325 s (`make review`
runs them at tt); edge_charge, edge_charge_5pf and edge_charge_10pct 310 to 317 s (`make
edges`); `make crossings` 4 min 24 s for 42 runs. The power-up benches, which now carry the
clock watchdog, at skew: power_up_h10u 510 s, power_up_l10u 520 s and power_up_sag 566 s (`make
power_up`, five at once), power_up_h1m 1345 s and power_up_l1m 1519 s (two at once beside a
whole run; minutes = 40 for these two, 20 for the other three).

With the clock watchdog on the sequencer's clock pin, timed one bench at a time with two or
three runs sharing the machine: pulse_hi at tt 848 s (ngspice by hand on the deck that
`signoff sim` wrote, which stopped it at its 10 minutes) against 344 s without the watchdog
(docs/failures.md, entry 25), so the pulse benches tie CLKOK high and leave the watchdog out
(signoff/pending);
clock_stop_cath 631 s (tt) and 555 s (skew), clock_stop_anod 661 s (tt) and 590 s (skew) (`make
clock_stop`, minutes = 20); blocks_seq 85 s.

Benches of the pixel and its row, timed by hand while the machine was shared: wake_hi and wake_lo
(ten extracted pixels each on held VINs, power-up, 500 us asleep, then the whole pulse from WAKE
to the first microsecond of shorting) from `signoff sim signoff/stim.toml wake_hi wake_lo
--corner tt,slow,fast,skew -j 2`, two runs at once beside other workers' simulations (load 4 to
7), 25 min 15 s in all:

| bench | tt | slow | fast | skew |
|---|---|---|---|---|
| wake_hi | 5 min 1 s | 9 min 8 s | 5 min 8 s | 6 min 31 s |
| wake_lo | 5 min 6 s | 8 min 44 s | 4 min 30 s | 5 min 4 s |

Their `minutes` is 18, twice the slowest. Before the held VIN they stopped 20 us into the cathodic
phase and took 3 min 44 s for wake_lo at slow alone. blocks_pixel_hold takes under a second a
corner. idle (the channel, two more rows and four pixels) 88 s
at tt; blocks_gate_load under a second. The array bench (`make array`, outside CI) with 32
pixels took 2 h 43 min at slow on one core, the last 35 minutes beside a clean-clone CI run
(docs/array.md). Its eight-pixel form before it took 1670 s at tt and 2597 s at slow, run
together.

## Clean-clone CI

`.ci/run` on a fresh clone of commit baf1503 (the drawn tile) took 26 min 5 s (1565 s) and ended
SIGNOFF PASS on both configurations: pytest 97 tests in 11 s, the spec check of stim.toml 1262
s, its faults 239 s and stim_pixel.toml (DRC, LVS, LEF and extraction of the tile and the strip
of four, the loop at four corners, the layout fault) about 90 s. The 32-pixel array bench ran
beside it at the lowest priority (nice 19), holding a core only where the run left one idle.
Each bench's wall time a run, from the run folders' command and log times:

| bench | runs | s a run | minutes |
|---|---|---|---|
| pulse_hi | 4 corners, 4 samples at tt | 261 to 311 | 15 |
| pulse_lo | 4 corners, 4 samples at tt | 260 to 311 | 15 |
| wake_hi | 4 corners | 160 (skew) to 391 (fast) | 18 |
| wake_lo | 4 corners | 150 (tt) to 374 (fast) | 18 |
| idle | 4 corners | 338 to 407 | 15 |
| model | 4 corners | 99 to 122 | 8 |
| flow | once | 88 | 5 |
| loop | 4 corners | 23 to 26 | 2 |
| dc | 4 corners | 9 to 10 | 2 |
| mc | 30 samples at tt | 7 to 10 | 2 |
| blocks_wdog | 4 corners | 10 to 11 | 2 |
| seq, blocks_rppd_unit, blocks_ota_offset | once, 30, 30 | 1 or less | 2, 1, 1 |

The earlier run of commit c29ec3a (the drawn core, before the tile) took 28 min 20 s on an idle
machine, with the spec check at 1372 s and the faults at 277 s.

The spec check starts its runs in the order of its rows, the locked ones first, so the eight
mismatch samples of the pulse benches (own rows) start last and end the check. The idle bench,
100 us of five extracted channels' worth of devices (9,366 circuit equations), took 334 s alone at
tt on an idle machine (11,228 time points, 3.4 Newton iterations a point, two thirds of the time
in the devices' load), against the 88 s recorded above for an earlier form of it, both on the
drawn core. What made it slower was not found.

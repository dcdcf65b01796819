# Array bench

`benches/array.sp` runs one stim_row and 32 pixels through one full-scale pulse on the 100 uA
range, all from one sequencer (stim_seq through d_cosim, CLKOK tied high by a kit tie cell as in
the pulse benches). Every row line carries 32 pixels: the switch, range, shorting and wake lines
as well as the bias lines VBP, VCP, VCN, VBPS and VNS. Eight pixels are whole stim_pixel
instances and 24 are reduced to what the row's lines see (`benches/inc/array_pixel.inc`).

Each whole pixel holds its VIN on 2 pF behind 10 kOhm from its own source, drives its own
electrode model with 1 pF of wiring on CH and REF, and takes VDDH through a 0 V probe of its own.
Their codes are deck parameters (VIN = code x 1.0 V / 255):

| pixel | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| code (code0 to code7) | 1 | 2 | 4 | 16 | 64 | 128 | 255 | 255 |

The parameter code_min raises every code to at least its value, so `--at code_min=255` runs all
eight at full scale.

A reduced pixel carries every device of a pixel on the row's lines, with the levels and currents
of a pixel at full scale:

| part | in the reduced pixel |
|---|---|
| stim_mirror, stim_sink, stim_hbridge, stim_short | instances of the blocks (schematics) |
| OTA, bias side | XMSA, XMSS, XMT1, XMT2, XMB1, XMB2 and their diodes XMNB, XMNCB; XMSM and XMSO as gate loads on WAKE and WAKEB |
| OTA, input pair | XM1, XM2 with gates on SENSE and drains at VSS, as the tail's load |
| range set | XSF1, XSF0, XSS1, XSS0 and the four range units, as in stim_rset |
| parking | XMPKS, XMPK, as in stim_rset |
| M_SET | 10 kOhm of rppd (two range units in parallel) and a 10u/0.5u nMOS switch on WAKE |
| load | its own electrode model, 1 pF on CH and on REF |

In M_SET's place the pixel carries the current that VDDH less the mirror's input drop drives
through 20 kOhm of rppd. It is about 100 uA at tt while awake, with the top of the range leg
near 1.0 V as at VIN = 1.0 V, and the parked 10 nA asleep. The OTA's fold, its own mirror, output
stage and compensation are left out, so the reduced pixel has no loop, and its current follows
VDDH and rppd rather than a VIN. Its blocks are schematics without the drawn core's wiring. The
deck prints the first reduced pixel's tissue current 50 us into the cathodic phase
(reduced_ua).

The kit devices that stood for 24 pixels' switch gates in the eight-pixel bench are gone,
because the reduced pixels now carry those gates. The lines' wire estimates along 32 pixels
(0.8 pF each on the switch, range, shorting and wake lines) stay. The bias lines carry no wire
estimate along the row.

The timing is that of pulse_hi. START comes at 506 us, WAKE rises about 21 us before the
cathodic edge, the cathodic phase starts at 527.5 us and the anodic one at 637.5 us, and
shorting begins again at 738.5 us, where WAKE falls. The residual is read 500 us later.

    make array
    # runs: signoff sim signoff/stim.toml array --corner tt,slow --samples 0 -j 2 --out build/array

`make array` needs `make cosim` and `make layout` and runs them first. No row uses the bench, so
`signoff run` does not run it.

## Measurement

`benches/inc/array_measure.inc` takes its landmarks from the logic alone (the sequencer's WAKE,
NCH, PCH and SHORT at half VDDL). For each bias line it prints the largest distance from the
line's level 1 us before WAKE, over a window from WAKE to 30 us into the shorting after the
anodic phase (vbp_dev_mv, and so on), and the time of that largest distance after WAKE
(vbp_dev_us). The times of the cathodic edge and of shorting after WAKE are printed as
cathodic_us and shorting_us. For each whole pixel it runs pulse_measure.inc on that pixel's
electrode and prints the specification's imbalance, residual and rise, and the net charge, the
tissue current integrated over the cathodic and anodic windows together, in pC, negative when the
cathodic charge is larger. The limit on the bias lines (own, not locked) is 50 mV on VBP, VCP
and VCN with 32 pixels switching at full scale, at tt and slow.

## Figures

Each figure below is from `signoff sim signoff/stim.toml array --corner tt --samples 0` (the
run folder's run.log), with stim_core's extraction in the whole pixels and the other blocks'
schematics. "Before" is the same deck on the channel before the bias repair (80u/1u and 40u/1u
cascodes, no decoupling in the pixel); "after" is the channel with the 20u/0.5u cascodes and
each pixel's 1.36, 1.36 and 2.04 pF on VBP, VCP and VCN, the reduced pixels carrying the same
capacitors. Both at tt, the eight whole pixels at codes 1, 2, 4, 16, 64, 128, 255 and 255.

| bias line, largest move from WAKE to 30 us into shorting | before, tt | after, tt | after, slow | limit |
|---|---|---|---|---|
| VBP, mV (vbp_dev_mv) | 313.7, at the sleep | 26.6, 23 ns after WAKE | 22.3, 26 ns after WAKE | 50 |
| VCP, mV (vcp_dev_mv) | 225.3, 15 ns after WAKE | 12.6, 13 ns after WAKE | 9.4, 13 ns after WAKE | 50 |
| VCN, mV (vcn_dev_mv) | 587.4, at the anodic edge | 21.3, 49 ns after WAKE | 17.6, 48 ns after WAKE | 50 |

| pixel | code | imbalance, %, before / after (tt) | net charge, pC, before / after (tt) | rise, us, before / after (tt) | imbalance, %, after (slow) | net charge, pC, after (slow) | rise, us, after (slow) |
|---|---|---|---|---|---|---|---|
| 0 | 1 | 0.642 / 0.427 | -0.258 / -0.171 | 1.839 / 0.851 | 0.382 | -0.169 | 0.713 |
| 1 | 2 | 0.332 / 0.226 | -0.265 / -0.180 | 0.426 / 0.524 | 0.204 | -0.180 | 0.442 |
| 2 | 4 | 0.174 / 0.123 | -0.276 / -0.195 | 0.324 / 0.321 | 0.111 | -0.196 | 0.274 |
| 3 | 16 | 0.0514 / 0.0403 | -0.324 / -0.254 | 0.162 / 0.130 | 0.0370 | -0.259 | 0.128 |
| 4 | 64 | 0.0175 / 0.0152 | -0.440 / -0.381 | 0.074 / 0.068 | 0.0144 | -0.403 | 0.065 |
| 5 | 128 | 0.0109 / 0.0099 | -0.549 / -0.496 | 0.054 / 0.051 | 0.0096 | -0.537 | 0.047 |
| 6, 7 | 255 | 0.0052 / 0.0025 | -0.520 / -0.250 | 0.041 / 0.038 | 0.0013 | +0.150 | 0.039 |

The slow run is `signoff sim signoff/stim.toml array --corner slow --samples 0 -j 1 --out
build/array` on the channel of this page (extracted core in the whole pixels), read from its
run.log. It took 2 h 43 min of one core (00:01 to 02:44), the last 35 minutes beside a
clean-clone CI run. At slow the two full-scale pixels give 0.0013 % and +0.15 pC, where pulse_hi
alone at slow gives 0.0018 % in the whole run; the largest residual of the eight is 0.035 mV, the
largest droop 0.027 % (code 1), the row draws 18.11 uA between pulses and each pixel asleep
0.0695 uA, and the reduced pixels carry 95.7 uA in the cathodic phase. The lines' largest moves
come at WAKE as at tt. The bench's own function_ok reads 1 for the two full-scale pixels and 0 for
the six below, since it asks for a phase charge within 15 % of full scale's.

After the repair the full-scale pixels give the figures of pulse_hi alone at tt (0.0025 %, -0.25
pC, 0.039 us), so 32 pixels switching together no longer move them. The low codes' imbalance is
their net charge of about -0.17 to -0.25 pC over a small phase charge (docs/design.md, net charge
of a pulse); the specification's imbalance rows are at full scale. The largest residual of the
eight is 0.027 mV, the row draws 18.95 uA between pulses and each pixel asleep 0.0746 uA.
The reduced pixels carry 103 uA in the cathodic phase (reduced_ua).

The eight-pixel bench before it (8 whole pixels, the switch gates of 24 more as kit devices,
measured from the cathodic edge) gave 1.00, 8.79 and 305 mV on VBP, VCP and VCN at tt.

## On the drawn tile

The same deck with the eight whole pixels simulated from the drawn tile's extraction (`signoff
sim signoff/stim.toml array --corner tt --samples 0 --out build/array_tile`, the tile of commit
40da1e6, which later commits do not change, and the simulator options of that commit, without
rshunt and cshunt), read from its run.log. It took 1 h 49 min of wall time on one core, of which
32 min paused for a clean-clone run and the rest partly at the lowest priority beside others.

| bias line, largest move from WAKE to 30 us into shorting, tt | drawn core, after the repair | drawn tile | limit |
|---|---|---|---|
| VBP, mV (vbp_dev_mv) | 26.6, 23 ns after WAKE | 30.8, 139 ns after WAKE | 50 |
| VCP, mV (vcp_dev_mv) | 12.6, 13 ns after WAKE | 12.6, 13 ns after WAKE | 50 |
| VCN, mV (vcn_dev_mv) | 21.3, 49 ns after WAKE | 17.0, 49 ns after WAKE | 50 |

| pixel | code | imbalance, %, core / tile | net charge, pC, core / tile | rise, us, core / tile |
|---|---|---|---|---|
| 0 | 1 | 0.427 / 0.362 | -0.171 / -0.144 | 0.851 / 0.681 |
| 1 | 2 | 0.226 / 0.195 | -0.180 / -0.154 | 0.524 / 0.450 |
| 2 | 4 | 0.123 / 0.108 | -0.195 / -0.170 | 0.321 / 0.270 |
| 3 | 16 | 0.0403 / 0.0364 | -0.254 / -0.229 | 0.130 / 0.126 |
| 4 | 64 | 0.0152 / 0.0142 | -0.381 / -0.358 | 0.068 / 0.066 |
| 5 | 128 | 0.0099 / 0.0094 | -0.496 / -0.470 | 0.051 / 0.050 |
| 6, 7 | 255 | 0.0025 / 0.0011 | -0.250 / +0.110 | 0.038 / 0.040 |

On the tile the largest residual of the eight is 0.029 mV, the row draws 18.95 uA between pulses
and each pixel asleep 0.0746 uA, and the reduced pixels (schematics, as before) carry 103 uA in
the cathodic phase. VBP's largest move grew from 26.6 to 30.8 mV and now comes 139 ns after WAKE;
every line stays inside its 50 mV. The slow corner was not run on the tile.

## Not run

The slow corner of the 32-pixel bench before the repair was stopped after nearly three hours to
free the machine and not run again; the one after the repair is above.
With all eight whole pixels at full scale (`--at code_min=255`, tt, before the repair) the lines
moved 301.1, 225.3 and 612.5 mV, close to the run at mixed codes; that run was not repeated after
the repair. Fast and skew, the 25 uA range, mismatch samples and the core's
schematic were not run. The clock watchdog is left out, as in the pulse benches.


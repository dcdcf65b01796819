# Array bench

`benches/array.sp` runs one stim_row driving eight stim_pixel instances through one full-scale
pulse on the 100 uA range, all eight from one sequencer (stim_seq through d_cosim, CLKOK tied
high by a kit tie cell as in the pulse benches). Pixel k holds VIN = k/7 V (pixel 0 at exactly
0 V) on 2 pF behind 10 kOhm and drives its own electrode model with 1 pF of wiring on CH and
REF. The row's lines also carry the gates of 24 more pixels as kit devices, 24 times a pixel's
devices on each line (benches/blocks/gate_load.sp), and the wire along 32 pixels. Started
unpowered, the run converged with the devices in place, so row_load.inc's capacitors were not
needed. Each pixel's VDDH comes through a 0 V probe of its own, and the row has its own VDDH,
which also feeds IBIAS.

The timing is that of pulse_hi: START at 506 us, cathodic from 527.5 us, anodic from 637.5 us,
shorting again from 738.5 us, and the residual read 500 us later.

    make array
    # runs: signoff sim signoff/stim.toml array --corner tt,slow --samples 0 -j 2 --out build/array

`make array` needs `make cosim` and `make layout` and runs them first. No row uses the bench, so
`signoff run` does not run it.

## Figures

Every figure below is from one `make array` run (build/array/spec/array/{tt,slow}/run.log).
The signoff configuration simulates stim_core's extraction, so these are extracted-core
figures. The other blocks are their schematics. Corners are tt (tt, 3.3 V, 27 C, VDDL 1.2 V) and
slow (ss, 3.0 V, 0 C, rppd bcs, VDDL 1.08 V).

| pixel | VIN, V | imbalance, %, tt / slow | residual, mV, tt / slow | net charge, pC, tt / slow |
|---|---|---|---|---|
| 0 | 0 | (80.9 / 81.5) | 0.0046 / 0.0044 | -0.881 / -0.802 |
| 1 | 1/7 | 0.0257 / 0.0245 | 0.0022 / 0.0027 | -0.368 / -0.391 |
| 2 | 2/7 | 0.0156 / 0.0150 | 0.0058 / 0.0070 | -0.445 / -0.479 |
| 3 | 3/7 | 0.0119 / 0.0115 | 0.0095 / 0.0115 | -0.509 / -0.551 |
| 4 | 4/7 | 0.0099 / 0.0096 | 0.0133 / 0.0160 | -0.564 / -0.613 |
| 5 | 5/7 | 0.0085 / 0.0081 | 0.0171 / 0.0207 | -0.609 / -0.648 |
| 6 | 6/7 | 0.0071 / 0.0061 | 0.0212 / 0.0259 | -0.607 / -0.584 |
| 7 | 1.0 | 0.0052 / 0.0031 | 0.0257 / 0.0320 | -0.520 / -0.350 |

| figure | name printed | tt | slow |
|---|---|---|---|
| VIN = 0 pixel, net charge through the tissue, pC | net_pc_0 | -0.881 | -0.802 |
| largest residual of the eight, mV | residual_max_mv | 0.0257 | 0.0320 |
| VBP, largest excursion over the pulse, mV | vbp_dev_mv | 1.00 | 0.25 |
| VCP, largest excursion over the pulse, mV | vcp_dev_mv | 8.79 | 7.67 |
| VCN, largest excursion over the pulse, mV | vcn_dev_mv | 305 | 271 |
| row between pulses, VDDH and VDDL, IBIAS included, uA | row_ua | 18.95 | 18.11 |
| each pixel between pulses, asleep, from VDDH, uA | pixel_ua_0 to pixel_ua_7 | 0.0746 | 0.0695 |
| eight pixels together between pulses, uA | pixels_ua | 0.597 | 0.556 |
| wall time of the run, s | | 1670 | 2597 |

The two runs shared the machine with each other and with other simulations. The bench's
`minutes` (90) is about twice the slow run.

## What the figures mean

The imbalance and the residual are the specification's, taken by pulse_measure.inc on each
pixel's electrode in turn (benches/inc/array_measure.inc). The net charge is the tissue current
integrated over the cathodic and anodic windows together, negative when the cathodic charge is
larger. It is close to -0.5 pC at every code, so the imbalance grows toward the low codes, where
the phase charge is small. The worst pixel that carries a programmed current (VIN = 1/7 V, 1.4 nC
a phase) stays at 0.026 %, against the specification's 0.5 %. The VIN = 0 pixel carries no
programmed current, so its imbalance (in brackets) divides by its own edge charge and means
nothing. Its net charge of -0.88 pC (tt) comes from the bridge's switching edges, because the
cathodic window holds -1.09 pC and the anodic window +0.21 pC.

At full scale the array changes little against one channel on its own. pulse_hi at tt (`signoff
sim signoff/stim.toml pulse_hi --corner tt --samples 0`, extracted core) gives 0.0050 % and
-0.50 pC net, where the array's VIN = 1.0 V pixel gives 0.0052 % and -0.52 pC. Its residual is
0.0258 mV against the array's 0.0257 mV.

A bias line's excursion is the largest distance from its level 1 us before the cathodic edge,
from that edge to the start of shorting after the anodic phase. VCN, the sinks' cascode gate,
moves most because all eight bridges switch at once. The waveforms of the same deck at tt, written
out by hand with ngspice's write command, show VCN rising at each phase's start and falling at
its end, and back within 3 mV of its level about 3 us later. Because the full-scale pixel's net
charge is within 0.02 pC of pulse_hi's, the excursion costs the balance little at eight pixels.
A row of 32 pixels switching together would kick VCN harder, and was not simulated.

Between pulses means 480 to 500 us into the shorting that follows the pulse, the 20 us before the
residual is read. The pixels are asleep there and the row's bias stays on.

## Not run

The fast and skew corners, the 25 uA range, mismatch samples and the core's schematic
(`--schematic`) were not run. The clock watchdog is left out, as in the pulse benches, and the 24
pixels beyond the eight carry only their gates.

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

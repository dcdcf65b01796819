# Alpen-Stim stimulator channel, IHP SG13G2: datasheet

Alpen-Stim is one channel of a charge-balanced biphasic current stimulator, hard IP for a
subretinal imaging chip. A pixel voltage VIN of 0 to 1.0 V sets a current of 0 to 25 uA or 0 to
100 uA. One current sink under an H-bridge drives it into a Pt-black electrode, first cathodic,
then anodic, and a shorting switch ties both electrodes to VDDH between pulses. Because both
phases draw the same sink, their amplitudes match by construction, and mirror or resistor errors
move both phases together. A SystemVerilog sequencer times each pulse from a 1 MHz clock.

The IP is delivered as hand-written SPICE subcircuits (spice/), the drawn pixel tile with its LEF
(layout/, a Magic script from the kit's device generators), the sequencer's RTL with its flow scripts (rtl/,
flow/), and a real-number SystemVerilog model for array simulation (model/).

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
 VIN -> stim_ota (+), (-) <- SENSE
 IBIAS -> stim_bias -> VBP VCP VCN
 PCH PREF NCH NREF SHORT RANGE (VDDL) -> stim_lvlshift x6 -> VDDH gates
 VDDL -> stim_vddl_det (VDDH domain) -> forces every shifter's output, VGOOD
 CLK -> stim_wdog (VDDL domain) -> CLKOK
 CLK RST_N START RANGE_SEL VGOOD CLKOK -> stim_seq -> PCH PREF NCH NREF SHORT RANGE WAKE BUSY HOLD
```

The OTA holds the top of the selected rppd range leg (10 kOhm or 40 kOhm) at VIN through a
sense switch that carries no current, so M_SET carries Iref = VIN / R. The pMOS mirror copies
Iref into the nMOS sink, the only current source the electrode sees. The stim_core cell (OTA,
range set, mirror, sink and H-bridge) is drawn; the bias, level shifters, shorting switch,
VDDL-absent detector and clock watchdog are schematic cells.

## Pins

stim_channel (analog top, one stim_row and one stim_pixel; an array uses one stim_row a row of
pixels, whose 3.3 V lines RNG, RNGB, PCHB, PREFB, NCH, NREF, SHB, WAKE, WAKEB and bias lines VBP,
VCP, VCN, VBPS, VNS reach every stim_pixel of the row):

| pin | direction | domain | function |
|---|---|---|---|
| VDDH | supply | 3.3 V | switches, mirrors, OTA, bias, shifters' output side, detector |
| VDDL | supply | 1.2 V | shifters' input side |
| VSS | ground | | |
| VIN | input | 0 to 1.0 V | pixel voltage; sets the amplitude |
| IBIAS | input | VDDH | 5 uA into the pin |
| RANGE | input | VDDL | 1: 100 uA full scale, 0: 25 uA |
| PCH, PREF, NCH, NREF | input | VDDL | bridge switches, active high (cathodic: PREF and NCH; anodic: PCH and NREF) |
| SHORT | input | VDDL | electrode shorting, active high |
| CH, REF | analog | VDDH | electrode and return electrode |
| VGOOD | output | VDDL | VDDL present; into the sequencer's reset |
| WAKE | input | VDDL | pixel awake, active high; from the sequencer's wake |

stim_seq (RTL, VDDL domain) and stim_wdog (schematic, VDDL domain):

| pin | direction | function |
|---|---|---|
| clk | input | 1 MHz |
| rst_n | input | reset, active low, asynchronous assertion, release through a two-flop synchroniser |
| vddl_ok | input | from VGOOD; a reset like rst_n |
| clk_ok | input | from stim_wdog's CLKOK; a reset like rst_n |
| start | input | starts a pulse when seen in idle; a start while busy is ignored |
| range_sel | input | range for the next pulse, latched with start |
| pch, pref, nch, nref, shrt, range_q | output | to the channel's PCH, PREF, NCH, NREF, SHORT, RANGE |
| busy | output | from start to the end of the shorting interval |
| wake | output | to the channel's WAKE: high from the cycle after start until shorting begins |
| hold | output | to the imaging pixels' sample switches: high from the last settle cycle, 2 us before the cathodic edge, until shorting begins; its rising edge is the sampling instant of VIN |
| stim_wdog CLK, CLKOK | input, output | clock in; clock good, low when no clock edge came for a few cycles |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDH | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| VIN | 0 | | 1.0 | V |
| IBIAS | | 5 | | uA |
| clock | | 1 | | MHz |
| electrode (specification's model) | | 10 kOhm in series with 20 nF parallel to 10 MOhm | | |
| wiring on CH and REF | | 1 | | pF each |

The four corners of the characterisation are tt (tt devices, 3.3 V, 27 C, VDDL 1.2 V), slow (ss,
3.0 V, 0 C, low rppd sheet resistance, VDDL 1.08 V), fast (ff, 3.6 V, 85 C, high rppd, VDDL
1.32 V) and skew (sf, 3.6 V, 0 C, VDDL 1.08 V).

## Electrical characteristics

Minimum, typical (tt) and maximum over the four corners. Unless a row says otherwise, each
figure is from the whole sign-off run (`signoff run signoff/stim.toml` on commit beade5d, its
run folders and values.csv), with the pixel simulated from its drawn tile's extraction
(capacitance only) and the other cells from their schematics with estimated wire loads. Full scale is VIN = 1.000 V.

| parameter | condition | min | typ | max | unit | run |
|---|---|---|---|---|---|---|
| full-scale current | 100 uA range | 89.99 | 100.06 | 111.62 | uA | dc |
| full-scale current | 25 uA range | 22.51 | 25.013 | 27.90 | uA | dc |
| range ratio | | 3.9985 | 4.0003 | 4.0004 | | dc |
| INL | 100 uA range | 0.006 | 0.012 | 0.072 | % FS | dc |
| INL | 25 uA range | 0.005 | 0.033 | 0.151 | % FS | dc |
| current at VIN = 0 | 100 / 25 uA range | 0.48 / 0.12 | 0.70 / 0.18 | 2.96 / 0.88 | nA | dc |
| charge imbalance | 100 uA range, full scale | 0.0003 | 0.0018 | 0.0113 | % | pulse_hi |
| charge imbalance | 25 uA range, full scale | 0.0118 | 0.0118 | 0.0151 | % | pulse_lo |
| cathodic phase charge | 100 uA range, full scale | 9.00 | 10.008 | 11.16 | nC | pulse_hi |
| residual double-layer voltage | 500 us after shorting begins, 100 / 25 uA | 0.025 / 0.0046 | 0.029 / 0.0056 | 0.041 / 0.0066 | mV | pulse_hi, pulse_lo |
| droop over a phase | 100 uA range | 0.0101 | 0.0153 | 0.0304 | % | pulse_hi |
| rise to 90 % and settled | 100 / 25 uA range | 0.035 / 0.059 | 0.040 / 0.067 | 0.043 / 0.074 | us | pulse_hi, pulse_lo |
| loop phase margin | 100 / 25 uA, VIN 0.05 to 1.0 V | 88.8 / 87.4 | 89.6 / 88.3 | 90.2 / 89.2 | deg | loop |
| shorting switch resistance | each | 404 | 511 | 688 | Ohm | model (fit of the dc grid) |
| supply current between pulses | VIN = 0, VDDH and VDDL, clock watchdog included, pixel asleep | 19.35 | 20.22 | 21.05 | uA | idle |
| pixel asleep | from VDDH, VIN = 0 and 1.0 V, both ranges | 0.070 | 0.075 | 0.085 | uA | idle |
| row between pulses | bias, seven shifters, detector, IBIAS included | 18.11 | 18.95 | 19.88 | uA | idle |
| charge a wake draws from VIN | WAKE to the sampling instant, through 10 kOhm and a sample switch, codes 1 to 255 | 0.034 | 0.038 | 0.044 | pC | wake_hi, wake_lo |
| VIN moved after the sampling instant | 2 pF passive hold, to the end of the anodic phase, codes 1 to 255 | 0.155 | 0.432 | 0.580 | mV | wake_hi, wake_lo |
| full-scale sigma / mean | 30 mismatch samples, 100 / 25 uA | | 0.19 / 0.32 | | % | mc (tt) |
| range ratio under mismatch | 30 samples | 3.9861 | | 4.0132 | | mc (tt) |
| imbalance under mismatch | 4 samples, 100 / 25 uA | 0.0005 / 0.0114 | | 0.0031 / 0.0124 | % | pulse_hi, pulse_lo (tt) |
| VDDL-absent threshold | VDDL falling | 0.629 | 0.753 | 0.843 | V | blocks_vddl_det (schematic) |
| VDDL-absent threshold | VDDL rising | 0.712 | 0.812 | 0.892 | V | blocks_vddl_det (schematic) |
| clock-loss trip | after the last clock edge, clock stopped high / low | 5.60 / 5.33 | 5.89 / 5.48 | 5.91 / 5.79 | us | blocks_wdog (schematic) |
| clock watchdog current | clock running | 0.80 | 0.90 | 0.95 | uA | blocks_wdog (schematic) |
| model against transistors | phase charge at full scale, 100 / 25 uA | 0.0037 / 0.0052 | 0.0037 / 0.0055 | 0.0055 / 0.0058 | % | model |

The VDDL-absent thresholds are from `signoff sim signoff/stim.toml blocks_vddl_det --corner
tt,slow,fast,skew` (not part of the whole run); the rest are from the whole run. The wake rows'
VIN move is largest at slow (0.580 mV, signoff/pending, the VIN pin's current at slow) and
0.506 mV at fast.

Imbalance figures below about 0.002 % lie at the level of the transient's own numerical error:
tying the sequencer's CLKOK high through a kit cell in place of a direct connection moved the
100 uA range's figure at fast from 0.0005 to 0.00003 % and the mismatch samples' by up to
0.0013 %, with every other figure unchanged to the digits shown.

A run named model is the model bench of the same whole run: its fit of the DC grid of the
channel (extracted pixel) at each corner. A run named blocks_* is `signoff sim
signoff/stim.toml BENCH --corner tt,slow,fast,skew` on the block's schematic alone.

The amplitude follows the rppd sheet resistance, which the kit moves by about 10 % at its
corners; the IP makes no claim on absolute accuracy. Typical is the tt corner, not a mean over
samples. The rppd unit's sigma / mean is 0.087 % and the OTA's input offset sigma 1.02 mV (30
mismatch samples at tt, blocks_rppd_unit and blocks_ota_offset, schematic).

![DC transfer](transfer.png)

## Power of a pixel in an array

Between pulses a pixel sleeps and the row's blocks are shared by its 32 pixels. At tt a pixel
then costs 0.075 uA of its own and 18.95 / 32 = 0.59 uA of its row, 2.2 uW at 3.3 V (idle, tt).
A full-scale pulse on the 100 uA range at 20 Hz adds the phases' own 100 uA x 3.3 V x 200 us x
20 Hz = 1.3 uW, and the 222 cycles awake, with the OTA's 33 uA and M_SET's branch and its copy
(2 x 100 uA), another 3.4 uW: about 7 uW a pixel at full scale, 7 mW for 32 x 32 pixels. These
are hand calculations from idle and blocks_vccs at tt (schematic OTA current). The array bench
(docs/array.md, `make array`, tt on the drawn tile) measures a row of 32 pixels between pulses
at 18.95 uA for the row and 0.0746 uA a pixel at tt, and the bias lines' largest move with all of
them pulsing at 30.8 mV (VBP), against 50 mV.

## Pulse timing

The sequencer counts clock cycles from the first rising edge that sees START in idle:

| state | cycles | switches on | notes |
|---|---|---|---|
| idle | - | shorting | busy low |
| settle | 20 | shorting | range latched from range_sel; the loop settles on it |
| dead | 1 | none | |
| cathodic | 100 | P_REF, N_CH | current from REF through the tissue into CH |
| gap | 10 | P_REF | REF held at VDDH, so the anodic edge starts like the cathodic one |
| anodic | 100 | P_CH, N_REF | |
| dead | 1 | none | |
| shorting | 500 | shorting | busy stays high; then idle |

```
 clk    _|‾|_|‾|_ ... _|‾|_|‾|_ ... _|‾|_ ... _|‾|_ ... _|‾|_|‾|_ ... _|‾|_
 start  _|‾‾‾|______________________________________________________________
 busy   ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_
 wake   ___|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________
 hold   ________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________
 shrt   ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_________________________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 pref   ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________________
 nch    ___________________|‾‾‾‾‾‾‾‾‾‾‾‾‾|_____________________________________
 pch    _________________________________________|‾‾‾‾‾‾‾‾‾‾‾|_________________
 nref   _________________________________________|‾‾‾‾‾‾‾‾‾‾‾|_________________
               settle 20  dead  cathodic 100  gap 10  anodic 100  dead  shorting 500
```

wake rises with busy, and hold at the edge that begins the last settle cycle, 19 cycles later;
both fall as shorting begins. A whole pulse lasts 732 cycles from START to the fall of busy. One
full-scale pulse on the 100 uA range at tt (pulse_hi, extracted core): tissue current and
double-layer voltage.

![Full-scale pulse](pulse.png)

## Interface requirements

- VIN is sampled at the rising edge of the sequencer's hold, the clock edge that begins the last
  settle cycle (19 us after WAKE, 2 us before the cathodic edge). Until then the imaging pixel
  must drive VIN through its output impedance: a wake draws up to 0.059 pC through the pin, which
  10 kOhm onto 2.2 pF (a 22 ns time constant) returns long before the sampling instant. From the sampling instant to the end of the
  anodic phase the pixel holds VIN on its own capacitance, and the channel moves a 2 pF hold by at
  most 0.58 mV at codes 1 to 255 (wake_hi, wake_lo, four corners; the worst at slow, full
  scale, where the pin draws a few pA). hold falls as shorting begins, when the pixel may track
  again. A pixel that samples at START instead takes the wake's charge on its hold: at tt its VIN
  stood 16.0 mV higher at the cathodic edge at code 1 and 22.7 mV at full scale, and a code-1
  pulse carried 4.9 times its charge over the first 20 us of the cathodic phase (wake_hi with the
  hold moved to 1 us before WAKE, by hand).
- VIN must not drift while it is held. A slope of 45 V/s during the pulse moves the balance by
  0.49 % (vin_drift bench, tt, extracted core).
- IBIAS: 5 uA into the pin. Every bias of the channel is derived from it; there is no
  self-biased loop and no start-up circuit.
- The clock: 1 MHz, any duty cycle from 40 to 60 %. start and range_sel are sampled on the rising
  edge and must meet the flow's constraint (valid 200 ns after the edge, flow/stim_seq.sdc).
- Each logic input of stim_channel is driven from VDDL-domain logic (the benches use kit
  buffers, sg13g2_buf_2); each presents one level shifter's input.
- CH and REF: up to 1.5 V of electrode voltage at full scale leaves the switches and the sink
  their headroom at VDDH = 3.0 V. With 5 pF on each of CH and REF the phase edges differ by
  2.46 pC and the imbalance is 0.0026 % (edge_charge_5pf, tt, extracted core).

## Power-up, VDDL loss and clock loss

While VDDL is below what the level shifters need, stim_vddl_det forces every shifter's output
stage to the safe state (bridge off, shorting on, 25 uA range) and holds VGOOD low, which resets
the sequencer. Its falling threshold comes from a replica of a shifter's latch, so it trips
while every shifter can still flip. At the skew corner, on the extracted core, with the
clock watchdog on the sequencer's clock pin, in both supply orders with 10 us and 1 ms ramps
(power_up_h10u, _l10u, _h1m, _l1m), the N gates stayed below 58 mV, and the sequencer held busy
for 501.0 to 515.3 us after its release. A VDDL sag to 0.7 V in the middle of a cathodic phase
(power_up_sag, skew) forced the safe state 11.1 ns after VDDL crossed 0.833 V.

A reset (rst_n, VGOOD or CLKOK low) turns the bridge off and shorting on at once, without a
clock, and holds busy for 500 cycles after its release, so a pulse cut short is never resumed.
reset_mid_pulse (tt, extracted core): off and shorting 0.6 ns after the reset, busy 501.5 us.

stim_wdog watches the clock with two RC timers (rppd and cap_cmim, tau about 7.6 us), one for
each clock level, so a clock stopped high or low pulls CLKOK low 5.3 to 5.9 us after its last
edge at every corner (blocks_wdog, schematic). A running clock at 40 to 60 % duty drives neither
timer past 7.1 % of VDDL, against trip levels of 48 to 52 %. When the clock stops in the middle
of a full-scale phase (clock_stop_cath and clock_stop_anod, tt and skew, extracted core), the
bridge is off and shorting on 5.5 to 5.9 us after the last edge; the double layer, which a half
phase leaves at about -250 mV, is at -21.6 to -28.8 mV 500 us after shorting begins. When the
clock returns 1 ms later, the sequencer resumes in shorting with busy held, no phase runs (the
tissue carries 0.033 to 0.046 nC, the double layer's own discharge), and a START 20 us after the
return is ignored. The watchdog must sit on the same clock pin as the sequencer, with CLKOK into
its clk_ok.

## Model and logic views

| view | what it is | figures |
|---|---|---|
| model/stim_channel.sv | real-number model of a channel and its electrode; parameters fitted at each corner from block runs of the channel (docs/model.md) | phase charge within 0.0055 % of the transistors at full scale on both ranges at every corner (model bench); 256-step sweep INL at most 0.43 LSB (0.167 % FS), DNL at most 0.017 LSB; a 32 x 32 frame runs in 200 to 290 s of Icarus |
| rtl/stim_seq.sv | the sequencer | self-checking testbench around the model: 0 failures; Icarus reset test: 0 unknown outputs (seq bench, docs/seq.md) |
| flow/ | the sequencer through the kit's stock OpenROAD flow | 0 route violations; worst slack 0.435 ns (slow) and 0.151 ns (fast), both hold, 5 % derate; 146 cells, die 13,658 um2 (flow bench, docs/flow.md) |

## Layout

The pixel (stim_pixel: the core, its sleep devices, the shorting switch and the bias
decoupling) is one tile of 162.0 x 144.5 um, 23,406 um2 (LVS of signoff/stim_pixel.toml). Its
sink and mirror are common-centroid arrays with dummies, its range legs interdigitated rppd
units between dummies that return to one star, its OTA input pair and fold sinks in common
centroid, and its capacitors stand over its devices. Every row line crosses the tile on a Metal3
rail from edge to edge, so tiles abut along a row; a strip of four abutted tiles passes DRC and
LVS, and the tile's LEF passes the LEF check of the same run. The tile's extraction carries
2,616 fF of wiring capacitance, and every bench of signoff/stim.toml simulates it. The other
cells are not drawn.

| pin | layer | where |
|---|---|---|
| VSS | Metal4 | the legs' star on the VSS rail, at the tile's right; VIN is referred to it |
| VDDH, VBP, VCP, VBPS, PCHB, PREFB, SHB, WAKE, WAKEB | Metal3 | rails across the tile, upper channel |
| VCN, VNS, RNG, RNGB, NCH, NREF | Metal3 | rails across the tile, lower channel (with the VSS rail) |
| VIN | Metal3 | left end of its track, upper channel |
| CH, REF | Metal3 | left ends of their tracks, middle channel |

![The strip of four tiles, and one tile enlarged](layout.png)

## Imbalance over the corners

![Imbalance](imbalance.png)

## Not characterised

- Noise. ngspice has no periodic noise analysis, and no .noise estimate was made.
- Mismatch at corners other than tt, and at the crossings of docs/crossings.md.
- Layout of the bias, shifters, detector and watchdog (the row's cells); their figures are
  schematic with estimated wire loads.
- Electrodes other than the specification's three-element model, and pulse widths other than
  100 us.
- Temperatures outside 0 to 85 C, ESD, latch-up and ageing.
- The mirrors' copy error at low amplitude: 0.69 % at 2 % of full scale at tt and 1.73 % at fast
  on the 100 uA range (dc), against an aim of 0.2 % from 5 % of full scale (signoff/pending).
- The net charge of a pulse at low codes, about -0.15 to -0.17 pC, the difference of the two
  phase starts (docs/design.md, net charge of a pulse; signoff/pending).

The plots of this datasheet are made by docs/plot_datasheet.py (`make plots`) and
layout/plot.py. The transfer, pulse and imbalance plots now shown were made by `make plots` on
commit beade5d: dc and pulse_hi at tt from its own `signoff sim`, and the imbalance at every
corner from the values.csv of the whole run of the same commit.

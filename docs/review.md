# The design review's findings, and what shows each handled

The findings R1 to R12 of the design review before any circuit, each in the project's words,
with the test or run that shows it handled, or 'open' with the reason. Figures are from the
schematic (no layout is extracted yet). "whole run" is `signoff run signoff/stim.toml` (all four
corners); a bench name with a corner is `signoff sim signoff/stim.toml BENCH --corner C`.

| # | finding | handled by | shown by | status |
|---|---|---|---|---|
| R1 | The mirrors carry 100 uA on one range and 25 uA on the other, so their Vth mismatch moves the range ratio instead of cancelling. | rppd units of 309 um2 (unit sigma 0.081 % in a 30-sample res_typ_mismatch run of the range bank alone); mirror main devices 960 um2 (pMOS) and 1600 um2 (nMOS), Vth terms 0.08 % and 0.11 % at 111 uA by the hand calculation in spice/stim_mirror.spice and spice/stim_sink.spice. | mc, tt, 30 samples (whole run): range ratio 3.9871 to 4.0152 in every sample (4.00 +- 1 %); full-scale sigma/mean 0.21 % (100 uA), 0.31 % (25 uA). | handled |
| R2 | A balanced pulse leaves almost nothing on the double layer, so the residual row cannot see a dead shorting switch. | function_ok also needs CH and REF within 10 mV of VDDH 2 us after shorting begins; shorting Ron <= 1 kOhm. | pulse_hi, every corner (whole run): function = 1, CH and REF within 0.024 mV of VDDH (note 1); shorting Ron 407 to 750 Ohm at the four corners up to 550 uA (blocks_switches), 880 Ohm at ss 3.0 V 85 C (a hand run of the block bench by its designer). A stuck-open shorting switch is not planted as a fault: it could only be caught by pulse_hi, which would rerun at four corners (R11). | handled, fault not planted |
| R3 | Once the core is drawn, a loop bench needs a place to break the loop. | stim_core brings INN and SENSE out apart; stim_channel joins them. | loop, every corner (whole run): phase margin >= 80.4 deg (100 uA) and >= 79.8 deg (25 uA), worst of VIN = 0.05, 0.5, 1.0 V, on the same stim_core the channel uses. | handled |
| R4 | Shorted to VSS, the cathodic phase would start from 0 V and carry a wiring charge the anodic phase does not. | Shorting ties CH and REF to VDDH; the phase windows run from shorting's end to shorting's start. | pulse_hi and pulse_lo, every corner (whole run): imbalance 0.013 to 0.016 % (100 uA) and 0.012 to 0.013 % (25 uA). The printed edge charges (first 5 us of each phase beyond its settled current) differ by 1.06 to 1.42 pC on the 100 uA range, over the 0.5 pC budget, and by 0.25 to 0.35 pC on the 25 uA range. | imbalance handled; the 100 uA range's edge-charge difference is open (over its budget, cause not yet found) |
| R5 | A range change just before the cathodic phase would leave the loop's settling tail in that phase alone. | The sequencer latches RANGE_SEL at START and waits 20 cycles with shorting on. | review_range, tt: a 100 uA pulse, then RANGE_SEL falls 2 us before the next START, taken as soon as busy falls: imbalance 0.0140 % then 0.0112 %, both functions 1. Other corners not run. | handled at tt |
| R6 | With VDDH up before VDDL the level shifters settle by mismatch and could turn the bridge on. | The VDDL-absent detector (spice/stim_vddl_det.spice) forces every shifter's output gates safe (bridge off, shorting on) below a threshold taken from a replica of the shifter's latch, and its VGOOD holds the sequencer in reset; VGOOD needs VDDH too, so VDDL first also starts in reset. | power_up_h10u and power_up_l10u at all four corners, power_up_h1m and power_up_l1m at skew and tt: largest tissue current 30 fA or less, double layer within 2 pV of 0 1 ms after the supplies settle, N gates at most 48 mV, P gate drive at most 0.57 V, shorting on, busy held 501 to 515 us after VGOOD rises; VDDH current with VDDL absent 101 to 110 uA (VIN = 1.0 V on the forced 25 uA range). power_up_sag, skew, tt and slow: VDDL falling to 0.7 V mid-cathodic gives the safe state 11.1 ns (skew), 12.0 ns (tt) and 13.5 ns (slow) after it crosses the falling threshold. blocks_vddl_det, four corners: thresholds and hysteresis. | handled; 1 ms ramps not run at slow and fast, the sag not at fast |
| R7 | VDDL and VDDH move independently; the level shifters' worst case is low VDDL with high VDDH, slow nMOS, fast pMOS, cold. | The locked skew corner; shifters sized for it. | Every row at skew (whole run), all met; blocks_switches: worst flip 3.66 ns at skew (limit 50 ns), 5.86 ns at ss 3.0 V 85 C; still flips at VDDL 0.75 V at skew. | handled |
| R8 | Reset mid-phase leaves charge on the double layer and allowed an immediate restart; a stopped clock holds a phase. | Reset turns the bridge off and shorting on and holds busy for 500 cycles. | review_reset, tt: reset at mid-cathodic: bridge off and shorting on 0.6 ns after reset's edge, double layer -248 mV then -26 mV 500 us later, busy held 501.5 us after release, a START 100 us after reset ignored (restart_ignored = 1). blocks_seq, tt: reset_hold_us 501.25. The clock-loss watchdog is not built. | reset handled at tt; clock loss open (power-up safety work) |
| R9 | Without dead time a late P switch could overlap shorting. | One all-off cycle before the cathodic and after the anodic phase; shorting to VDDH, so every path to VSS runs through the sink. | pulse benches, every corner (whole run): shorting begins 0.99 us after the anodic current ends; peak VDDH current 1.6 to 2.0 mA (100 uA range) and 0.66 to 1.2 mA (25 uA), transient edge currents (the sink limits any DC path to its own current); their width is not measured yet. | handled; peak width not measured |
| R10 | The amplitudes match only if VIN holds still through the pulse. | An interface requirement on the pixel. | review_slope, tt: 45 V/s of drift gives 0.507 % imbalance (function 1). Stated in README.md; the datasheet is not written yet. | handled at tt; datasheet open |
| R11 | CI time had no budget. | A time per bench in docs/ci-times.md; minutes set from it; faults aimed at dc and loop. | whole run: 2 min 27 s wall on 8 cores (docs/ci-times.md). | handled |
| R12 | A first-crossing rise would measure the wiring spike. | rise_us is the settling time into +-10 % of the value 50 us into the phase; the sink's own rise is printed beside it. | pulse benches, every corner (whole run): rise 0.040 to 0.042 us (100 uA), 0.053 to 0.072 us (25 uA); sink_rise_us 0.046 to 0.074 us. | handled |

Note 1 (R2): short_dev_mv, the largest distance of CH or REF from VDDH 2 us after shorting
begins, is 0.012 to 0.024 mV on the 100 uA range and 0.003 to 0.006 mV on the 25 uA range
(pulse benches, whole run; the limit inside function_ok is 10 mV).

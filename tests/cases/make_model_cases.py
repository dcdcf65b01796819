"""Writes the synthetic records of tests/test_model.py into tests/cases/model_*/.

    python3 tests/cases/make_model_cases.py

Each record carries a first line saying that it was written here. Logic and current change in
vertical steps (two rows at one time), so every charge has an exact answer by hand.
"""

import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent
NOTE = "# synthetic record written by tests/cases/make_model_cases.py; no circuit"


def write(path, names, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [NOTE, " ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def dc_rows(gain, offset, bump, conductance, levels):
    """vin 0 to 1.0 V in 25 mV at each electrode voltage; the current is gain, offset and a bump
    below 0.1 V, less the conductance times the electrode voltage above the levels' mean."""
    v_ref = sum(levels) / len(levels)
    rows = []
    for vel in levels:
        for step in range(41):
            vin = step * 0.025
            current = gain * vin + offset + bump.get(step, 0.0) - conductance * vin * (vel - v_ref)
            rows.append((vin, vin, vel, current))
    return rows


def steps(points):
    """Rows (t, value) with a vertical step at each time after the first."""
    rows = [points[0]]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        rows += [(t1, v0), (t1, v1)]
    return rows


def pulse_rows(vddl, segments):
    """A pulse record: shorting ends at 20 us, the first phase 21 to 41 us, the second 51 to 71 us,
    shorting again at 72 us; current segments (start, value) in steps, to 74 us."""
    short = steps([(0, vddl), (20e-6, 0), (72e-6, vddl), (74e-6, vddl)])
    first = steps([(0, 0), (21e-6, vddl), (41e-6, 0), (74e-6, 0)])
    second = steps([(0, 0), (51e-6, vddl), (71e-6, 0), (74e-6, 0)])
    nch, pch = first, second
    current = steps(segments + [(74e-6, segments[-1][1])])
    times = sorted({t for t, _ in short + nch + pch + current})
    rows = []
    for t in times:
        # at a step time every record takes both of its values, in the same order
        value = lambda record: [v for s, v in record if s == t] or [interpolate(record, t)]
        columns = [value(short), value(nch), value(pch), value(current)]
        for index in range(max(len(c) for c in columns)):
            pick = [c[min(index, len(c) - 1)] for c in columns]
            rows.append((t, pick[3], pick[0], pick[1], pick[2], 0.0))
    return rows


def interpolate(record, t):
    for (t0, v0), (t1, v1) in zip(record, record[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return record[-1][1]


PULSE = ["time", "i(vit)", "v(short)", "v(nch)", "v(pch)", "vdl"]
DC = ["v-sweep", "v(vin)", "vel_v", "i_a"]

# fit, case a: 100 uA range 100 uA/V, 20 nA offset, INL +30 nA at 50 mV, 1 nA at 0 V,
# 5 nS per volt of input; 25 uA range 25 uA/V, -10 nA, INL -8 nA at 25 mV, 0.1 nS per volt.
# Edges, 100 uA range: +10, -5, +5.25, +4 pC; 25 uA range with the signs of each edge swapped in
# pairs (-0.5 on, +1.25 off cathodic; -1.5 on, -0.5 off anodic). Shorting switches 400 Ohm each.
write(HERE / "model_a" / "dc" / "dc_hi.txt", DC, dc_rows(100e-6, 20e-9, {0: -19e-9, 2: 30e-9}, 5e-9, (0.5, 1.0, 1.5)))
write(HERE / "model_a" / "dc" / "dc_lo.txt", DC, dc_rows(25e-6, -10e-9, {0: 10.2e-9, 1: -8e-9}, 0.1e-9, (0.125, 0.25, 0.375)))
write(HERE / "model_a" / "dc" / "dc_short.txt", ["v-sweep", "vel_v", "i_a"],
      [(v, v, -v / 800) for v in (-0.1, -0.05, 0.0, 0.05, 0.1)])
write(HERE / "model_a" / "edge_hi" / "pulse.txt", PULSE, pulse_rows(1.2, [
    (0, 0), (21e-6, -80e-6), (21.5e-6, -100e-6), (41e-6, -20e-6), (41.25e-6, 0),
    (51e-6, 120e-6), (51.25e-6, 99e-6), (71e-6, 40e-6), (71.1e-6, 0)]))
write(HERE / "model_a" / "edge_lo" / "pulse.txt", PULSE, pulse_rows(1.2, [
    (0, 0), (21e-6, -30e-6), (21.1e-6, -25e-6), (41e-6, 5e-6), (41.25e-6, 0),
    (51e-6, 10e-6), (51.1e-6, 25e-6), (71e-6, -5e-6), (71.1e-6, 0)]))

# agree, case b: transistor pulses of -2.0 and +1.98 nC (100 uA range) and -0.5 and +0.4975 nC
# (25 uA range); model charges off by 1 % cathodic and 0.5 % anodic on the 100 uA range, by
# 0.3 % cathodic and 1.5 % anodic on the 25 uA range.
write(HERE / "model_b" / "pulse_hi" / "pulse.txt", PULSE, pulse_rows(1.08, [
    (0, 0), (21e-6, -100e-6), (41e-6, 0), (51e-6, 99e-6), (71e-6, 0)]))
write(HERE / "model_b" / "pulse_lo" / "pulse.txt", PULSE, pulse_rows(1.08, [
    (0, 0), (21e-6, -25e-6), (41e-6, 0), (51e-6, 24.875e-6), (71e-6, 0)]))
(HERE / "model_b" / "model.log").write_text("\n".join([
    "model_q_cath_hi = -2.020000000e-09",
    "model_q_anod_hi = 1.970100000e-09",
    "model_vdl_end_hi = 1.0e-03",
    "model_q_cath_lo = -5.015000000e-10",
    "model_q_anod_lo = 5.049625000e-10",
    "model_vdl_end_lo = 2.5e-04",
    "pulse_tb.sv:47: $finish called at 737500000 (1ps)"]) + "\n")

# agree, case c: the 25 uA range's pulse runs anodic first, which must fail
write(HERE / "model_c" / "pulse_hi" / "pulse.txt", PULSE, pulse_rows(1.2, [
    (0, 0), (21e-6, -100e-6), (41e-6, 0), (51e-6, 100e-6), (71e-6, 0)]))
write(HERE / "model_c" / "pulse_lo" / "pulse.txt", PULSE, pulse_rows(1.2, [
    (0, 0), (21e-6, 25e-6), (41e-6, 0), (51e-6, -25e-6), (71e-6, 0)]))

# fit, cases d to g: case a with one fault each, which must fail
for case in "defg":
    shutil.rmtree(HERE / f"model_{case}", ignore_errors=True)
    shutil.copytree(HERE / "model_a", HERE / f"model_{case}")
# d: a garbled number in the 100 uA range's DC record
path = HERE / "model_d" / "dc" / "dc_hi.txt"
lines = path.read_text().splitlines()
lines[10] = lines[10].rsplit(" ", 1)[0] + " 2.5O0000000000e-05"
path.write_text("\n".join(lines) + "\n")
# e: no shorting record
(HERE / "model_e" / "dc" / "dc_short.txt").unlink()
# f: one input of the 25 uA range's grid lacks an electrode voltage
path = HERE / "model_f" / "dc" / "dc_lo.txt"
lines = path.read_text().splitlines()
path.write_text("\n".join(lines[:20] + lines[21:]) + "\n")
# g: the 100 uA range's edge record stops at 60 us, inside the anodic phase
path = HERE / "model_g" / "edge_hi" / "pulse.txt"
lines = path.read_text().splitlines()
path.write_text("\n".join(lines[:2] + [line for line in lines[2:] if float(line.split()[0]) <= 60e-6]) + "\n")
# b: a model log with a garbled charge
(HERE / "model_b" / "model_garbled.log").write_text(
    (HERE / "model_b" / "model.log").read_text().replace("model_q_anod_lo = 5.049625000e-10", "model_q_anod_lo = 5.04962S000e-10"))

# summary, sweep case a: charge (code + e) x 10 pC a code. 100 uA range: e = -0.7 at code 50 and
# +0.5 at code 100, so the worst INL is negative; 25 uA range: +0.9 at code 100 and -0.4 at code
# 50, so it is positive. Anodic charges 0.001 % short of the cathodic, 0.004 % at code 7 (100 uA
# range) and 0.002 % at code 200 (25 uA range).
SWEEP = "range code vin q_cath q_anod v_short"


def sweep_lines(number, errors, worst):
    lines = []
    for code in range(256):
        q = (code + errors.get(code, 0.0)) * 1e-11 + 1e-14
        short = worst[1] if code == worst[0] else 1e-5
        lines.append(f"{number} {code} {code / 255:.6f} {-q:.12e} {q * (1 - short / 100):.12e} 0.0")
    return lines


sweep = sweep_lines(1, {50: -0.7, 100: 0.5}, (7, 0.004)) + sweep_lines(0, {50: -0.4, 100: 0.9}, (200, 0.002))
(HERE / "model_sweep_a.txt").write_text("\n".join([NOTE, SWEEP] + sweep) + "\n")
# b: code 17 of the 25 uA range missing; c: a garbled charge
(HERE / "model_sweep_b.txt").write_text("\n".join([NOTE, SWEEP] + [line for line in sweep if not line.startswith("0 17 ")]) + "\n")
(HERE / "model_sweep_c.txt").write_text("\n".join([NOTE, SWEEP] + [line.replace("e-10", "e-1O") if line.startswith("1 30 ") else line
                                                                   for line in sweep]) + "\n")

# summary, frame case a: four channels; imbalances 0.01, 0.03, 0.02 and 0.001 %, residuals
# -0.2, 0.1, 0.05 and 0 mV. Case b gives channel (1, 0) twice.
FRAME = "row column vin q_cath q_anod v_end"
frame = [f"0 0 1.0 -1.0e-08 {1.0e-08 * (1 - 1e-4):.12e} -2.0e-04",
         f"0 1 0.5 -5.0e-09 {5.0e-09 * (1 + 3e-4):.12e} 1.0e-04",
         f"1 0 0.25 -2.5e-09 {2.5e-09 * (1 - 2e-4):.12e} 5.0e-05",
         f"1 1 0.1 -1.0e-09 {1.0e-09 * (1 - 1e-5):.12e} 0.0"]
(HERE / "model_frame_a.txt").write_text("\n".join([NOTE, FRAME] + frame) + "\n")
(HERE / "model_frame_b.txt").write_text("\n".join([NOTE, FRAME] + frame + [frame[2]]) + "\n")

"""Fit the channel model's parameters (model/stim_channel.sv) from the model bench's block runs.

    python3 model/fit.py RUN_FOLDER --vddl 1.2 --out stim_params.txt

RUN_FOLDER holds dc/dc_hi.txt, dc/dc_lo.txt, dc/dc_short.txt (benches/model/dc.sp) and
edge_hi/pulse.txt, edge_lo/pulse.txt (benches/model/pulse.sp, short phases). The fitted figures are
printed as "name = number", model_ratio among them (the fitted full-scale current of the 100 uA
range over that of the 25 uA range); any missing or unreadable record stops the fit with an error.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, line_fit, pulse_edges, read_columns  # noqa: E402

RANGES = (("hi", "100 uA"), ("lo", "25 uA"))
GAIN_FROM = 0.1     # V; gain and offset from the table points at and above this input
EDGE_WINDOW = 5e-6  # s; a phase's start edge is its charge beyond the settled current over this


def fit_dc(path):
    """Sink current against input at the mean electrode voltage of the grid, and its conductance.

    Returns v_ref and rows (vin, current at v_ref, conductance), one per input of the grid."""
    columns = read_columns(path, ["v(vin)", "vel_v", "i_a"])
    grid = {}
    for vin, vel, current in zip(columns["v(vin)"], columns["vel_v"], columns["i_a"]):
        grid.setdefault(round(vin, 9), []).append((vel, current))
    levels = {tuple(sorted(round(vel, 9) for vel, _ in points)) for points in grid.values()}
    if len(levels) != 1 or len(next(iter(levels))) < 2:
        raise RecordError(f"{path}: the grid needs the same two or more electrode voltages at every input")
    v_ref = sum(next(iter(levels))) / len(next(iter(levels)))
    rows = []
    for vin in sorted(grid):
        slope, intercept = line_fit([vel for vel, _ in grid[vin]], [c for _, c in grid[vin]])
        rows.append((vin, intercept + slope * v_ref, -slope))
    if rows[0][0] != 0.0 or len(rows) < 3:
        raise RecordError(f"{path}: the inputs must start at 0 V and hold three or more points")
    return v_ref, rows


def fit_range(dc_path, edge_path, vddl):
    v_ref, rows = fit_dc(dc_path)
    upper = [(vin, current) for vin, current, _ in rows if vin >= GAIN_FROM - 1e-9]
    gain, offset = line_fit([vin for vin, _ in upper], [current for _, current in upper])
    if gain <= 0:
        raise RecordError(f"{dc_path}: the current does not rise with the input")
    points = [(vin, current - gain * vin - offset, conductance) for vin, current, conductance in rows[1:]]

    current, edges = pulse_edges(edge_path, vddl)
    settled_cath = current.at(edges["cath_on"] + EDGE_WINDOW)
    settled_anod = current.at(edges["anod_on"] + EDGE_WINDOW)
    if not settled_cath < 0 < settled_anod:
        raise RecordError(f"{edge_path}: the phases do not run cathodic, then anodic")
    values = {
        "gain": gain,
        "offset": offset,
        "izero": rows[0][1],
        "v_ref": v_ref,
        "i_edge": (settled_anod - settled_cath) / 2,
        "q_cath_on": current.integral(edges["cath_on"], edges["cath_on"] + EDGE_WINDOW) - settled_cath * EDGE_WINDOW,
        "q_cath_off": current.integral(edges["cath_off"], edges["cath_off"] + EDGE_WINDOW),
        "q_anod_on": current.integral(edges["anod_on"], edges["anod_on"] + EDGE_WINDOW) - settled_anod * EDGE_WINDOW,
        "q_anod_off": current.integral(edges["anod_off"], edges["short_begin"]),
    }
    return values, points


def full_scale(values, points):
    """Fitted current at the last table point, the top of the input range."""
    return values["gain"] * points[-1][0] + values["offset"] + points[-1][1]


def fit_short(path):
    """Resistance of one shorting switch, from the current through both with the bridge off."""
    columns = read_columns(path, ["vel_v", "i_a"])
    slope, _ = line_fit(columns["vel_v"], columns["i_a"])
    if slope == 0:
        raise RecordError(f"{path}: no current through the shorting switches")
    return 1 / (2 * abs(slope))


def write_parameters(out, corner, electrode, r_short, fitted):
    lines = [f"# stim_channel_model parameters at {corner}, written by model/fit.py from the model bench's block runs",
             f"rt {electrode[0]:.9e}", f"cdl {electrode[1]:.9e}", f"rf {electrode[2]:.9e}",
             f"r_short {r_short:.9e}"]
    for suffix, name in RANGES:
        values, points = fitted[suffix]
        lines.append(f"# {name} range; point: input V, deviation from gain and offset A, conductance S")
        lines += [f"{key}_{suffix} {value:.9e}" for key, value in values.items()]
        lines += [f"point_{suffix} {vin:.6f} {inl:.9e} {g:.9e}" for vin, inl, g in points]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vddl", type=float, required=True, help="logic supply, V (edges at half of it)")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--corner", default="unnamed")
    parser.add_argument("--electrode", type=float, nargs=3, default=(10e3, 20e-9, 10e6),
                        metavar=("RT", "CDL", "RF"), help="tissue, double layer, Faradaic")
    args = parser.parse_args(argv)
    folder = args.folder
    try:
        fitted = {suffix: fit_range(folder / "dc" / f"dc_{suffix}.txt", folder / f"edge_{suffix}" / "pulse.txt", args.vddl)
                  for suffix, _ in RANGES}
        r_short = fit_short(folder / "dc" / "dc_short.txt")
        full = {suffix: full_scale(*fitted[suffix]) for suffix, _ in RANGES}
        if not full["lo"] > 0 < full["hi"]:
            raise RecordError(f"{folder}: a fitted full-scale current is not positive")
    except RecordError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    write_parameters(args.out, args.corner, args.electrode, r_short, fitted)

    for suffix, _ in RANGES:
        values, points = fitted[suffix]
        print(f"gain_{suffix}_ua_v = {values['gain'] * 1e6:.6f}")
        print(f"offset_{suffix}_na = {values['offset'] * 1e9:.4f}")
        print(f"izero_{suffix}_na = {values['izero'] * 1e9:.4f}")
        print(f"fs_{suffix}_ua = {full[suffix] * 1e6:.5f}")
        print(f"table_inl_{suffix}_pct = {100 * max(abs(p[1]) for p in points) / full[suffix]:.5f}")
        print(f"g_fs_{suffix}_ns = {points[-1][2] * 1e9:.5f}")
        for key in ("q_cath_on", "q_cath_off", "q_anod_on", "q_anod_off"):
            print(f"{key}_{suffix}_pc = {values[key] * 1e12:.5f}")
    print(f"model_ratio = {full['hi'] / full['lo']:.6f}")
    print(f"r_short_ohm = {r_short:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

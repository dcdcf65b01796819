"""Figures of the model's long runs: the 256-step linearity sweep and the 32-row frame.

    python3 model/summary.py linearity SWEEP_FILE            (from model/sweep_tb.sv)
    python3 model/summary.py frame FRAME_FILE --table OUT    (from model/frame_tb.sv)

Linearity is taken on the cathodic phase charge against the input code, from the straight line
through the end codes: INL and DNL in LSB (the line's step) and in % of the full-scale charge,
the largest magnitude of each with its code. The frame's table holds each channel's phase
charges, imbalance and double-layer voltage; its worst and mean values are printed. A missing,
incomplete or unreadable record is an error.
"""

import argparse
import math
import sys
from pathlib import Path


class SummaryError(Exception):
    pass


def read_table(path, names, keys):
    """Rows of a space-separated table with the given header; keys name the columns that must
    make each row unique. Lines that begin with # are notes."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or lines[0][1] != names:
        raise SummaryError(f"{path}: header is not '{' '.join(names)}'")
    rows, seen = [], set()
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise SummaryError(f"{path}:{number}: {len(words)} fields, {len(names)} expected")
        try:
            row = dict(zip(names, map(float, words)))
        except ValueError:
            raise SummaryError(f"{path}:{number}: not a number: {' '.join(words)}") from None
        if not all(map(math.isfinite, row.values())):
            raise SummaryError(f"{path}:{number}: not finite")
        key = tuple(row[k] for k in keys)
        if key in seen:
            raise SummaryError(f"{path}:{number}: {key} given twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise SummaryError(f"{path}: no data")
    return rows


def linearity(charges):
    """INL and DNL of charges by code (0, 1, ...): the largest magnitude of each, with its sign
    and code, in LSB and in % of the last code's charge."""
    last = len(charges) - 1
    lsb = (charges[last] - charges[0]) / last
    if lsb <= 0:
        raise SummaryError("the charge does not rise from the first code to the last")
    inl = [(q - charges[0] - k * lsb) / lsb for k, q in enumerate(charges)]
    dnl = [(b - a) / lsb - 1 for a, b in zip(charges, charges[1:])]
    inl_code = max(range(len(inl)), key=lambda k: abs(inl[k]))
    dnl_code = max(range(len(dnl)), key=lambda k: abs(dnl[k]))
    scale = 100 * lsb / charges[last]
    return {"inl_lsb": inl[inl_code], "inl_code": inl_code, "inl_pct": inl[inl_code] * scale,
            "dnl_lsb": dnl[dnl_code], "dnl_code": dnl_code, "dnl_pct": dnl[dnl_code] * scale, "lsb": lsb}


def imbalance_pct(q_cath, q_anod):
    if q_cath == 0:
        raise SummaryError("a cathodic charge of zero has no imbalance")
    return 100 * abs(q_cath + q_anod) / abs(q_cath)


def summarise_sweep(path):
    rows = read_table(path, ["range", "code", "vin", "q_cath", "q_anod", "v_short"], ["range", "code"])
    lines = []
    for number, suffix in ((1, "hi"), (0, "lo")):
        by_code = {int(row["code"]): row for row in rows if row["range"] == number}
        if len(by_code) < 3 or sorted(by_code) != list(range(len(by_code))):
            raise SummaryError(f"{path}: range {number} needs codes 0 to N-1, each once, N >= 3")
        charges = [-by_code[k]["q_cath"] for k in range(len(by_code))]
        figures = linearity(charges)
        worst = max(range(1, len(by_code)), key=lambda k: imbalance_pct(by_code[k]["q_cath"], by_code[k]["q_anod"]))
        lines += [
            f"inl_{suffix}_lsb = {figures['inl_lsb']:.5f}",
            f"inl_{suffix}_pct = {figures['inl_pct']:.5f}",
            f"inl_{suffix}_code = {figures['inl_code']}",
            f"dnl_{suffix}_lsb = {figures['dnl_lsb']:.5f}",
            f"dnl_{suffix}_pct = {figures['dnl_pct']:.5f}",
            f"dnl_{suffix}_code = {figures['dnl_code']}",
            f"lsb_{suffix}_pc = {figures['lsb'] * 1e12:.4f}",
            f"fs_{suffix}_nc = {charges[-1] * 1e9:.5f}",
            f"imbalance_{suffix}_worst_pct = {imbalance_pct(by_code[worst]['q_cath'], by_code[worst]['q_anod']):.6f}",
            f"imbalance_{suffix}_worst_code = {worst}",
        ]
    return lines


def summarise_frame(path, table):
    rows = read_table(path, ["row", "column", "vin", "q_cath", "q_anod", "v_end"], ["row", "column"])
    out = ["row column vin_v q_cath_nc q_anod_nc imbalance_pct imbalance_pc v_end_mv"]
    imbalance, difference, residual = [], [], []
    for row in rows:
        imbalance.append(imbalance_pct(row["q_cath"], row["q_anod"]))
        difference.append(abs(row["q_cath"] + row["q_anod"]) * 1e12)
        residual.append(abs(row["v_end"]) * 1e3)
        out.append(f"{int(row['row'])} {int(row['column'])} {row['vin']:.3f} {-row['q_cath'] * 1e9:.6f} "
                   f"{row['q_anod'] * 1e9:.6f} {imbalance[-1]:.6f} {difference[-1]:.5f} {row['v_end'] * 1e3:.6f}")
    Path(table).write_text("\n".join(out) + "\n")
    worst = max(range(len(rows)), key=lambda k: imbalance[k])
    return [
        f"channels = {len(rows)}",
        f"q_cath_max_nc = {max(-row['q_cath'] for row in rows) * 1e9:.5f}",
        f"imbalance_worst_pct = {imbalance[worst]:.6f}",
        f"imbalance_worst_row = {int(rows[worst]['row'])}",
        f"imbalance_worst_column = {int(rows[worst]['column'])}",
        f"imbalance_mean_pct = {sum(imbalance) / len(rows):.6f}",
        f"imbalance_worst_pc = {max(difference):.5f}",
        f"imbalance_mean_pc = {sum(difference) / len(rows):.5f}",
        f"v_end_worst_mv = {max(residual):.6f}",
        f"v_end_mean_mv = {sum(residual) / len(rows):.6f}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="what", required=True)
    sweep = sub.add_parser("linearity")
    sweep.add_argument("file", type=Path)
    frame = sub.add_parser("frame")
    frame.add_argument("file", type=Path)
    frame.add_argument("--table", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        lines = summarise_sweep(args.file) if args.what == "linearity" else summarise_frame(args.file, args.table)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

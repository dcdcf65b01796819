"""The model's phase charges against the transistors', at full scale on each range.

    python3 model/agree.py RUN_FOLDER --vddl 1.2 --model model.log

RUN_FOLDER holds pulse_hi/pulse.txt and pulse_lo/pulse.txt, whole-channel pulses on transistors
(benches/model/pulse.sp); model.log holds the model's lines from model/pulse_tb.sv. For each range
err_RANGE_pct is the larger of the cathodic and the anodic charge difference, in percent of the
transistors' charge of that phase. Every figure is printed as "name = number"; a missing or
unreadable input is an error.
"""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from records import RecordError, phase_charges, pulse_edges  # noqa: E402

MODEL_LINE = re.compile(r"^(model_\w+) = (\S+)$")
KEYS = ("model_q_cath_{}", "model_q_anod_{}")


def read_model(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    values = {}
    for line in path.read_text().splitlines():
        match = MODEL_LINE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: not a number: {line}") from None
    for suffix in ("hi", "lo"):
        for key in KEYS:
            name = key.format(suffix)
            if name not in values or not math.isfinite(values[name]):
                raise RecordError(f"{path}: no {name}")
    return values


def agreement(q_cath, q_anod, model_cath, model_anod):
    """Larger of the two phases' differences, % of the transistors' charge of that phase."""
    if q_cath >= 0 or q_anod <= 0:
        raise RecordError("the transistors' pulse does not run cathodic, then anodic")
    return max(100 * abs(model_cath - q_cath) / abs(q_cath), 100 * abs(model_anod - q_anod) / abs(q_anod))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--vddl", type=float, required=True, help="logic supply, V (edges at half of it)")
    parser.add_argument("--model", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        model = read_model(args.model)
        lines = []
        for suffix in ("hi", "lo"):
            q_cath, q_anod = phase_charges(*pulse_edges(args.folder / f"pulse_{suffix}" / "pulse.txt", args.vddl))
            model_cath, model_anod = model[f"model_q_cath_{suffix}"], model[f"model_q_anod_{suffix}"]
            error = agreement(q_cath, q_anod, model_cath, model_anod)
            lines += [
                f"err_{suffix}_pct = {error:.6f}",
                f"q_cath_{suffix}_nc = {abs(q_cath) * 1e9:.6f}",
                f"q_anod_{suffix}_nc = {abs(q_anod) * 1e9:.6f}",
                f"model_q_cath_{suffix}_nc = {abs(model_cath) * 1e9:.6f}",
                f"model_q_anod_{suffix}_nc = {abs(model_anod) * 1e9:.6f}",
                f"imbalance_{suffix}_pct = {100 * abs(q_cath + q_anod) / abs(q_cath):.6f}",
                f"model_imbalance_{suffix}_pct = {100 * abs(model_cath + model_anod) / abs(model_cath):.6f}",
            ]
    except RecordError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Made docs/transfer.png, docs/pulse.png and docs/imbalance.png for the datasheet.

usage: python docs/plot_datasheet.py RUNS VALUES OUTDIR
  RUNS    the --out folder of `signoff sim signoff/stim.toml dc pulse_hi --corner tt`
  VALUES  values.csv of a whole `signoff run signoff/stim.toml`
"""
import csv
import pathlib
import sys

# the wrdata reader of the model's fit
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
from records import read_columns  # noqa: E402

CORNERS = ["tt", "slow", "fast", "skew"]


def read_rows(path, names):
    """values.csv: {(row, corner): value} for the rows named, every corner present."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            if record["row"] in names:
                values[(record["row"], record["where"])] = float(record["value"])
    for name in names:
        for corner in CORNERS:
            if (name, corner) not in values:
                raise ValueError(f"{path}: no {name} at {corner}")
    return values


def transfer(runs, target):
    plt.figure(figsize=(4.5, 3.2))
    for name, label in (("dc_hi.txt", "100 uA range"), ("dc_lo.txt", "25 uA range")):
        columns = read_columns(runs / "spec/dc/tt" / name, ["v(vin)", "ii"])
        plt.plot(columns["v(vin)"], [1e6 * i for i in columns["ii"]], label=label)
    plt.xlabel("VIN (V)")
    plt.ylabel("output current (uA)")
    plt.title("DC transfer, tt, extracted core", fontsize=9)
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8)
    plt.tight_layout()
    plt.savefig(target, dpi=110)
    plt.close()


def pulse(runs, target):
    columns = read_columns(runs / "spec/pulse_hi/tt/pulse.txt", ["time", "i(vit)", "vdl"])
    time, current, vdl = columns["time"], columns["i(vit)"], columns["vdl"]
    start = 500e-6
    window = [k for k, t in enumerate(time) if start <= t <= 1.26e-3]
    t_us = [1e6 * (time[k] - start) for k in window]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(4.5, 4.0))
    top.plot(t_us, [1e6 * current[k] for k in window])
    top.set_ylabel("tissue current (uA)\ncathodic negative", fontsize=9)
    top.set_title("full-scale pulse, 100 uA range, tt, extracted core", fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(t_us, [1e3 * vdl[k] for k in window], color="tab:red")
    bottom.set_ylabel("double layer (mV)")
    bottom.set_xlabel("time from 500 us (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def imbalance(values_path, target):
    names = ["imbalance_hi", "imbalance_lo"]
    values = read_rows(values_path, names)
    plt.figure(figsize=(4.5, 3.0))
    width = 0.38
    for offset, name, label in ((-width / 2, names[0], "100 uA range"), (width / 2, names[1], "25 uA range")):
        plt.bar([k + offset for k in range(len(CORNERS))],
                [values[(name, corner)] for corner in CORNERS], width, label=label)
    plt.xticks(range(len(CORNERS)), CORNERS)
    plt.ylabel("charge imbalance (%)")
    plt.title("imbalance at full scale (limit 0.5 %), extracted core", fontsize=9)
    plt.legend(fontsize=8)
    plt.grid(axis="y", alpha=0.3)
    plt.tight_layout()
    plt.savefig(target, dpi=110)
    plt.close()


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    # matplotlib only for the plots, so the readers' tests run without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    runs, values_path, outdir = (pathlib.Path(arg) for arg in sys.argv[1:])
    transfer(runs, outdir / "transfer.png")
    pulse(runs, outdir / "pulse.png")
    imbalance(values_path, outdir / "imbalance.png")

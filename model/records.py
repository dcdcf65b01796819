"""Reading ngspice wrdata records and measuring on them (model/fit.py, model/agree.py)."""

import bisect
import math
from pathlib import Path


class RecordError(Exception):
    pass


def read_columns(path, names):
    """The columns of a wrdata file written with wr_vecnames and wr_singlescale, by name.
    Lines that begin with # are notes."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    header = lines[0][1]
    for name in names:
        if name not in header:
            raise RecordError(f"{path}: no column {name} (has {' '.join(header)})")
    rows = []
    for number, words in lines[1:]:
        if len(words) != len(header):
            raise RecordError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {' '.join(words)}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite: {' '.join(words)}")
        rows.append(values)
    return {name: [row[header.index(name)] for row in rows] for name in names}


class Waveform:
    """A piecewise-linear record: times t (rising) and values y."""

    def __init__(self, t, y, name="waveform"):
        if len(t) < 2 or len(t) != len(y):
            raise RecordError(f"{name}: too few points")
        if any(b < a for a, b in zip(t, t[1:])):
            raise RecordError(f"{name}: time runs backwards")
        self.t, self.y, self.name = t, y, name

    def at(self, time):
        t, y = self.t, self.y
        if not t[0] <= time <= t[-1]:
            raise RecordError(f"{self.name}: {time:g} s is outside the record")
        low, high = 0, len(t) - 1
        while high - low > 1:
            mid = (low + high) // 2
            if t[mid] <= time:
                low = mid
            else:
                high = mid
        if t[high] == t[low]:
            return y[high]
        return y[low] + (y[high] - y[low]) * (time - t[low]) / (t[high] - t[low])

    def integral(self, start, stop):
        """Trapezoidal integral from start to stop over the record's own segments, as ngspice's
        meas integ takes it; a vertical step (two points at one time) adds nothing."""
        t, y = self.t, self.y
        if not t[0] <= start <= stop <= t[-1]:
            raise RecordError(f"{self.name}: window {start:g} to {stop:g} s is outside the record")
        total = 0.0
        for i in range(max(bisect.bisect_left(t, start), 1), len(t)):
            t0, t1 = max(t[i - 1], start), min(t[i], stop)
            if t1 > t0:
                slope = (y[i] - y[i - 1]) / (t[i] - t[i - 1])
                total += (y[i - 1] + slope * (t0 - t[i - 1]) + y[i - 1] + slope * (t1 - t[i - 1])) / 2 * (t1 - t0)
            if t[i] >= stop:
                break
        return total

    def crossing(self, level, rising, after):
        """First time after `after` at which the record crosses level in the given direction."""
        t, y = self.t, self.y
        for i in range(1, len(t)):
            if t[i] <= after or y[i] == y[i - 1]:
                continue
            if (y[i] > y[i - 1]) == rising and min(y[i - 1], y[i]) <= level <= max(y[i - 1], y[i]):
                when = t[i - 1] + (level - y[i - 1]) * (t[i] - t[i - 1]) / (y[i] - y[i - 1])
                if when > after:
                    return when
        raise RecordError(f"{self.name}: no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def pulse_edges(path, vddl):
    """The tissue current of a pulse record and its logic edges at half VDDL: shorting's end,
    each phase's start and end, and shorting's start again."""
    columns = read_columns(path, ["time", "i(vit)", "v(short)", "v(nch)", "v(pch)"])
    t = columns["time"]
    current = Waveform(t, columns["i(vit)"], f"{path}: i(vit)")
    short = Waveform(t, columns["v(short)"], f"{path}: v(short)")
    nch = Waveform(t, columns["v(nch)"], f"{path}: v(nch)")
    pch = Waveform(t, columns["v(pch)"], f"{path}: v(pch)")
    half = vddl / 2
    edges = {"short_end": short.crossing(half, False, t[0])}
    edges["cath_on"] = nch.crossing(half, True, edges["short_end"])
    edges["cath_off"] = nch.crossing(half, False, edges["cath_on"])
    edges["anod_on"] = pch.crossing(half, True, edges["cath_off"])
    edges["anod_off"] = pch.crossing(half, False, edges["anod_on"])
    edges["short_begin"] = short.crossing(half, True, edges["anod_off"])
    return current, edges


def phase_charges(current, edges):
    """Cathodic and anodic phase charges over the specification's windows (section 3)."""
    middle = (edges["cath_off"] + edges["anod_on"]) / 2
    return (current.integral(edges["short_end"], middle),
            current.integral(middle, edges["short_begin"]))


def line_fit(x, y):
    """Least-squares straight line: (slope, intercept)."""
    n = len(x)
    if n < 2 or len(set(x)) < 2:
        raise RecordError("a line needs two distinct points")
    mx, my = sum(x) / n, sum(y) / n
    slope = sum((a - mx) * (b - my) for a, b in zip(x, y)) / sum((a - mx) ** 2 for a in x)
    return slope, my - slope * mx

"""Writes the test image of the model's frame: 32 x 32 pixel voltages, 0 to 1.0 V.

    python3 model/image.py OUT

A bright disc on a left-to-right ramp, a dark bar across it, one full-scale and one black pixel
in opposite corners, rounded to 1 mV. Made here; no outside data.
"""

import math
import sys
from pathlib import Path

SIZE = 32


def pixel(row, column):
    if (row, column) == (0, SIZE - 1):
        return 1.0
    if (row, column) == (SIZE - 1, 0):
        return 0.0
    ramp = 0.05 + 0.45 * column / (SIZE - 1)
    distance = math.hypot(row - 13.5, column - 17.5)
    disc = 0.5 / (1 + math.exp((distance - 8.0) / 0.8))
    value = ramp + disc
    if 20 <= row <= 22:
        value *= 0.1
    return min(max(value, 0.0), 1.0)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    lines = [" ".join(f"{pixel(row, column):.3f}" for column in range(SIZE)) for row in range(SIZE)]
    Path(argv[1]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

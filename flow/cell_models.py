"""The kit's standard-cell models for Icarus: specify blocks removed, since Icarus cannot read
their edge-sensitive ifnone paths, and each delayed_X net, which $setuphold drove there,
assigned from its pin X. Zero-delay models; the co-simulation bridge carries the delay.

usage: python3 flow/cell_models.py KIT_MODELS.v OUT.v
"""
import re
import sys


def untimed(text):
    kept = []
    in_specify = False
    for line in text.splitlines():
        word = line.strip()
        if re.match(r"specify\b", word):
            in_specify = True
            continue
        if in_specify:
            if re.match(r"endspecify\b", word):
                in_specify = False
            continue
        kept.append(line)
        match = re.fullmatch(r"wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", word)
        if match:
            for net in re.split(r"\s*,\s*", match[1]):
                kept.append(f"\tassign {net} = {net[len('delayed_'):]};")
    if in_specify:
        raise ValueError("a specify block has no endspecify")
    return "\n".join(kept) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    with open(sys.argv[1]) as handle:
        text = handle.read()
    with open(sys.argv[2], "w") as handle:
        handle.write(untimed(text))

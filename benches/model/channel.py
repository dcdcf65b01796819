"""stim_channel for the model bench, from the project's netlists and the sign-off netlist.

    python3 benches/model/channel.py spice/stim_channel.spice $SIGNOFF_NETLIST OUT

OUT holds stim_channel.spice and every netlist it includes, directly or through another, whose
cell the sign-off netlist does not define (the levels between stim_channel and the bench's
cells), each without its .include lines. A file named by an .include that is not found, or that
lies outside the top netlist's folder, stops the run with an error and no OUT.
"""

import argparse
import re
import sys
from pathlib import Path

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


class NetlistError(Exception):
    pass


def defined(path):
    """Subcircuit names a netlist defines, in lower case as ngspice reads them."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: missing")
    return {match[1].lower() for match in map(SUBCKT.match, path.read_text().splitlines()) if match}


def gather(top, provided):
    """The top netlist and the levels under it that provided lacks, children first."""
    top = Path(top).resolve()
    if not top.is_file():
        raise NetlistError(f"{top}: missing")
    folder = top.parent
    parts, seen = [], {top}

    def visit(path):
        lines = path.read_text().splitlines()
        for line in lines:
            match = INCLUDE.match(line.strip())
            if not match:
                continue
            child = (path.parent / match[1].strip("\"'")).resolve()
            if child.stem.lower() in provided or child in seen:
                continue
            if child.parent != folder:
                raise NetlistError(f"{path.name} includes {match[1]}, which is not a project netlist beside it")
            if not child.is_file():
                raise NetlistError(f"{path.name} includes {match[1]}, which is not found")
            seen.add(child)
            visit(child)
        parts.append("\n".join(line for line in lines if not INCLUDE.match(line.strip())))

    visit(top)
    text = "\n".join(parts) + "\n"
    if top.stem.lower() not in {match[1].lower() for match in map(SUBCKT.match, text.splitlines()) if match}:
        raise NetlistError(f"{top.name} does not define {top.stem}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("top", type=Path)
    parser.add_argument("netlist", type=Path, help="the sign-off netlist of the bench's cells")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        text = gather(args.top, defined(args.netlist))
    except NetlistError as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

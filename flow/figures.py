"""The flow's figures: route violations from the detailed router's metrics record, and the
worst of setup and hold slack at one corner from slack.tcl's output."""
import json
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"


def violations(path):
    with open(path) as handle:
        record = json.load(handle)
    if ROUTE_KEY not in record:
        raise ValueError(f"{path}: no {ROUTE_KEY}")
    value = record[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def worst_slack(path, corner):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(rf"(setup|hold)_{corner}_ns = (\S+)", line.strip())
            if match:
                if match[1] in found:
                    raise ValueError(f"{path}: {match[1]} slack at {corner} printed twice")
                found[match[1]] = float(match[2])
    for check in ("setup", "hold"):
        if check not in found:
            raise ValueError(f"{path}: no {check} slack at {corner}")
        # an unconstrained design reports an infinite slack: a 1 MHz clock allows 1000 ns
        if not -1000.0 < found[check] < 1000.0:
            raise ValueError(f"{path}: {check} slack at {corner} is {found[check]}, no timed path")
    return min(found["setup"], found["hold"])


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py 5_2_route.json slack_slow.log slack_fast.log")
    print(f"route_violations = {violations(sys.argv[1])}")
    print(f"slack_slow_ns = {worst_slack(sys.argv[2], 'slow'):.3f}")
    print(f"slack_fast_ns = {worst_slack(sys.argv[3], 'fast'):.3f}")

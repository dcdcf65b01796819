#!/usr/bin/env bash
# stim_seq through the kit's stock OpenROAD flow, then its figures:
#   route_violations, slack_slow_ns, slack_fast_ns
# usage: flow/run.sh WORK_DIR   (from the project's root)
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_DIR}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"

# the whole flow, one thread a tool
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" STIM_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; echo "flow: ORFS failed, see $work/flow.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/stim_seq/base"
logs="$work/logs/ihp-sg13g2/stim_seq/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/1_2_yosys.v" "$logs/5_2_route.json"; do
  [[ -s $file ]] || { echo "flow: $file is missing" >&2; exit 1; }
done

# slack read back at each corner alone, with the extracted parasitics
for corner in slow fast; do
  STIM_ROOT="$root" RESULTS="$results" CORNER="$corner" \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { cat "$work/slack_$corner.log" >&2; echo "flow: STA at $corner failed" >&2; exit 1; }
done

python3 "$root/flow/figures.py" "$logs/5_2_route.json" "$work/slack_slow.log" "$work/slack_fast.log"

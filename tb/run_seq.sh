#!/usr/bin/env bash
# seq: the sequencer's self-checking testbench around the channel model, and its reset test, in
# Icarus. Prints "failures = N" and "reset_unknown = N"; exits non-zero when a file is missing, a
# build or a run fails, either reports an error, or a figure is not printed.
set -euo pipefail
run=${SIGNOFF_DIR:-build/seq}
model=${SEQ_MODEL:-model/stim_channel.sv}
params=${SEQ_PARAMS:-model/stim_params_tt.txt}
rtl=rtl/stim_seq.sv

for file in "$rtl" "$model" "$params" tb/stim_seq_tb.sv tb/stim_seq_reset_tb.sv; do
  [ -f "$file" ] || { echo "seq: $file not found" >&2; exit 1; }
done
mkdir -p "$run"
params=$(realpath "$params")

# build NAME TOP SOURCES...: compile one testbench; run NAME ARGS...: simulate it
build() {
  local name=$1 top=$2
  shift 2
  iverilog -g2012 -Wall -s "$top" -o "$run/$name.vvp" "$@" > "$run/$name.build.log" 2>&1 \
    || { cat "$run/$name.build.log" >&2; echo "seq: $name did not compile" >&2; exit 1; }
}
simulate() {
  local name=$1
  shift
  vvp -n "$run/$name.vvp" "$@" > "$run/$name.log" 2>&1 \
    || { tail -n 20 "$run/$name.log" >&2; echo "seq: $name stopped with an error" >&2; exit 1; }
  cat "$run/$name.log"
}

build seq_tb stim_seq_tb tb/stim_seq_tb.sv "$rtl" "$model"
build seq_reset_tb stim_seq_reset_tb tb/stim_seq_reset_tb.sv "$rtl"
simulate seq_tb +seed=1 +stim_params="$params"
simulate seq_reset_tb

# an $error in a testbench or the model voids the run
if grep -q '^ERROR' "$run/seq_tb.log" "$run/seq_reset_tb.log"; then
  echo "seq: a testbench or the model reported an error" >&2
  exit 1
fi

# each figure exactly once
for figure in failures reset_unknown; do
  count=$(grep -Ec "^$figure = [0-9]+$" "$run/seq_tb.log" "$run/seq_reset_tb.log" | awk -F: '{ n += $2 } END { print n }')
  [ "$count" = 1 ] || { echo "seq: $figure printed $count times, expected once" >&2; exit 1; }
done

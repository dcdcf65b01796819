#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
run=${SIGNOFF_DIR:?}
: "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}" "${PDK_ROOT:?}"

# stim_channel and the levels under it; the bench's cells come from the sign-off netlist
python3 "$root/benches/model/channel.py" "$root/spice/stim_channel.spice" "$SIGNOFF_NETLIST" "$run/channel.spice"

# ngspice start-up in the run folder: one thread, the kit's compact models
cat > "$run/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
INIT

# spice NAME BODY PARAMS: one ngspice run in its own folder; a run that fails stops the bench
errors='^(error|.*simulation\(s\) aborted|.*timestep too small)'
spice() {
  local name=$1 body=$2 params=$3 dir="$run/$1"
  mkdir -p "$dir"
  rm -f "$dir"/*.txt
  cp "$run/.spiceinit" "$dir/"
  cat > "$dir/run.sp" <<DECK
* model $name at $SIGNOFF_CORNER
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $run/channel.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $root/benches/inc/logic_drive.inc
.include $root/benches/inc/row_load.inc
.param $params
.include $root/benches/model/$body
.end
DECK
  # The first error goes last, because the tool quotes a failed command's last line.
  if ! (cd "$dir" && ngspice -b run.sp > run.log 2>&1) || grep -Eiq "$errors" "$dir/run.log"; then
    tail -n 20 "$dir/run.log" >&2
    echo "model: ngspice failed in $name: $(grep -Ei -m 1 "$errors" "$dir/run.log" || echo 'no error in run.log')" >&2
    exit 1
  fi
}

# block runs: DC transfer, and the phase edges from a short transient with the double layer
# scaled with the phase length, so each 20 us phase ends at a full phase's double-layer voltage
spice dc dc.sp "rsel=1"
spice edge_hi pulse.sp "rsel=1 tph=20u cdl=4n rf=50meg"
spice edge_lo pulse.sp "rsel=0 tph=20u cdl=4n rf=50meg"

# whole-channel pulse on transistors, to the start of shorting
spice pulse_hi pulse.sp "rsel=1 tph=100u cdl=20n rf=10meg"
spice pulse_lo pulse.sp "rsel=0 tph=100u cdl=20n rf=10meg"

# parameters
python3 "$root/model/fit.py" "$run" --vddl "$SIGNOFF_VDDL" --corner "$SIGNOFF_CORNER" --out "$run/stim_params.txt"

# the model's pulse through the sequencer, in Icarus
iverilog -g2012 -Wall -s pulse_tb -o "$run/pulse_tb.vvp" \
  "$root/model/pulse_tb.sv" "$root/model/phase_charge.sv" "$root/model/stim_channel.sv" "$root/rtl/stim_seq.sv"
vvp -n "$run/pulse_tb.vvp" "+stim_params=$run/stim_params.txt" > "$run/model.log" 2>&1 \
  || { echo "model: the model's pulse failed" >&2; cat "$run/model.log" >&2; exit 1; }

# model against transistors
python3 "$root/model/agree.py" "$run" --vddl "$SIGNOFF_VDDL" --model "$run/model.log"

# stim: biphasic current stimulator channel on IHP SG13G2.
#
#   make          the main job: the sequencer built, then one full-scale pulse on the 100 uA range
#                 at the typical corner, whole channel on transistors, its figures printed
#   make test     CI's check: build from source, the project's own tests, then `signoff run` on
#                 each configuration in signoff/, and the open items of signoff/pending
#   make review   the design review's benches (range change, reset mid-pulse, VIN drift) at tt
#   make blocks   the block benches at the typical corner
#   make edges    one pulse with the phase edges' charges and the net charge: 1 pF and 5 pF on
#                 CH and REF, and 100, 10 and 1 % of full scale on both ranges, at the typical corner
#   make power_up power-up in both supply orders and a VDDL sag mid-pulse, at the skew corner
#   make clock_stop  the clock stopped mid-cathodic and mid-anodic and restarted 1 ms later, at
#                 the typical and skew corners
#   make array    one row and 32 pixels (eight whole, 24 reduced to what the row's lines see)
#                 through one pulse together, bias lines' excursions from WAKE to 30 us into
#                 shorting, at the typical and slow corners (build/array)
#   make crossings  each block's shortest bench at the crossings that the four corners miss
#                 (benches/crossings.toml, the rows that stand at every corner); fails on a missed
#                 row; docs/crossings.md records the table
#   make layout   stim_core drawn by Magic from the kit's generators, EXTBlock added by KLayout:
#                 build/layout/stim_core.gds, which signoff/stim.toml reads
#   make seq      the sequencer's testbench around the channel model and its reset test, in
#                 Icarus (tb/run_seq.sh), the same run as the seq bench of signoff/stim.toml
#   make model    the model bench at the four corners: block runs, parameter fit, the model's pulse
#                 in Icarus and a whole-channel pulse on transistors (build/sim_model)
#   make model_params  copies the model bench's fit at tt to model/stim_params_tt.txt (seq bench)
#   make model_sweep  the 256-step linearity sweep of the model on each range at each corner, from
#                 the parameter files of `make model`
#   make model_frame  a 32-row frame of 32 x 32 channel models from model/image.py's test image,
#                 with the typical corner's parameters; per-channel table in build/model
#   make cosim    the sequencer compiled for ngspice's d_cosim (Icarus, through ivlng):
#                 build/cosim/stim_seq.vvp, which benches/inc/seq_drive.inc loads
#   make flow     stim_seq through the kit's stock OpenROAD flow (flow/run.sh): build/flow
#   make gate_pulse  one full-scale pulse at tt with the flow's routed netlist in the RTL's place
#   make plots    the datasheet's plots (docs/transfer.png, pulse.png, imbalance.png, layout.png)
#                 from dc and pulse_hi at tt and the last whole run's values.csv
#   make clean    remove build/

SHELL    := /bin/bash
IVERILOG ?= iverilog
PYTHON   ?= python3
PYTHON_EXE ?= python3
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SEQ_RTL  := rtl/stim_seq.sv rtl/stim_seq_cosim.sv

FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/stim_seq/base
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all pulse cosim seq flow gate_pulse plots layout test unit signoff review blocks edges power_up clock_stop array crossings model model_params model_sweep model_frame clean

all: pulse

pulse: cosim layout
	signoff sim signoff/stim.toml pulse_hi --corner tt --samples 0

cosim: $(BUILD)/cosim/stim_seq.vvp

# -s names the top, so the wrapper is the only root module: ivlng takes the first root
# module's ports as the co-simulation's inputs and outputs.
$(BUILD)/cosim/stim_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s stim_seq_cosim -o $@ $(SEQ_RTL)

flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: rtl/stim_seq.sv flow/config.mk flow/stim_seq.sdc flow/pdn.tcl flow/make_tracks.tcl flow/fastroute.tcl
	rm -rf $(BUILD)/flow
	flow/run.sh $(BUILD)/flow

# The kit's cell models go to a scratch folder outside the project in a form Icarus reads
# (flow/cell_models.py). The pulse bench loads build/cosim/stim_seq.vvp, so the gate-level build
# takes its place for the one run and the RTL build is restored after.
gate_pulse: cosim layout flow
	@set -e; scratch=$$(mktemp -d); trap 'rm -rf $$scratch' EXIT; \
	$(PYTHON) flow/cell_models.py $(CELL_VERILOG)/sg13g2_stdcell.v $$scratch/cells.v; \
	$(IVERILOG) -g2012 -s stim_seq_cosim -o $$scratch/gate.vvp rtl/stim_seq_cosim.sv \
	  $(FLOW_RESULTS)/6_final.v $$scratch/cells.v $(CELL_VERILOG)/sg13g2_udp.v; \
	cp -p $(BUILD)/cosim/stim_seq.vvp $$scratch/rtl.vvp; cp $$scratch/gate.vvp $(BUILD)/cosim/stim_seq.vvp; \
	status=0; signoff sim signoff/stim.toml pulse_hi --corner tt --samples 0 --out $(BUILD)/gate_pulse || status=$$?; \
	cp -p $$scratch/rtl.vvp $(BUILD)/cosim/stim_seq.vvp; exit $$status

seq:
	SIGNOFF_DIR=$(BUILD)/seq tb/run_seq.sh

layout: $(BUILD)/layout/stim_core.gds

# Magic writes stim_core_magic.gds; the KLayout step adds EXTBlock over the rppd bodies.
$(BUILD)/layout/stim_core.gds: layout/stim_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/stim_core_magic.gds $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/stim_core.tcl < /dev/null > magic.log 2>&1
	@test -s $(@D)/stim_core_magic.gds || { echo "layout: Magic wrote no GDS; see $(@D)/magic.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(@D)/stim_core_magic.gds $@

test: cosim unit layout signoff

# the project's own measurements on synthetic records of known figures
unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL or ERROR stops here, and the open items are printed.
# signoff labels stim.toml's rows 'schematic' even where a deck includes the drawn core, so the
# pulse deck's cells are read for the extraction's devices (signoff/pending, tool row).
signoff: cosim layout
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	grep -q 'pre_layout=0' $(BUILD)/signoff/stim/spec/pulse_hi/tt/cells.spice \
	  || { echo "== pulse_hi at tt did not simulate stim_core's extraction" >&2; status=1; }; \
	echo "== signoff/pending: rows not met or not built yet, each with its reason"; \
	cat signoff/pending; \
	exit $$status

review: cosim layout
	for bench in range_change reset_mid_pulse vin_drift; do signoff sim signoff/stim.toml $$bench --corner tt || exit 1; done

blocks: cosim
	for bench in blocks_switches blocks_vccs blocks_mirror_chain blocks_vddl_det blocks_seq blocks_wdog; do signoff sim signoff/stim.toml $$bench --corner tt || exit 1; done

edges: cosim layout
	signoff sim signoff/stim.toml edge_charge edge_charge_5pf edge_charge_10pct edge_charge_1pct \
	  edge_charge_lo edge_charge_lo_10pct edge_charge_lo_1pct --corner tt -j 4 --out $(BUILD)/edges

power_up: cosim layout
	signoff sim signoff/stim.toml power_up_h10u power_up_l10u power_up_h1m power_up_l1m power_up_sag \
	  --corner skew -j 5 --out $(BUILD)/power_up

clock_stop: cosim layout
	signoff sim signoff/stim.toml clock_stop_cath clock_stop_anod clock_stop_mid --corner tt,skew -j 3 --out $(BUILD)/clock_stop

array: cosim layout
	signoff sim signoff/stim.toml array --corner tt,slow --samples 0 -j 2 --out $(BUILD)/array

CROSSINGS := ss_hot_rbcs,ss_hot_rwcs,ff_hot_lowv,ff_cold_lowv,ss_rwcs_cbcs,ff_rbcs_cwcs
# docs/crossings.md records every figure; a row missed at a crossing fails the target.
crossings: cosim layout
	signoff sim benches/crossings.toml blocks_switches blocks_vccs blocks_mirror_chain blocks_vddl_det dc loop pulse_hi \
	  --corner $(CROSSINGS) --samples 0 -j 8 --out $(BUILD)/crossings

# matplotlib in a venv of its own, for the plots alone
$(BUILD)/plotenv/bin/python:
	python3 -m venv $(BUILD)/plotenv
	$(BUILD)/plotenv/bin/pip install --quiet matplotlib

plots: cosim layout $(BUILD)/plotenv/bin/python
	@test -s $(BUILD)/signoff/stim/spec/values.csv || { echo "plots: run signoff run signoff/stim.toml first" >&2; exit 1; }
	signoff sim signoff/stim.toml dc pulse_hi --corner tt --samples 0 -j 2 --out $(BUILD)/plots
	$(BUILD)/plotenv/bin/python docs/plot_datasheet.py $(BUILD)/plots $(BUILD)/signoff/stim/spec/values.csv docs
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/stim_core.gds docs/layout.png

MODEL_RUNS   := $(BUILD)/sim_model/spec/model
MODEL_SV     := model/stim_channel.sv model/phase_charge.sv rtl/stim_seq.sv
MODEL_CORNERS := tt slow fast skew

model: cosim layout
	signoff sim signoff/stim.toml model --corner tt,slow,fast,skew -j 3 --out $(BUILD)/sim_model

model_params:
	@test -s $(MODEL_RUNS)/tt/stim_params.txt || { echo "model_params: run make model first" >&2; exit 1; }
	{ echo "# generated: make model_params copies the model bench's fit at tt (extracted core) here, for the seq bench"; \
	  cat $(MODEL_RUNS)/tt/stim_params.txt; } > model/stim_params_tt.txt

$(BUILD)/model/sweep_tb.vvp: model/sweep_tb.sv $(MODEL_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s sweep_tb -o $@ $^

$(BUILD)/model/frame_tb.vvp: model/frame_tb.sv $(MODEL_SV)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s frame_tb -o $@ $^

model_sweep: $(BUILD)/model/sweep_tb.vvp
	@set -e; for corner in $(MODEL_CORNERS); do \
	  params=$(MODEL_RUNS)/$$corner/stim_params.txt; \
	  test -s $$params || { echo "model_sweep: no $$params; run make model first" >&2; exit 1; }; \
	  vvp -n $< +stim_params=$$params +sweep_out=$(BUILD)/model/sweep_$$corner.txt > $(BUILD)/model/sweep_$$corner.log; \
	  echo "== linearity sweep, model, $$corner"; \
	  $(PYTHON) model/summary.py linearity $(BUILD)/model/sweep_$$corner.txt; \
	done

model_frame: $(BUILD)/model/frame_tb.vvp
	@set -e; params=$(MODEL_RUNS)/tt/stim_params.txt; \
	test -s $$params || { echo "model_frame: no $$params; run make model first" >&2; exit 1; }; \
	$(PYTHON) model/image.py $(BUILD)/model/image.txt; \
	start=$$(date +%s.%N); \
	vvp -n $< +stim_params=$$params +image=$(BUILD)/model/image.txt +frame_out=$(BUILD)/model/frame.txt > $(BUILD)/model/frame.log; \
	end=$$(date +%s.%N); \
	echo "== 32-row frame, model, tt, 100 uA range; per channel in $(BUILD)/model/frame_table.txt"; \
	$(PYTHON) model/summary.py frame $(BUILD)/model/frame.txt --table $(BUILD)/model/frame_table.txt; \
	grep frame_end_us $(BUILD)/model/frame.log; \
	$(PYTHON) -c "print('frame_wall_s = %.1f' % ($$end - $$start))"

clean:
	rm -rf $(BUILD)

# stim: biphasic current stimulator channel on IHP SG13G2.
#
#   make          the main job: the sequencer built, then one full-scale pulse on the 100 uA range
#                 at the typical corner, whole channel on transistors, its figures printed
#   make test     CI's check: build from source, the project's own tests, then `signoff run` on
#                 each configuration in signoff/, and the open items of signoff/pending
#   make review   the design review's benches (range change, reset mid-pulse, VIN drift) at tt
#   make blocks   the block benches at the typical corner
#   make edges    one pulse with the phase edges' charges: 1 pF and 5 pF on CH and REF, and at
#                 10 % of full scale, at the typical corner
#   make power_up power-up in both supply orders and a VDDL sag mid-pulse, at the skew corner
#   make clock_stop  the clock stopped mid-cathodic and mid-anodic and restarted 1 ms later, at
#                 the typical and skew corners
#   make crossings  each block's shortest bench at the crossings that the four corners miss
#                 (benches/crossings.toml); docs/crossings.md records the table
#   make layout   stim_core drawn by Magic from the kit's generators, EXTBlock added by KLayout:
#                 build/layout/stim_core.gds, which signoff/stim_core.toml and signoff/stim.toml read
#   make cosim    the sequencer compiled for ngspice's d_cosim (Icarus, through ivlng):
#                 build/cosim/stim_seq.vvp, which benches/inc/seq_drive.inc loads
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

.PHONY: all pulse cosim layout test unit signoff review blocks edges power_up clock_stop crossings clean

all: pulse

pulse: cosim layout
	signoff sim signoff/stim.toml pulse_hi --corner tt

cosim: $(BUILD)/cosim/stim_seq.vvp

# -s names the top, so the wrapper is the only root module: ivlng takes the first root
# module's ports as the co-simulation's inputs and outputs.
$(BUILD)/cosim/stim_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s stim_seq_cosim -o $@ $(SEQ_RTL)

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
	signoff sim signoff/stim.toml edge_charge edge_charge_5pf edge_charge_10pct --corner tt -j 3 --out $(BUILD)/edges

power_up: cosim layout
	signoff sim signoff/stim.toml power_up_h10u power_up_l10u power_up_h1m power_up_l1m power_up_sag \
	  --corner skew -j 5 --out $(BUILD)/power_up

clock_stop: cosim layout
	signoff sim signoff/stim.toml clock_stop_cath clock_stop_anod --corner tt,skew -j 3 --out $(BUILD)/clock_stop

CROSSINGS := ss_hot_rbcs,ss_hot_rwcs,ff_hot_lowv,ff_cold_lowv,ss_rwcs_cbcs,ff_rbcs_cwcs
# function_typ is held at tt alone, so it reads as missed at every crossing and the command
# exits non-zero; docs/crossings.md records every figure.
crossings: cosim layout
	-signoff sim benches/crossings.toml blocks_switches blocks_vccs blocks_mirror_chain blocks_vddl_det dc loop pulse_hi \
	  --corner $(CROSSINGS) --samples 0 -j 8 --out $(BUILD)/crossings

clean:
	rm -rf $(BUILD)

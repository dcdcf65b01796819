# stim: biphasic current stimulator channel on IHP SG13G2.
#
#   make          the main job: the sequencer built, then one full-scale pulse on the 100 uA range
#                 at the typical corner, whole channel on transistors, its figures printed
#   make test     CI's check: build from source, the project's own tests, then `signoff run` on
#                 each configuration in signoff/, and the open items of signoff/pending
#   make review   the design review's benches (R5, R8, R10) at the typical corner
#   make blocks   the block benches of the first cut at the typical corner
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

.PHONY: all pulse cosim layout test unit signoff review blocks clean

all: pulse

pulse: cosim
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

# every configuration, whole; SIGNOFF FAIL or ERROR stops here, and the open items are printed
signoff: cosim layout
	@set -o pipefail; status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee $(BUILD)/$$(basename $$config .toml).signoff.log || status=1; \
	  tail -n 1 $(BUILD)/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "== signoff/pending: rows not met or not built yet, each with its reason"; \
	cat signoff/pending; \
	exit $$status

review: cosim
	for bench in review_range review_reset review_slope; do signoff sim signoff/stim.toml $$bench --corner tt || exit 1; done

blocks: cosim
	for bench in blocks_switches blocks_vccs blocks_seq; do signoff sim signoff/stim.toml $$bench --corner tt || exit 1; done

clean:
	rm -rf $(BUILD)

# stim: biphasic current stimulator channel on IHP SG13G2.
#
#   make          the main job: the sequencer built, then one full-scale pulse on the 100 uA range
#                 at the typical corner, whole channel on transistors, its figures printed
#   make test     CI's check: build from source, the project's own tests, then `signoff run` on
#                 each configuration in signoff/, and the open items of signoff/pending
#   make review   the design review's benches (R5, R8, R10) at the typical corner
#   make blocks   the block benches of the first cut at the typical corner
#   make power_up power-up in both supply orders and a VDDL sag mid-pulse, at the skew corner
#   make cosim    the sequencer compiled for ngspice's d_cosim (Icarus, through ivlng):
#                 build/cosim/stim_seq.vvp, which benches/inc/seq_drive.inc loads
#   make clean    remove build/

SHELL    := /bin/bash
IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

SEQ_RTL  := rtl/stim_seq.sv rtl/stim_seq_cosim.sv

.PHONY: all pulse cosim test unit signoff review blocks power_up clean

all: pulse

pulse: cosim
	signoff sim signoff/stim.toml pulse_hi --corner tt

cosim: $(BUILD)/cosim/stim_seq.vvp

# -s names the top, so the wrapper is the only root module: ivlng takes the first root
# module's ports as the co-simulation's inputs and outputs.
$(BUILD)/cosim/stim_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s stim_seq_cosim -o $@ $(SEQ_RTL)

test: cosim unit signoff

# the project's own measurements on synthetic records of known figures
unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; SIGNOFF FAIL or ERROR stops here, and the open items are printed
signoff: cosim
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
	for bench in blocks_switches blocks_vccs blocks_seq blocks_vddl_det; do signoff sim signoff/stim.toml $$bench --corner tt || exit 1; done

power_up: cosim
	for bench in power_up_h10u power_up_l10u power_up_h1m power_up_l1m power_up_sag; do \
	  signoff sim signoff/stim.toml $$bench --corner skew --out $(BUILD)/sim_$$bench || exit 1; \
	done

clean:
	rm -rf $(BUILD)

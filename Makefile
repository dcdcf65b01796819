# stim: biphasic current stimulator channel on IHP SG13G2.
#
#   make cosim   the sequencer compiled for ngspice's d_cosim (Icarus, through ivlng):
#                build/cosim/stim_seq.vvp, which seq_drive.inc loads
#   make clean   remove build/

IVERILOG ?= iverilog
BUILD    := build

SEQ_RTL  := rtl/stim_seq.sv rtl/stim_seq_cosim.sv

.PHONY: cosim clean

cosim: $(BUILD)/cosim/stim_seq.vvp

# -s names the top, so the wrapper is the only root module: ivlng takes the first root
# module's ports as the co-simulation's inputs and outputs.
$(BUILD)/cosim/stim_seq.vvp: $(SEQ_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s stim_seq_cosim -o $@ $(SEQ_RTL)

clean:
	rm -rf $(BUILD)

* seq_drive.inc: the sequencer stim_seq in a bench, through ngspice's d_cosim (Icarus).
*
* The RTL (rtl/stim_seq.sv behind rtl/stim_seq_cosim.sv) is compiled by `make cosim` into
* build/cosim/stim_seq.vvp, which the d_cosim model below loads through ivlng. $ROOT is the
* project's root, put in by the sign-off tool; for a run by hand, copy this file and replace
* $ROOT with the absolute path of the project (sed 's#\$ROOT#/abs/path#').
*
* Inputs CLK RST_N START RANGE_SEL are analog nodes: RST_N, START and RANGE_SEL are each received
* by a kit buffer (sg13g2_buf_1 on VDDL), CLK by its pin load alone (see below), and turned into
* logic levels by an adc_bridge at VDDL/2.
* Outputs leave the co-simulation through dac_bridges (0 to VDDL) into kit buffers
* (sg13g2_buf_2 on VDDL), whose outputs are the ports: the level shifters see a real
* standard-cell driver, never a bridge.
* The kit standard cells are not included here: the sign-off tool supplies them; a hand run
* adds `.include sg13g2_stdcell.spice` (found through the kit's .spiceinit sourcepath).
* Needs .param vddl (the VDDL level of the corner).
*
* Bridge timing, set so that none falls back on XSPICE's 1 ns defaults:
*  adc_bridge 10 ps: the buffers in front carry the real input delay and edges.
*  d_cosim delay 200 ps: a kit flop's clock-to-output (estimate); every output is a flop.
*  dac_bridge 100 ps edges: about a flop output's slew into one buffer input (estimate).
* dac_bridge levels follow the corner: out_high={vddl} (ngspice takes a parameter
* expression on a .model line); the output buffers restore the edges.
*
* Port order of the co-simulation (see rtl/stim_seq_cosim.sv): the first node of each list
* is the most significant bit of its vector.
*   din  [range_sel start rst_n clk]
*   dout [busy range_q shrt nref nch pref pch]

.model seqsim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/stim_seq.vvp"] delay=200p)

.subckt stim_seq_drive VDDL VSS CLK RST_N START RANGE_SEL PCH PREF NCH NREF SHORT RANGE BUSY
* Input receivers (kit cells on VDDL)
* The clock enters the adc_bridge straight from its 1 kOhm source with its 5 ns edges: a kit
* buffer here switched at every edge and doubled the pulse benches' time points (about 1,750
* against 890 per 20 us); its input pin is kept as a load.
* estimate: the clock pin and its route
Cw_clk CLK VSS 5f
Xi_rst   rst_b   RST_N     VDDL VSS sg13g2_buf_1 $ reset receiver
Xi_start start_b START     VDDL VSS sg13g2_buf_1 $ start receiver
Xi_rsel  rsel_b  RANGE_SEL VDDL VSS sg13g2_buf_1 $ range select receiver

* Analog to logic, one threshold at VDDL/2 (in_low = in_high: no unknown state, so the
* clock never passes through x, which Verilog would count as an extra edge)
Aadc [rsel_b start_b rst_b CLK] [rsel_d start_d rst_d clk_d] seq_adc
.model seq_adc adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)

* The sequencer (RTL, Icarus)
Aseq [rsel_d start_d rst_d clk_d] [busy_d rng_d shrt_d nref_d nch_d pref_d pch_d] seqsim

* Logic to analog, 0 to VDDL
Adac [busy_d rng_d shrt_d nref_d nch_d pref_d pch_d] [busy_a rng_a shrt_a nref_a nch_a pref_a pch_a] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=100p t_fall=100p)

* Output drivers (kit cells on VDDL); their outputs are the ports
Xo_pch   PCH   pch_a  VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_pref  PREF  pref_a VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_nch   NCH   nch_a  VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_nref  NREF  nref_a VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_shrt  SHORT shrt_a VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_rng   RANGE rng_a  VDDL VSS sg13g2_buf_2 $ drives one level shifter input
Xo_busy  BUSY  busy_a VDDL VSS sg13g2_buf_2 $ status output

* Routes from the sequencer to the channel's logic inputs, about 50 um of metal each.
* estimate
Cw_pch   PCH   VSS 10f
* estimate
Cw_pref  PREF  VSS 10f
* estimate
Cw_nch   NCH   VSS 10f
* estimate
Cw_nref  NREF  VSS 10f
* estimate
Cw_shrt  SHORT VSS 10f
* estimate
Cw_rng   RANGE VSS 10f
* estimate
Cw_busy  BUSY  VSS 10f
.ends stim_seq_drive

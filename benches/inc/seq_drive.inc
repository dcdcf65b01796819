* seq_drive: the sequencer stim_seq through ngspice's d_cosim (Icarus), with kit receivers and drivers
* `make cosim` builds build/cosim/stim_seq.vvp. The sign-off tool puts the project's root in
* for $ROOT and supplies the kit's standard cells; a hand run replaces $ROOT with the absolute
* path and includes sg13g2_stdcell.spice. Needs .param vddl.
* Vectors, most significant bit first (rtl/stim_seq_cosim.sv):
*   din  [clk_ok vddl_ok range_sel start rst_n clk]
*   dout [hold wake busy range_q shrt nref nch pref pch]
* CLK and CLKOK come from the clock watchdog (stim_wdog's CLKI and CLKOK) where the including
* bench instances it; where the bench leaves it out, CLK comes from the clock source and CLKOK
* from a kit tie cell.

* Bridge timing is set, because XSPICE falls back on 1 ns otherwise: adc_bridge 10 ps (the
* buffers in front carry the real delay), d_cosim 200 ps (a kit flop's clock-to-output,
* estimate), dac_bridge 100 ps edges (a flop output into one buffer input, estimate).
.model seqsim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/stim_seq.vvp"] delay=200p)

.subckt stim_seq_drive VDDL VSS CLK RST_N START RANGE_SEL VGOOD CLKOK PCH PREF NCH NREF SHORT RANGE BUSY WAKE HOLD

* input receivers
* The clock enters the adc_bridge straight from the watchdog's receiver, or from its 1 kOhm source
* where the bench leaves the watchdog out, and a kit buffer's pin is kept as its load only: a
* buffer that switched at every edge doubled the pulse benches' time points.
Cw_clk CLK VSS 5f ; estimate: the clock pin and its route
Xi_rst rst_b RST_N VDDL VSS sg13g2_buf_1 ; reset receiver
Xi_start start_b START VDDL VSS sg13g2_buf_1 ; start receiver
Xi_rsel rsel_b RANGE_SEL VDDL VSS sg13g2_buf_1 ; range select receiver
Xi_vgood vgood_b VGOOD VDDL VSS sg13g2_buf_1 ; supply-good receiver
Xi_clkok clkok_b CLKOK VDDL VSS sg13g2_buf_1 ; clock-good receiver, from stim_wdog

* analog to logic
* One threshold at VDDL/2 (in_low = in_high): the clock never passes through x, which Verilog
* would count as an extra edge.
Aadc [clkok_b vgood_b rsel_b start_b rst_b CLK] [clkok_d vgood_d rsel_d start_d rst_d clk_d] seq_adc
.model seq_adc adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)

* the sequencer
Aseq [clkok_d vgood_d rsel_d start_d rst_d clk_d] [hold_d wake_d busy_d rng_d shrt_d nref_d nch_d pref_d pch_d] seqsim

* logic to analog, 0 to VDDL
Adac [hold_d wake_d busy_d rng_d shrt_d nref_d nch_d pref_d pch_d] [hold_a wake_a busy_a rng_a shrt_a nref_a nch_a pref_a pch_a] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=100p t_fall=100p)

* output drivers
Xo_pch PCH pch_a VDDL VSS sg13g2_buf_2 ; drives one level shifter input
Xo_pref PREF pref_a VDDL VSS sg13g2_buf_2 ; drives one level shifter input
Xo_nch NCH nch_a VDDL VSS sg13g2_buf_2 ; drives one level shifter input
Xo_nref NREF nref_a VDDL VSS sg13g2_buf_2 ; drives one level shifter input
Xo_shrt SHORT shrt_a VDDL VSS sg13g2_buf_2 ; drives the shorting shifter's input inverter
Xo_rng RANGE rng_a VDDL VSS sg13g2_buf_2 ; drives one level shifter input
Xo_busy BUSY busy_a VDDL VSS sg13g2_buf_2 ; status output
Xo_wake WAKE wake_a VDDL VSS sg13g2_buf_2 ; drives the wake level shifter input
Xo_hold HOLD hold_a VDDL VSS sg13g2_buf_2 ; drives the imaging pixels' hold line

* routes to the channel, about 50 um of metal each
Cw_pch PCH VSS 10f ; estimate
Cw_pref PREF VSS 10f ; estimate
Cw_nch NCH VSS 10f ; estimate
Cw_nref NREF VSS 10f ; estimate
Cw_shrt SHORT VSS 10f ; estimate
Cw_rng RANGE VSS 10f ; estimate
Cw_busy BUSY VSS 10f ; estimate
Cw_wake WAKE VSS 10f ; estimate
Cw_hold HOLD VSS 10f ; estimate
.ends stim_seq_drive

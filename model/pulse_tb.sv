`timescale 1ns/1ps
// One full-scale pulse of the channel model on each range, through the sequencer: reset, its
// 500 cycles of shorting, then START. Prints the phase charges, and the double layer's voltage
// when shorting begins and 500 us later. +stim_params=FILE names the parameter file.
module pulse_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;

  // 1 MHz, rising edges on whole microseconds
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  genvar r;
  for (r = 0; r < 2; r++) begin : range
    logic pch, pref, nch, nref, shrt, range_q, busy, wake, hold, done;
    real  i_tissue, v_dl, q_tissue, q_cath, q_anod, v_short;
    stim_seq seq (
      .clk(clk), .rst_n(rst_n), .vddl_ok(1'b1), .clk_ok(1'b1), .start(start), .range_sel(r == 1),
      .pch(pch), .pref(pref), .nch(nch), .nref(nref), .shrt(shrt), .range_q(range_q), .busy(busy),
      .wake(wake), .hold(hold)
    );
    stim_channel_model channel (
      .vin(1.0), .range_q(range_q), .pch(pch), .pref(pref), .nch(nch), .nref(nref), .shrt(shrt),
      .wake(wake), .i_tissue(i_tissue), .v_dl(v_dl), .q_tissue(q_tissue)
    );
    phase_charge probe (
      .clk(clk), .shrt(shrt), .nch(nch), .pch(pch), .q_tissue(q_tissue), .v_dl(v_dl),
      .q_cath(q_cath), .q_anod(q_anod), .v_short(v_short), .done(done)
    );
  end

  initial begin
    #2200 rst_n = 1'b1;
    wait (!range[0].busy && !range[1].busy);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (range[0].done && range[1].done);
    // done rises as shorting begins; the residual is read 500 us later, on a clock edge
    #500us;
    #0;
    $display("model_q_cath_hi = %.9e", range[1].q_cath);
    $display("model_q_anod_hi = %.9e", range[1].q_anod);
    $display("model_vdl_end_hi = %.9e", range[1].v_short);
    $display("model_vres_hi = %.9e", range[1].v_dl);
    $display("model_q_cath_lo = %.9e", range[0].q_cath);
    $display("model_q_anod_lo = %.9e", range[0].q_anod);
    $display("model_vdl_end_lo = %.9e", range[0].v_short);
    $display("model_vres_lo = %.9e", range[0].v_dl);
    $finish;
  end

  initial begin
    #5ms $fatal(1, "pulse_tb: no pulse within 5 ms");
  end

endmodule

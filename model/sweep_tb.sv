`timescale 1ns/1ps
// The 256-step linearity sweep: one full pulse of 256 channel models on each range, the input of
// channel n at n/255 V, all timed by one sequencer a range. Writes "range code vin q_cath q_anod
// v_short" a channel to the file named by +sweep_out=FILE; +stim_params=FILE as for the model.
module sweep_tb;

  localparam int CODES = 256;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  int   out;
  string path;

  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  genvar r, n;
  for (r = 0; r < 2; r++) begin : range
    logic pch, pref, nch, nref, shrt, range_q, busy, wake, hold;
    stim_seq seq (
      .clk(clk), .rst_n(rst_n), .vddl_ok(1'b1), .clk_ok(1'b1), .start(start), .range_sel(r == 1),
      .pch(pch), .pref(pref), .nch(nch), .nref(nref), .shrt(shrt), .range_q(range_q), .busy(busy),
      .wake(wake), .hold(hold)
    );
    for (n = 0; n < CODES; n++) begin : code
      real  i_tissue, v_dl, q_tissue, q_cath, q_anod, v_short;
      logic done;
      stim_channel_model channel (
        .vin(n / real'(CODES - 1)), .range_q(range_q), .pch(pch), .pref(pref), .nch(nch),
        .nref(nref), .shrt(shrt), .wake(wake), .i_tissue(i_tissue), .v_dl(v_dl), .q_tissue(q_tissue)
      );
      phase_charge probe (
        .clk(clk), .shrt(shrt), .nch(nch), .pch(pch), .q_tissue(q_tissue), .v_dl(v_dl),
        .q_cath(q_cath), .q_anod(q_anod), .v_short(v_short), .done(done)
      );
      always @(posedge done)
        $fdisplay(out, "%0d %0d %.6f %.9e %.9e %.9e", r, n, n / real'(CODES - 1), q_cath, q_anod, v_short);
    end
  end

  initial begin
    if (!$value$plusargs("sweep_out=%s", path)) $fatal(1, "sweep_tb: no +sweep_out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "sweep_tb: cannot write %s", path);
    $fdisplay(out, "range code vin q_cath q_anod v_short");
    #2200 rst_n = 1'b1;
    wait (!range[0].busy && !range[1].busy);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (range[0].busy && range[1].busy);
    wait (!range[0].busy && !range[1].busy);
    #1us;
    $fclose(out);
    $finish;
  end

  initial begin
    #5ms $fatal(1, "sweep_tb: the sweep did not finish within 5 ms");
  end

endmodule

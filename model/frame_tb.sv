`timescale 1ns/1ps
// A 32-row frame of 32 x 32 channel models: each row is one sequencer and its 32 channels, the
// rows pulsed one after another, each as soon as the one before has finished its shorting. The
// inputs are the pixel voltages of +image=FILE (32 lines of 32 values, V); +range=0 or 1 (default
// 1, the 100 uA range); +stim_params=FILE as for the model. Writes "row column vin q_cath q_anod
// v_end" a channel to +frame_out=FILE, v_end being the double layer's voltage at the frame's end.
module frame_tb;

  localparam int ROWS = 32;
  localparam int COLUMNS = 32;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic range_sel = 1'b1;
  logic [ROWS-1:0] start = '0;
  logic [ROWS-1:0] busy;
  real  pixel [0:ROWS*COLUMNS-1];
  real  q_cath_of [0:ROWS*COLUMNS-1];
  real  q_anod_of [0:ROWS*COLUMNS-1];
  real  v_end_of [0:ROWS*COLUMNS-1];
  event frame_end;
  int   out;

  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
  end

  genvar r, c;
  for (r = 0; r < ROWS; r++) begin : row
    logic pch, pref, nch, nref, shrt, range_q, wake, hold;
    stim_seq seq (
      .clk(clk), .rst_n(rst_n), .vddl_ok(1'b1), .clk_ok(1'b1), .start(start[r]), .range_sel(range_sel),
      .pch(pch), .pref(pref), .nch(nch), .nref(nref), .shrt(shrt), .range_q(range_q), .busy(busy[r]),
      .wake(wake), .hold(hold)
    );
    for (c = 0; c < COLUMNS; c++) begin : column
      real  vin, i_tissue, v_dl, q_tissue, q_cath, q_anod, v_short;
      logic done;
      stim_channel_model channel (
        .vin(vin), .range_q(range_q), .pch(pch), .pref(pref), .nch(nch), .nref(nref), .shrt(shrt),
        .wake(wake), .i_tissue(i_tissue), .v_dl(v_dl), .q_tissue(q_tissue)
      );
      phase_charge probe (
        .clk(clk), .shrt(shrt), .nch(nch), .pch(pch), .q_tissue(q_tissue), .v_dl(v_dl),
        .q_cath(q_cath), .q_anod(q_anod), .v_short(v_short), .done(done)
      );
      initial vin = 0.0;
      initial #1 vin = pixel[r * COLUMNS + c];
      always @(posedge done) begin
        q_cath_of[r * COLUMNS + c] = q_cath;
        q_anod_of[r * COLUMNS + c] = q_anod;
      end
      always @(frame_end) v_end_of[r * COLUMNS + c] = v_dl;
    end
  end

  // image
  initial begin : read_image
    string path, line;
    int    fd, n, i, number;
    real   value;
    if (!$value$plusargs("image=%s", path)) $fatal(1, "frame_tb: no +image=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "frame_tb: cannot open %s", path);
    n = 0;
    while (n < ROWS * COLUMNS && $fscanf(fd, "%g", value) == 1) begin
      pixel[n] = value;
      n += 1;
    end
    if (n != ROWS * COLUMNS || $fscanf(fd, "%g", value) == 1)
      $fatal(1, "frame_tb: %s must hold exactly %0d pixel voltages", path, ROWS * COLUMNS);
    $fclose(fd);
    if ($value$plusargs("range=%d", number)) range_sel = (number != 0);
  end

  // rows one after another
  initial begin : frame
    string path;
    int    i, j;
    if (!$value$plusargs("frame_out=%s", path)) $fatal(1, "frame_tb: no +frame_out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "frame_tb: cannot write %s", path);
    #2200 rst_n = 1'b1;
    wait (busy == '0);
    for (i = 0; i < ROWS; i++) begin
      @(negedge clk) start[i] = 1'b1;
      @(negedge clk) start[i] = 1'b0;
      wait (busy[i] == 1'b0);
    end

    // the frame ends at the clock edge after the last row's shorting
    @(posedge clk);
    #0;
    -> frame_end;
    #0;
    $fdisplay(out, "row column vin q_cath q_anod v_end");
    for (i = 0; i < ROWS; i++) begin
      for (j = 0; j < COLUMNS; j++) begin
        $fdisplay(out, "%0d %0d %.6f %.9e %.9e %.9e", i, j, pixel[i * COLUMNS + j],
                  q_cath_of[i * COLUMNS + j], q_anod_of[i * COLUMNS + j], v_end_of[i * COLUMNS + j]);
      end
    end
    $fclose(out);
    $display("frame_end_us = %.1f", $realtime / 1000.0);
    $finish;
  end

  initial begin
    #40ms $fatal(1, "frame_tb: the frame did not finish within 40 ms");
  end

endmodule

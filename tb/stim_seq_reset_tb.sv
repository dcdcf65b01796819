`timescale 1ns/1ps
// Icarus reset test of stim_seq. Every flop starts unknown. Each case asserts one reset source
// while start and range_sel (and, for clk_ok, the clock) take random 0, 1 and X values, then
// releases it with known inputs and runs one pulse. An output that is X or Z at any sample is
// counted; the test prints "reset_unknown = N", or no figure when the flops were not unknown
// before the reset or no pulse followed it.
module stim_seq_reset_tb;

  localparam int NCases = 4;

  integer              unknown [0:NCases-1];
  logic [NCases-1:0]   ready;
  logic [NCases-1:0]   done;

  stim_seq_reset_case #(.Source(0), .Seed(11)) case_rst_n   (.unknown(unknown[0]), .ready(ready[0]), .done(done[0]));
  stim_seq_reset_case #(.Source(1), .Seed(12)) case_vddl_ok (.unknown(unknown[1]), .ready(ready[1]), .done(done[1]));
  stim_seq_reset_case #(.Source(2), .Seed(13)) case_clk_ok  (.unknown(unknown[2]), .ready(ready[2]), .done(done[2]));
  stim_seq_reset_case #(.Source(3), .Seed(14)) case_at_zero (.unknown(unknown[3]), .ready(ready[3]), .done(done[3]));

  initial begin
    int total;
    wait (&done === 1'b1);
    total = 0;
    for (int k = 0; k < NCases; k++) total += unknown[k];
    if (&ready === 1'b1) $display("reset_unknown = %0d", total);
    else $display("ERROR: reset test not valid: outputs known before the reset, or no pulse after it");
    $finish;
  end

endmodule

// Source: 0 rst_n, 1 vddl_ok, 2 clk_ok with the clock unknown, 3 every reset low from time zero.
module stim_seq_reset_case #(parameter int Source = 0, parameter int Seed = 1) (
  output integer unknown,
  output logic   ready,
  output logic   done
);

  localparam real Period = 1000.0;
  localparam real Hold   = 20000.0;          // ns in reset

  logic phase = 1'b0, clk_unknown = 1'b0;
  logic clk;
  logic rst_n = (Source != 3), vddl_ok = (Source != 3), clk_ok = (Source != 3);
  logic start, range_sel;
  logic pch, pref, nch, nref, shrt, range_q, busy, wake, hold;
  logic in_reset = (Source == 3);
  logic pulse_seen;
  integer seed = Seed;

  wire [8:0] outputs = {pch, pref, nch, nref, shrt, range_q, busy, wake, hold};

  stim_seq dut (
    .clk, .rst_n, .vddl_ok, .clk_ok, .start, .range_sel,
    .pch, .pref, .nch, .nref, .shrt, .range_q, .busy, .wake, .hold
  );

  always #(Period / 2) phase = ~phase;
  assign clk = clk_unknown ? 1'bx : phase;

  function automatic string case_name();
    case (Source)
      0:       return "rst_n";
      1:       return "vddl_ok";
      2:       return "clk_ok";
      default: return "all resets low from time zero";
    endcase
  endfunction

  function automatic logic random_level();
    case ($unsigned($random(seed)) % 3)
      0:       return 1'b0;
      1:       return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic sample(input string where);
    if ((^outputs) === 1'bx) begin
      unknown++;
      $display("UNKNOWN at %0.3f us, %s, %s: pch pref nch nref shrt range_q busy wake hold %b",
               $realtime / 1000.0, case_name(), where, outputs);
    end
  endtask

  task automatic assert_reset(input logic level);
    case (Source)
      0:       rst_n = level;
      1:       vddl_ok = level;
      default: clk_ok = level;
    endcase
  endtask

  // every 50 ns while in reset, with start and range_sel moved at random
  initial begin
    #(Period / 4 + 0.001);
    while (in_reset) begin
      if (Source != 3 || $realtime > Period / 2) sample("in reset");
      start     = random_level();
      range_sel = random_level();
      #50;
    end
  end

  initial begin
    unknown = 0;
    done    = 1'b0;
    ready   = 1'b0;

    // Precondition: the flops start unknown. A reset held low from time zero gives the
    // asynchronous clear no edge, so in simulation that case takes it at the first rising edge.
    #(Period / 4);
    ready = outputs === 9'bx;
    if (Source != 3) begin
      if (Source == 2) clk_unknown = 1'b1;
      assert_reset(1'b0);
      in_reset = 1'b1;
      #(Hold);
      clk_unknown = 1'b0;
      #(3 * Period);
    end else begin
      #(Hold);
    end

    // release with known inputs, then one pulse
    start     = 1'b0;
    range_sel = 1'b1;
    in_reset  = 1'b0;
    if (Source == 3) begin rst_n = 1'b1; vddl_ok = 1'b1; clk_ok = 1'b1; end
    else assert_reset(1'b1);
    repeat (600) @(negedge clk) sample("after release");
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    pulse_seen = 1'b0;
    repeat (800) @(negedge clk) begin
      sample("in a pulse after release");
      if (nch === 1'b1) pulse_seen = 1'b1;
    end
    ready = ready && pulse_seen && busy === 1'b0;
    done = 1'b1;
  end

endmodule

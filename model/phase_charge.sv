`timescale 1ns/1ps
// Phase charges of one pulse from a channel model's q_tissue, over the windows of the
// specification (section 3): shorting's end to the middle of the gap, and from there to
// shorting's start. The sequencer's outputs change only on clock edges, so every window bound
// is a clock edge (the gap's middle too, for an even gap), where the model's q_tissue is exact.
// Each read waits #0, so it follows the model's own update at that time.
module phase_charge (
  input  logic clk,
  input  logic shrt, nch, pch,   // the sequencer's outputs
  input  real  q_tissue,
  input  real  v_dl,
  output real  q_cath,
  output real  q_anod,
  output real  v_short,          // v_dl when shorting begins
  output logic done
);

  localparam int DEPTH = 64;    // clock edges a gap may last

  real  gap_q [0:DEPTH-1];
  real  gap_t [0:DEPTH-1];
  real  q_short_end, q_middle, t_middle;
  real  gap_start, gap_end;
  int   count, i;

  initial done = 1'b0;

  initial begin
    @(negedge shrt);
    #0 q_short_end = q_tissue;

    // q at each clock edge of the gap, read before that edge's own changes, until P_CH is on
    @(negedge nch);
    gap_start = $realtime;
    count = 0;
    fork
      @(posedge pch) gap_end = $realtime;
      while (pch !== 1'b1) begin
        @(posedge clk);
        #0;
        if (count == DEPTH) $fatal(1, "phase_charge: a gap of more than %0d clock edges", DEPTH);
        gap_q[count] = q_tissue;
        gap_t[count] = $realtime;
        count += 1;
      end
    join
    t_middle = (gap_start + gap_end) / 2;
    q_middle = 0.0;
    for (i = 0; i < count && gap_t[i] != t_middle; i++);
    if (i == count) $fatal(1, "phase_charge: the gap's middle at %.1f ns is not a clock edge", t_middle);

    @(posedge shrt);
    #0;
    q_cath = gap_q[i] - q_short_end;
    q_anod = q_tissue - gap_q[i];
    v_short = v_dl;
    done = 1'b1;
  end

endmodule

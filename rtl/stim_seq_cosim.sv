`timescale 1ns/1ps
// stim_seq with one input vector and one output vector, the top module of the ngspice d_cosim
// co-simulation (Icarus through ivlng; Verilator would reorder separate ports).
//
// d_cosim maps each vector most significant bit first: the first node of the instance's
// input list is din[5], the first of its output list is dout[8]. So the instance reads
//   [clk_ok vddl_ok range_sel start rst_n clk] [hold wake busy range_q shrt nref nch pref pch]
module stim_seq_cosim (
  input  logic [5:0] din,   // {clk_ok, vddl_ok, range_sel, start, rst_n, clk}
  output logic [8:0] dout   // {hold, wake, busy, range_q, shrt, nref, nch, pref, pch}
);

  stim_seq u_seq (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .start     (din[2]),
    .range_sel (din[3]),
    .vddl_ok   (din[4]),
    .clk_ok    (din[5]),
    .pch       (dout[0]),
    .pref      (dout[1]),
    .nch       (dout[2]),
    .nref      (dout[3]),
    .shrt      (dout[4]),
    .range_q   (dout[5]),
    .busy      (dout[6]),
    .wake      (dout[7]),
    .hold      (dout[8])
  );

endmodule

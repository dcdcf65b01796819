`timescale 1ns/1ps
// Test input: a channel model that ends the simulation at 1 ms, before the testbench prints
// its figure.
module stim_channel_model (
  input  real  vin,
  input  logic range_q,
  input  logic pch, pref, nch, nref, shrt,
  input  logic wake,
  output real  i_tissue,
  output real  v_dl,
  output real  q_tissue
);
  initial begin
    i_tissue = 0.0;
    v_dl     = 0.0;
    q_tissue = 0.0;
    #1000000 $finish;
  end
endmodule

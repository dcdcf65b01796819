`timescale 1ns/1ps
// Test input: a channel model cut off in its port list, which must not compile.
module stim_channel_model (
  input  real  vin,
  input  logic range_q,
  input  logic pch, pref, nch,

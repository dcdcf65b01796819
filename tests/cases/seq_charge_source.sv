`timescale 1ns/1ps
// Test input for tb/stim_seq_tb.sv, in place of the channel model: an ideal current of
// -cathodic_scale x vin x full scale while pref and nch are on and +anodic_scale x vin x full
// scale while pch and nref are on, none while wake is low, integrated exactly at each switch
// change, so every pulse's charges and imbalance are known. The two scales are read from the
// +stim_params file as "name value" lines.
module stim_channel_model (
  input  real  vin,
  input  logic range_q,
  input  logic pch, pref, nch, nref, shrt,
  input  logic wake,
  output real  i_tissue,
  output real  v_dl,
  output real  q_tissue
);

  real     cathodic_scale = 0.0, anodic_scale = 0.0;
  realtime t_last = 0;

  initial begin
    string file, name;
    real   value;
    integer fd;
    i_tissue = 0.0;
    v_dl     = 0.0;
    q_tissue = 0.0;
    if (!$value$plusargs("stim_params=%s", file)) $fatal(1, "no +stim_params");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "cannot open %s", file);
    while ($fscanf(fd, "%s %f\n", name, value) == 2) begin
      if (name == "cathodic_scale") cathodic_scale = value;
      else if (name == "anodic_scale") anodic_scale = value;
      else $fatal(1, "unknown parameter %s", name);
    end
    $fclose(fd);
  end

  always @(pch or pref or nch or nref or range_q or wake) begin
    real full_scale;
    q_tissue = q_tissue + i_tissue * ($realtime - t_last) * 1e-9;
    t_last   = $realtime;
    full_scale = range_q ? 100e-6 : 25e-6;
    if (!wake)             i_tissue = 0.0;
    else if (pref && nch)  i_tissue = -cathodic_scale * vin * full_scale;
    else if (pch && nref)  i_tissue = anodic_scale * vin * full_scale;
    else                   i_tissue = 0.0;
  end

endmodule

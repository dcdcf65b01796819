`timescale 1ns/1ps
// Test input for tests/test_model.py: the channel model held cathodic on the 100 uA range at
// full scale, put to sleep from 20 to 40 us. Prints the tissue current and charge as the model
// held them at 19, 21, 39 and 41 us; +stim_params=FILE names the parameter file.
module model_wake_tb;

  logic wake = 1'b1;
  real  i_tissue, v_dl, q_tissue;

  stim_channel_model channel (
    .vin(1.0), .range_q(1'b1), .pch(1'b0), .pref(1'b1), .nch(1'b1), .nref(1'b0), .shrt(1'b0),
    .wake(wake), .i_tissue(i_tissue), .v_dl(v_dl), .q_tissue(q_tissue)
  );

  task automatic show(input string name);
    $display("i_%s = %.9e", name, i_tissue);
    $display("q_%s = %.9e", name, q_tissue);
  endtask

  // Read half a step after the model's update, which would race a read on the step itself.
  initial begin
    #19.5us show("19us");
    #0.5us wake = 1'b0;
    #1.5us show("21us");
    #18us show("39us");
    #0.5us wake = 1'b1;
    #1.5us show("41us");
    $finish;
  end

endmodule

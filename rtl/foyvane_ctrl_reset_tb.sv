`timescale 1ns / 1ps

module foyvane_ctrl_reset_tb;

  `include "foyvane_ctrl_harness.svh"

  int samples;
  int unknown_outputs;

  // every output bit that is x or z counts once per sample
  task automatic sample(input string step);
    logic [8:0] outputs;

    #2;
    outputs = {swap_n, swap_b_n, therm_n};
    samples++;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown_outputs++;
    if ($isunknown(outputs))
      $display("%0t ns, %s: outputs %b", $time, step, outputs);
  endtask

  // the counter is unknown until the first reset, so sampling starts with rst_n low.
  // rst_n falls after time zero to avoid a race with the flip-flops at start-up.
  initial begin
    samples = 0;
    unknown_outputs = 0;

    code = 4'd5;
    test_en = 1'b1;
    strobe = 1'b0;
    rst_n = 1'b1;
    #5 rst_n = 1'b0;

    // reset held
    sample("reset, test mode");
    test_en = 1'b0;
    sample("reset, code");
    test_en = 1'b1;
    #10 rst_n = 1'b1;

    // after release
    sample("released, test mode");
    test_en = 1'b0;
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      sample("released, code");
    end

    // counter in use
    test_en = 1'b1;
    repeat (17) begin
      pulse_strobe();
      sample("counter");
    end
    test_en = 1'b0;
    sample("counter left");
    test_en = 1'b1;
    sample("counter resumed");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

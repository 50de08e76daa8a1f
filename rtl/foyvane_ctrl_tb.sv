`timescale 1ns / 1ps

module foyvane_ctrl_tb;

  `include "foyvane_ctrl_harness.svh"

  int count;
  int checks;
  int failures;

  // reference outputs {swap_n, swap_b_n, therm_n}, the line state four above the state
  function automatic logic [8:0] expected(input int state);
    int line;
    logic [6:0] therm;
    logic [1:0] swap;

    line = (state + 4) % 16;
    case (line % 8)
      0: therm = 7'b1111111;
      1: therm = 7'b1111110;
      2: therm = 7'b1111100;
      3: therm = 7'b1111000;
      4: therm = 7'b1110000;
      5: therm = 7'b1100000;
      6: therm = 7'b1000000;
      7: therm = 7'b0000000;
    endcase
    swap = (line >= 8) ? 2'b01 : 2'b10;
    return {swap, therm};
  endfunction

  // the outputs are checked 2 ns after every change, the settling time allowed from code
  task automatic check(input int state, input string step);
    logic [8:0] want;
    logic [8:0] got;

    #2;
    want = expected(state);
    got = {swap_n, swap_b_n, therm_n};
    checks++;
    for (int bit_index = 0; bit_index < 9; bit_index++)
      if (got[bit_index] !== want[bit_index])
        failures++;
    if (got !== want)
      $display("%0t ns, %s: state %0d, outputs %b, expected %b", $time, step, state, got, want);
  endtask

  initial begin
    checks = 0;
    failures = 0;

    // reset
    code = 4'd0;
    test_en = 1'b0;
    strobe = 1'b0;
    rst_n = 1'b1;
    #5 rst_n = 1'b0;
    #5 rst_n = 1'b1;
    count = 0;

    // every code outside test mode
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      check(value, "code");
    end
    for (int value = 15; value >= 0; value--) begin
      code = 4'(value);
      check(value, "code, descending");
    end

    // counter from reset through its wrap
    code = 4'd10;
    test_en = 1'b1;
    check(count, "counter after reset");
    for (int edges = 0; edges < 18; edges++) begin
      strobe = 1'b1;
      count = (count + 1) % 16;
      check(count, "counter after rising edge");
      #8;
      strobe = 1'b0;
      check(count, "counter after falling edge");
      #8;
    end

    // code ignored in test mode
    for (int value = 0; value < 16; value++) begin
      code = 4'(value);
      check(count, "code in test mode");
    end

    // leaving test mode and back, without strobe edges
    repeat (3) begin
      pulse_strobe();
      count = (count + 1) % 16;
    end
    check(count, "counter before leaving test mode");
    test_en = 1'b0;
    code = 4'd13;
    check(13, "code after test mode");
    code = 4'd6;
    check(6, "code after test mode");
    test_en = 1'b1;
    check(count, "counter held outside test mode");

    // strobe edges outside test mode still advance the counter
    test_en = 1'b0;
    code = 4'd9;
    repeat (2) begin
      pulse_strobe();
      count = (count + 1) % 16;
      check(9, "code while strobed");
    end
    test_en = 1'b1;
    check(count, "counter strobed outside test mode");

    // asynchronous clear, with strobe edges ignored while rst_n is low
    rst_n = 1'b0;
    count = 0;
    check(count, "counter cleared without strobe");
    repeat (2) begin
      pulse_strobe();
      check(count, "strobe during reset");
    end
    rst_n = 1'b1;
    check(count, "counter after reset release");
    pulse_strobe();
    count = (count + 1) % 16;
    check(count, "first edge after reset");

    // clear outside test mode
    repeat (4) begin
      pulse_strobe();
      count = (count + 1) % 16;
    end
    test_en = 1'b0;
    code = 4'd3;
    rst_n = 1'b0;
    check(3, "code during reset");
    rst_n = 1'b1;
    count = 0;
    test_en = 1'b1;
    check(count, "counter cleared outside test mode");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

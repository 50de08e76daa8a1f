// the ports of foyvane_ctrl and its strobe, shared by the two testbenches;
// included inside each testbench module

logic [3:0] code;
logic       test_en;
logic       strobe;
logic       rst_n;
logic [6:0] therm_n;
logic       swap_n;
logic       swap_b_n;

foyvane_ctrl dut (
  .code(code),
  .test_en(test_en),
  .strobe(strobe),
  .rst_n(rst_n),
  .therm_n(therm_n),
  .swap_n(swap_n),
  .swap_b_n(swap_b_n)
);

// one strobe period at the fastest rate, 50 MHz
task automatic pulse_strobe;
  strobe = 1'b1;
  #10;
  strobe = 1'b0;
  #10;
endtask

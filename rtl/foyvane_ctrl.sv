module foyvane_ctrl (
  input  logic [3:0] code,
  input  logic       test_en,
  input  logic       strobe,
  input  logic       rst_n,
  output logic [6:0] therm_n,
  output logic       swap_n,
  output logic       swap_b_n
);

  // code 0 drives the line state with four sections on, the middle of the line's delay range
  localparam logic [3:0] REFERENCE = 4'd4;

  logic [3:0] count;
  logic [3:0] state;
  logic [3:0] line;

  // test counter
  always_ff @(posedge strobe or negedge rst_n)
    if (!rst_n)
      count <= 4'd0;
    else
      count <= count + 4'd1;

  assign state = test_en ? count : code;
  assign line  = state + REFERENCE;

  // thermometer decode, active low for the inverting drivers
  for (genvar k = 0; k < 7; k++) begin : decode
    assign therm_n[k] = !(line[2:0] > 3'(k));
  end

  assign swap_n   = !line[3];
  assign swap_b_n = line[3];

endmodule

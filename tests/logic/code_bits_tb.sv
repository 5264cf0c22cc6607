// ============================================================================
// code_bits_tb.sv             reflected encoder bits for every code
// ============================================================================

`timescale 1ps/1ps

module code_bits_tb;

  logic [9:0]  code;
  logic [11:0] turn_a;
  logic [11:0] turn_b;
  logic [31:0] weight;

  dcc_code_encode dut (.code(code), .turn_a(turn_a), .turn_b(turn_b), .weight(weight));

  // one line a code, codes past CODE_MAX included to show the clamp
  initial begin
    for (int c = 0; c < 770; c++) begin
      code = 10'(c);
      #1;
      $display("code %0d %b %b %b", c, turn_a, turn_b, weight);
    end
    $finish;
  end

endmodule

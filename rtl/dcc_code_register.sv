// ============================================================================
// dcc_code_register.sv        registered turn and weight bits
// ============================================================================

`timescale 1ps/1ps

// Every line control bit comes straight from a flop, so a one-step code
// change toggles only the bits that differ and never glitches mid-pass.
module dcc_code_register (
  input  logic        clk,
  input  logic        rst,
  input  logic [9:0]  code_next,
  input  logic        turns_off_next,
  output logic [11:0] turn_a,
  output logic [11:0] turn_b,
  output logic [31:0] weight
);

  logic [11:0] turn_a_next;
  logic [11:0] turn_b_next;
  logic [31:0] weight_next;

  dcc_code_encode encode (
    .code   (code_next),
    .turn_a (turn_a_next),
    .turn_b (turn_b_next),
    .weight (weight_next)
  );

  // reset value is code 0
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      turn_a <= 12'd1;
      turn_b <= 12'd1;
      weight <= '0;
    end else begin
      turn_a <= turns_off_next ? 12'd0 : turn_a_next;
      turn_b <= turns_off_next ? 12'd0 : turn_b_next;
      weight <= weight_next;
    end
  end

endmodule

// ============================================================================
// dcc_code_encode.sv          reflected code to turn and weight bits
// ============================================================================

`timescale 1ps/1ps

// Each unit holds 32 codes, the unit in code[9:5] and the fine code in
// code[4:0]. The step from 32k + 31 to 32(k + 1) flips the last weight bit
// and moves the turn of the chain that it leaves empty, which no single
// register update may do while launches run, so dcc_code_register spreads
// such a step over two edges unless launches are paused.

module dcc_code_encode #(
  parameter int CODE_MAX = 735
) (
  input  logic [9:0]  code,
  output logic [11:0] turn_a,
  output logic [11:0] turn_b,
  output logic [31:0] weight
);

  logic [9:0] clamped;
  logic [4:0] unit;
  logic [3:0] pair;
  logic       odd;
  logic [4:0] fine;

  assign clamped = (code > 10'(CODE_MAX)) ? 10'(CODE_MAX) : code;
  assign unit    = clamped[9:5];
  assign fine    = clamped[4:0];
  assign pair    = unit[4:1];
  assign odd     = unit[0];

  always_comb begin
    turn_a  = '0;
    turn_b  = '0;
    weight  = '0;

    if (!odd) begin
      // even unit, A at k, B at k+1, weight moves to CB
      turn_a[pair] = 1'b1;
      turn_b[pair] = 1'b1;
      for (int i = 0; i < 32; i++)
        weight[i] = (5'(i) < fine);
    end else begin
      // odd unit, B at k, A at k+1, weight moves to CA
      turn_b[pair] = 1'b1;
      if (pair < 4'd11)
        turn_a[pair + 4'd1] = 1'b1;
      for (int i = 0; i < 32; i++)
        weight[i] = !(5'(i) < fine);
    end
  end

endmodule

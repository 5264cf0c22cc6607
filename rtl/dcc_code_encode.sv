// ============================================================================
// dcc_code_encode.sv          reflected code to turn and weight bits
// ============================================================================

`timescale 1ps/1ps

// Each unit holds 33 codes. Code 33k + 32 and code 33(k + 1) give the same
// delay, and the step between them only moves the turn of the chain that
// holds no weight, so no mix of old and new bits can move the delay.

module dcc_code_encode #(
  parameter int CODE_MAX = 758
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
  logic [5:0] fine;

  assign clamped = (code > 10'(CODE_MAX)) ? 10'(CODE_MAX) : code;
  assign unit    = 5'(clamped / 10'd33);
  assign fine    = 6'(clamped % 10'd33);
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
        weight[i] = (6'(i) < fine);
    end else begin
      // odd unit, B at k, A at k+1, weight moves to CA
      turn_b[pair] = 1'b1;
      if (pair < 4'd11)
        turn_a[pair + 4'd1] = 1'b1;
      for (int i = 0; i < 32; i++)
        weight[i] = !(6'(i) < fine);
    end
  end

endmodule

// ============================================================================
// code_encode_tb.sv           reflected encoder, exhaustive checks
// ============================================================================

`timescale 1ps/1ps

module code_encode_tb;
  import dcc_bench::*;

  logic [9:0]  code;
  logic [11:0] turn_a;
  logic [11:0] turn_b;
  logic [31:0] weight;
  int          failures = 0;

  dcc_code_encode dut (.code(code), .turn_a(turn_a), .turn_b(turn_b), .weight(weight));

  logic [55:0] previous;
  logic [55:0] current;
  logic [55:0] changed;
  logic [55:0] mix;
  int          flipped;
  int          positions[8];
  int          count;
  int          three_bit_steps = 0;
  int          mixes = 0;
  int          outside_one = 0;
  real         worst = 0.0;
  real         value;
  real         low;
  real         high;
  real         distance;

  initial begin
    // encoder against the reference and the decoder
    for (int c = 0; c <= CODE_MAX; c++) begin
      code = 10'(c);
      #1;
      if ({weight, turn_b, turn_a} !== encode(c)) begin
        $display("FAIL code %0d encodes to ta %h tb %h w %h", c, turn_a, turn_b, weight);
        failures++;
      end
      if (decode(turn_a, turn_b, weight) != position(c)) begin
        $display("FAIL code %0d decodes to %f", c, decode(turn_a, turn_b, weight));
        failures++;
      end
    end

    // codes above the range clamp
    code = 10'd1000;
    #1;
    if ({weight, turn_b, turn_a} !== encode(CODE_MAX)) begin
      $display("FAIL code 1000 does not clamp to %0d", CODE_MAX);
      failures++;
    end

    // one-step changes and every mix of their bits
    for (int c = 0; c < CODE_MAX; c++) begin
      previous = encode(c);
      current  = encode(c + 1);
      changed  = previous ^ current;
      flipped  = $countones(changed);
      // one weight bit, or the turn of one chain that holds no weight
      if (flipped > 2 ||
          ($countones(changed[55:24]) == 1 && flipped != 1) ||
          ($countones(changed[11:0]) > 0 && $countones(previous[55:24]) != 32) ||
          ($countones(changed[23:12]) > 0 && $countones(previous[55:24]) != 0)) begin
        $display("FAIL step %0d to %0d flips %0d bits", c, c + 1, flipped);
        failures++;
      end
      if (flipped > 2) three_bit_steps++;

      count = 0;
      for (int b = 0; b < 56; b++)
        if (changed[b]) positions[count++] = b;

      for (int subset = 0; subset < (1 << count); subset++) begin
        mix = previous;
        for (int i = 0; i < count; i++)
          if (subset[i]) mix[positions[i]] = current[positions[i]];
        value = decode(mix[11:0], mix[23:12], mix[55:24]);
        mixes++;
        low  = position(c);
        high = position(c + 1);
        if (value < 0.0) begin
          $display("FAIL step %0d mix %0d has no active chain", c, subset);
          failures++;
        end
        distance = (value < low) ? low - value : (value > high) ? value - high : 0.0;
        if (distance > 1.0) begin
          $display("FAIL step %0d mix %0d decodes to %f", c, subset, value);
          failures++;
        end
        // distance from the farther of old and new
        distance = (value - low > high - value) ? value - low : high - value;
        if (distance < 0.0) distance = -distance;
        if (distance > 1.0) outside_one++;
        if (distance > worst) worst = distance;
        if (distance > 1.0) begin
          $display("FAIL step %0d mix %0d is %f steps from old or new", c, subset, distance);
          failures++;
        end
      end
    end

    $display("steps flipping three bits = %0d", three_bit_steps);
    $display("mixes = %0d", mixes);
    $display("mixes over one step from old or new = %0d", outside_one);
    $display("worst mix distance = %0.3f", worst);
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

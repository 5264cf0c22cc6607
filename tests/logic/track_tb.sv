// ============================================================================
// track_tb.sv                 rise tracking and averaged fall rescaling
// ============================================================================

`timescale 1ps/1ps

module track_tb;

  localparam int PERIOD   = 1600;
  localparam int CODE_MAX = 735;

  logic              clk = 1'b0;
  logic              rst = 1'b1;
  logic              load = 1'b0;
  logic              run = 1'b0;
  logic              pd_early = 1'b0;
  logic [9:0]        fall_start = '0;
  logic [9:0]        rise_start = '0;
  logic signed [6:0] rise_offset = '0;

  // two window lengths on the same decisions
  logic [9:0] fall_next [2];
  logic [9:0] rise_next [2];

  dcc_track #(.AVERAGE_DECISIONS(16)) dut (
    .clk, .rst, .load, .run, .pd_early, .fall_start, .rise_start, .rise_offset,
    .fall_next (fall_next[0]), .rise_next (rise_next[0])
  );

  dcc_track #(.AVERAGE_DECISIONS(8)) dut_short (
    .clk, .rst, .load, .run, .pd_early, .fall_start, .rise_start, .rise_offset,
    .fall_next (fall_next[1]), .rise_next (rise_next[1])
  );

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int decisions = 0;
  int fall_moves = 0;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Written from the rule with the rise codes of the window summed directly,
  // where the design keeps a running error instead.
  int window_length [2] = '{16, 8};
  int model_fall [2];
  int model_rise [2];
  int fall_reference [2];
  int rise_reference [2];
  int window_count [2];
  logic decided_model [2];
  logic last_model [2];
  logic averaging_model [2];
  logic reversed_model [2];
  longint rise_sum [2];
  longint excess;
  longint band;
  int dut_fall;
  int dut_rise;
  int checked_fall;
  int checked_rise;

  task automatic model_load(input int index, input int fall_value, input int rise_value,
                            input int offset);
    int loaded;
    loaded = rise_value + offset;
    if (loaded < 0) loaded = 0;
    if (loaded > CODE_MAX) loaded = CODE_MAX;
    model_fall[index]     = fall_value;
    model_rise[index]     = loaded;
    fall_reference[index] = fall_value;
    rise_reference[index] = rise_value;
    window_count[index]   = 0;
    rise_sum[index]       = 0;
    decided_model[index]  = 1'b0;
    averaging_model[index] = 1'b0;
    reversed_model[index]  = 1'b0;
  endtask

  task automatic model_step(input int index, input logic early);
    if (early && model_rise[index] < CODE_MAX)  model_rise[index]++;
    if (!early && model_rise[index] > 0)        model_rise[index]--;
    if (decided_model[index] && early != last_model[index]) begin
      if (reversed_model[index]) averaging_model[index] = 1'b1;
      reversed_model[index] = 1'b1;
    end
    decided_model[index] = 1'b1;
    last_model[index]    = early;
    if (!averaging_model[index]) return;
    rise_sum[index] += model_rise[index];
    window_count[index]++;
    if (window_count[index] == window_length[index]) begin
      excess = longint'(fall_reference[index]) * rise_sum[index] -
               longint'(window_length[index]) * rise_reference[index] * model_fall[index];
      band   = longint'(window_length[index]) *
               ((fall_reference[index] > rise_reference[index]) ? fall_reference[index]
                                                                 : rise_reference[index]);
      if (rise_reference[index] != 0) begin
        if (excess >= band && model_fall[index] < CODE_MAX)
          model_fall[index]++;
        else if (excess <= -band && model_fall[index] > 0)
          model_fall[index]--;
      end
      window_count[index] = 0;
      rise_sum[index]     = 0;
    end
  endtask

  // every cycle, codes against the model
  logic load_seen;
  logic run_seen;
  logic early_seen;

  always @(posedge clk) begin
    load_seen  = load;
    run_seen   = run;
    early_seen = pd_early;
    #1;
    if (!rst) begin
      for (int index = 0; index < 2; index++) begin
        if (load_seen)
          model_load(index, int'(fall_start), int'(rise_start), int'(rise_offset));
        else if (run_seen)
          model_step(index, early_seen);
        checked_fall = (index == 0) ? int'(dut.fall) : int'(dut_short.fall);
        checked_rise = (index == 0) ? int'(dut.rise) : int'(dut_short.rise);
        if (checked_fall != model_fall[index] || checked_rise != model_rise[index]) begin
          $display("FAIL %0t: window %0d codes %0d %0d, model %0d %0d", $time,
                   window_length[index], checked_fall, checked_rise, model_fall[index],
                   model_rise[index]);
          failures++;
        end
      end
      if (run_seen && !load_seen) decisions++;
    end
  end

  int fall_seen = 0;

  always @(posedge clk) begin
    #1;
    if (!rst && !load_seen && int'(dut.fall) != fall_seen) fall_moves++;
    fall_seen = int'(dut.fall);
  end

  // ---------------------------------------------------------------------------
  // Decision sources
  // ---------------------------------------------------------------------------
  // target_half is twice the rise code where the detector flips, so an odd
  // value dithers between two codes. With delayed set, the decision reads the
  // code of the cycle before and the dither spans three codes.
  int   target_half = 0;
  logic delayed = 1'b0;
  logic random_tie = 1'b0;
  int   previous_rise = 0;
  int   seed = 11;

  always @(negedge clk) begin
    if (!rst && run) begin
      if (random_tie && 2 * int'(dut.rise) == target_half) begin
        pd_early <= $urandom(seed) % 2;
        seed++;
      end else begin
        pd_early <= 2 * (delayed ? previous_rise : int'(dut.rise)) < target_half;
      end
      previous_rise = int'(dut.rise);
    end
  end

  task automatic start(input int fall_value, input int rise_value, input int offset);
    @(negedge clk);
    run         = 1'b0;
    load        = 1'b1;
    fall_start  = 10'(fall_value);
    rise_start  = 10'(rise_value);
    rise_offset = 7'(offset);
    @(negedge clk);
    load        = 1'b0;
    run         = 1'b1;
  endtask

  function automatic int band_steps(input int fall_value, input int rise_value);
    return (fall_value + rise_value - 1) / rise_value;
  endfunction

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  int pairs[7][2] = '{'{300, 300}, '{301, 299}, '{150, 310}, '{400, 200}, '{100, 37},
                      '{700, 690}, '{72, 70}};
  int fall_value;
  int rise_value;
  int expected;
  int tolerance;
  int fall_before;

  initial begin
    repeat (2) @(negedge clk);
    rst = 1'b0;

    foreach (pairs[p]) begin
      fall_value = pairs[p][0];
      rise_value = pairs[p][1];

      // dither between the reference and one step above
      for (int kind = 0; kind < 4; kind++) begin
        delayed     = (kind == 2);
        random_tie  = (kind == 3);
        target_half = (kind == 1) ? 2 * rise_value - 1
                    : (kind == 0) ? 2 * rise_value + 1 : 2 * rise_value;
        start(fall_value, rise_value, 0);
        repeat (40 * 16) begin
          @(posedge clk);
          #2;
          if (dut.fall != 10'(fall_value) || dut_short.fall != 10'(fall_value)) begin
            $display("FAIL dither %0d around %0d %0d: fall codes %0d and %0d", kind, fall_value,
                     rise_value, dut.fall, dut_short.fall);
            failures++;
            break;
          end
        end
      end
      delayed    = 1'b0;
      random_tie = 1'b0;

      // steady drift, 24 steps up then 24 down, one step per 64 decisions
      for (int direction = -1; direction <= 1; direction += 2) begin
        target_half = 2 * rise_value + 1;
        start(fall_value, rise_value, 0);
        for (int step = 0; step < 24; step++) begin
          target_half += 2 * direction;
          repeat (64) @(posedge clk);
        end
        repeat (8 * 16) @(posedge clk);
        #2;
        expected  = (fall_value * (2 * rise_value + 1 + 48 * direction) + rise_value) /
                    (2 * rise_value);
        tolerance = band_steps(fall_value, rise_value) + 1;
        for (int index = 0; index < 2; index++) begin
          dut_fall = (index == 0) ? int'(dut.fall) : int'(dut_short.fall);
          if (dut_fall - expected > tolerance || expected - dut_fall > tolerance ||
              (dut_fall - fall_value) * direction <= 0) begin
            $display("FAIL drift %0d from %0d %0d, window %0d: fall %0d, expected %0d within %0d",
                     direction, fall_value, rise_value, window_length[index], dut_fall, expected,
                     tolerance);
            failures++;
          end
        end
        $display("drift %0d from fall %0d rise %0d: rise %0d, fall %0d and %0d, ratio target %0d",
                 24 * direction, fall_value, rise_value, dut.rise, dut.fall, dut_short.fall,
                 expected);
      end

      // rise dithering at each end of the range, fall within its band of the ratio
      for (int bound = 0; bound < 2; bound++) begin
        target_half = bound ? 2 * CODE_MAX - 1 : 1;
        start(fall_value, rise_value, 0);
        repeat (800 * 16) @(posedge clk);
        #2;
        expected = (fall_value * (bound ? 2 * CODE_MAX - 1 : 1) + rise_value) / (2 * rise_value);
        if (expected > CODE_MAX) expected = CODE_MAX;
        tolerance = band_steps(fall_value, rise_value);
        if (int'(dut.fall) - expected > tolerance || expected - int'(dut.fall) > tolerance) begin
          $display("FAIL pinned %0d from %0d %0d: fall %0d, expected %0d within %0d",
                   bound, fall_value, rise_value, dut.fall, expected, tolerance);
          failures++;
        end
      end

      // random walk
      target_half = 2 * rise_value;
      random_tie  = 1'b1;
      start(fall_value, rise_value, 0);
      repeat (600) begin
        @(negedge clk);
        target_half = 2 * int'(dut.rise) + (($urandom(seed) % 2) ? 1 : -1);
        seed++;
      end
      random_tie = 1'b0;
    end

    // preset start with a rise offset, clamped at both ends
    target_half = 2 * 70 + 1;
    start(72, 70, 6);
    #2;
    if (dut.rise != 10'd76 || dut.fall != 10'd72 || dut.error != 22'sd432) begin
      $display("FAIL offset 6: rise %0d fall %0d error %0d", dut.rise, dut.fall, dut.error);
      failures++;
    end
    fall_before = int'(dut.fall);
    repeat (8 * 16) @(posedge clk);
    #2;
    $display("offset 6 from fall 72 rise 70: rise %0d, fall %0d", dut.rise, dut.fall);
    if (dut.fall != 10'(fall_before) || dut_short.fall != 10'(fall_before)) begin
      $display("FAIL offset 6: the walk back to lock moved the fall code");
      failures++;
    end
    start(72, 70, -6);
    #2;
    if (dut.rise != 10'd64 || dut.error != -22'sd432) begin
      $display("FAIL offset -6: rise %0d error %0d", dut.rise, dut.error);
      failures++;
    end
    start(40, 3, -20);
    #2;
    if (dut.rise != 10'd0 || dut.error != -22'sd120) begin
      $display("FAIL offset clamped at 0: rise %0d error %0d", dut.rise, dut.error);
      failures++;
    end
    start(735, 100, 63);
    #2;
    if (dut.rise != 10'd163 || dut.error != 22'sd46305) begin
      $display("FAIL offset 63: rise %0d error %0d", dut.rise, dut.error);
      failures++;
    end
    start(40, 727, 20);
    #2;
    if (dut.rise != 10'(CODE_MAX) || dut.error != 22'sd320) begin
      $display("FAIL offset clamped at the top: rise %0d error %0d", dut.rise, dut.error);
      failures++;
    end
    repeat (64) @(posedge clk);

    $display("decisions = %0d", decisions);
    $display("fall moves, window 16 = %0d", fall_moves);
    if (fall_moves == 0) begin
      $display("FAIL the fall code never moved");
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

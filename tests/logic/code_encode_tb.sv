// ============================================================================
// code_encode_tb.sv           reflected encoder and code register, exhaustive
// ============================================================================

`timescale 1ps/1ps

module code_encode_tb;
  import dcc_bench::*;

  localparam int PERIOD = 1600;

  logic [9:0]  code;
  logic [11:0] turn_a;
  logic [11:0] turn_b;
  logic [31:0] weight;
  int          failures = 0;

  dcc_code_encode dut (.code(code), .turn_a(turn_a), .turn_b(turn_b), .weight(weight));

  // code register
  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [9:0]  code_next = '0;
  logic        turns_off_next = 1'b0;
  logic        pausing = 1'b0;
  logic [11:0] register_ta;
  logic [11:0] register_tb;
  logic [31:0] register_w;

  dcc_code_register register (
    .clk            (clk),
    .rst            (rst),
    .code_next      (code_next),
    .turns_off_next (turns_off_next),
    .pausing        (pausing),
    .turn_a         (register_ta),
    .turn_b         (register_tb),
    .weight         (register_w)
  );

  always #(PERIOD / 2) clk = ~clk;

  // gate figures, per section
  int          three_bit_steps = 0;
  int          mixes = 0;
  int          outside_one = 0;
  int          most_flipped = 0;
  real         worst = 0.0;

  // ---------------------------------------------------------------------------
  // One-step gate
  // ---------------------------------------------------------------------------
  // One weight bit, or the turn of one chain that holds no weight, and every
  // mix of old and new bits within one step of both. low and high are the
  // positions of the two ends, low first.
  task automatic check_step(input logic [55:0] previous, input logic [55:0] current,
                            input real low, input real high, input string label);
    logic [55:0] changed;
    logic [55:0] mix;
    int          flipped;
    int          positions[8];
    int          count;
    real         value;
    real         distance;

    changed = previous ^ current;
    flipped = $countones(changed);
    if (flipped > most_flipped) most_flipped = flipped;
    if (flipped > 2 ||
        ($countones(changed[55:24]) == 1 && flipped != 1) ||
        ($countones(changed[11:0]) > 0 && $countones(previous[55:24]) != 32) ||
        ($countones(changed[23:12]) > 0 && $countones(previous[55:24]) != 0)) begin
      $display("FAIL %s flips %0d bits", label, flipped);
      failures++;
    end
    if (flipped > 2) three_bit_steps++;

    count = 0;
    for (int b = 0; b < 56; b++)
      if (changed[b] && count < 8) positions[count++] = b;

    for (int subset = 0; subset < (1 << count); subset++) begin
      mix = previous;
      for (int i = 0; i < count; i++)
        if (subset[i]) mix[positions[i]] = current[positions[i]];
      value = decode(mix[11:0], mix[23:12], mix[55:24]);
      mixes++;
      if (value < 0.0) begin
        $display("FAIL %s mix %0d has no active chain", label, subset);
        failures++;
      end
      distance = (value < low) ? low - value : (value > high) ? value - high : 0.0;
      if (distance > 1.0) begin
        $display("FAIL %s mix %0d decodes to %f", label, subset, value);
        failures++;
      end
      // distance from the farther of old and new
      distance = (value - low > high - value) ? value - low : high - value;
      if (distance < 0.0) distance = -distance;
      if (distance > 1.0) outside_one++;
      if (distance > worst) worst = distance;
      if (distance > 1.0) begin
        $display("FAIL %s mix %0d is %f steps from old or new", label, subset, distance);
        failures++;
      end
    end
  endtask

  task automatic report_gate(input string section);
    $display("%s: steps flipping three bits = %0d", section, three_bit_steps);
    $display("%s: most bits flipped = %0d", section, most_flipped);
    $display("%s: mixes = %0d", section, mixes);
    $display("%s: mixes over one step from old or new = %0d", section, outside_one);
    $display("%s: worst mix distance = %0.3f", section, worst);
    three_bit_steps = 0;
    most_flipped    = 0;
    mixes           = 0;
    outside_one     = 0;
    worst           = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Code register drive
  // ---------------------------------------------------------------------------
  // Inputs change at the falling edge and outputs are read just after the
  // rising edge. Each running update of a single step or a hold goes through
  // the gate. A paused update meets no pass and skips it.
  logic [55:0] register_bits;
  logic [55:0] register_before;
  real         position_before;
  real         position_after;
  int          updates = 0;
  int          moves = 0;

  assign register_bits = {register_w, register_tb, register_ta};

  task automatic clock_register(input int next_code, input logic off, input logic gated,
                                input string label, input logic paused = 1'b0);
    register_before = register_bits;
    @(negedge clk);
    code_next      = 10'(next_code);
    turns_off_next = off;
    pausing        = paused;
    @(posedge clk);
    #1;
    updates++;
    if (register_bits !== register_before) moves++;
    if (gated) begin
      position_before = decode(register_before[11:0], register_before[23:12],
                               register_before[55:24]);
      position_after  = decode(register_ta, register_tb, register_w);
      if (position_before <= position_after)
        check_step(register_before, register_bits, position_before, position_after, label);
      else
        check_step(register_before, register_bits, position_after, position_before, label);
    end
  endtask

  // single step from a settled code, then holds until the bits settle
  int settle_cycles;

  task automatic step_and_settle(input int from_code, input int to_code, input int expected,
                                 input string label);
    settle_cycles = 0;
    for (int cycle = 1; cycle <= 3; cycle++) begin
      clock_register(to_code, 1'b0, 1'b1, label);
      if (settle_cycles == 0 && register_bits === encode(to_code)) settle_cycles = cycle;
    end
    if (settle_cycles != expected) begin
      $display("FAIL %s from %0d settles in %0d cycles, %0d expected", label, from_code,
               settle_cycles, expected);
      failures++;
    end
    if (register_bits !== encode(to_code)) begin
      $display("FAIL %s from %0d leaves the bits off encode(%0d)", label, from_code, to_code);
      failures++;
    end
  endtask

  // a jump or a turn change, encode(code) after one edge
  task automatic jump(input int to_code, input string label);
    clock_register(to_code, 1'b0, 1'b0, label);
    if (register_bits !== encode(to_code > CODE_MAX ? CODE_MAX : to_code)) begin
      $display("FAIL %s to %0d not loaded at once", label, to_code);
      failures++;
    end
  endtask

  // a search write, encode(code) after one edge
  int paused_crossings = 0;

  task automatic paused_step(input int to_code, input string label);
    clock_register(to_code, 1'b0, 1'b0, label, 1'b1);
    if ($countones(register_before ^ register_bits) > 2) paused_crossings++;
    if (register_bits !== encode(to_code)) begin
      $display("FAIL %s to %0d not loaded at once", label, to_code);
      failures++;
    end
  endtask

  // half-done crossing at the boundary code
  task automatic check_boundary(input int boundary, input string label);
    if (decode(register_ta, register_tb, register_w) != position(boundary) ||
        register_bits === encode(boundary) || register_bits === encode(boundary - 1)) begin
      $display("FAIL %s at %0d: half-done crossing decodes to %f", label, boundary,
               decode(register_ta, register_tb, register_w));
      failures++;
    end
  endtask

  int boundaries = 0;
  int lag_cycles;
  int walk_code;
  int seed = 7;
  int draw;
  logic paused_run;

  initial begin
    // -------------------------------------------------------------------------
    // Static encoder
    // -------------------------------------------------------------------------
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

    // one-step changes within a unit and every mix of their bits
    // A unit crossing is three bits here and goes through the register below.
    for (int c = 0; c < CODE_MAX; c++) begin
      if ((c + 1) % UNIT_CODES == 0) continue;
      check_step(encode(c), encode(c + 1), position(c), position(c + 1),
                 $sformatf("step %0d to %0d", c, c + 1));
    end
    report_gate("encoder within units");

    // -------------------------------------------------------------------------
    // Code register
    // -------------------------------------------------------------------------
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst = 1'b0;
    if (register_bits !== encode(0)) begin
      $display("FAIL register leaves reset off code 0");
      failures++;
    end

    // every code up and down by held single steps
    // A crossing settles on its second edge through the boundary state.
    for (int c = 1; c <= CODE_MAX; c++) begin
      if (c % UNIT_CODES == 0) begin
        boundaries++;
        clock_register(c, 1'b0, 1'b1, $sformatf("up %0d to %0d", c - 1, c));
        check_boundary(c, "up");
        step_and_settle(c - 1, c, 1, "up crossing second edge");
      end else begin
        step_and_settle(c - 1, c, 1, "up step");
      end
    end
    for (int c = CODE_MAX - 1; c >= 0; c--) begin
      if ((c + 1) % UNIT_CODES == 0) begin
        clock_register(c, 1'b0, 1'b1, $sformatf("down %0d to %0d", c + 1, c));
        check_boundary(c + 1, "down");
        step_and_settle(c + 1, c, 1, "down crossing second edge");
      end else begin
        step_and_settle(c + 1, c, 1, "down step");
      end
    end

    // settling count of a crossing from the settled code
    for (int b = UNIT_CODES; b <= CODE_MAX; b += UNIT_CODES) begin
      jump(b - 1 - 4, "to below the boundary");
      step_and_settle(b - 5, b - 4, 1, "approach");
      step_and_settle(b - 4, b - 3, 1, "approach");
      step_and_settle(b - 3, b - 2, 1, "approach");
      step_and_settle(b - 2, b - 1, 1, "approach");
      step_and_settle(b - 1, b, 2, "single step up across");
      step_and_settle(b, b - 1, 2, "single step down across");
    end

    // reversal in the middle of a crossing, both ways
    for (int b = UNIT_CODES; b <= CODE_MAX; b += UNIT_CODES) begin
      jump(b - 3, "to below the boundary");
      step_and_settle(b - 3, b - 2, 1, "approach");
      step_and_settle(b - 2, b - 1, 1, "approach");
      clock_register(b, 1'b0, 1'b1, $sformatf("up %0d to %0d", b - 1, b));
      check_boundary(b, "up before reversal");
      step_and_settle(b, b - 1, 1, "reversal of an up crossing");

      step_and_settle(b - 1, b, 2, "up across");
      clock_register(b - 1, 1'b0, 1'b1, $sformatf("down %0d to %0d", b, b - 1));
      check_boundary(b, "down before reversal");
      step_and_settle(b - 1, b, 1, "reversal of a down crossing");

      // dither across the boundary every cycle, then runs through it
      for (int i = 0; i < 6; i++)
        clock_register((i % 2 == 0) ? b - 1 : b, 1'b0, 1'b1, "dither from above");
      step_and_settle(b, b - 1, 2, "settle below after dither");
      for (int i = 0; i < 6; i++)
        clock_register((i % 2 == 0) ? b : b - 1, 1'b0, 1'b1, "dither from below");
      step_and_settle(b - 1, b - 1, 1, "settle below after dither");
      for (int i = -1; i <= 2; i++)
        clock_register(b + i, 1'b0, 1'b1, "run up through");
      step_and_settle(b + 2, b + 2, 1, "settle after a run up");
      for (int i = 1; i >= -3; i--)
        clock_register(b + i, 1'b0, 1'b1, "run down through");
      step_and_settle(b - 3, b - 3, 1, "settle after a run down");
    end

    // whole line at one step a cycle, both ways
    // The bits trail by one move for every crossing of the run.
    jump(0, "to code 0");
    for (int c = 1; c <= CODE_MAX; c++)
      clock_register(c, 1'b0, 1'b1, "running up");
    lag_cycles = 0;
    while (register_bits !== encode(CODE_MAX) && lag_cycles < 40) begin
      clock_register(CODE_MAX, 1'b0, 1'b1, "running up, hold");
      lag_cycles++;
    end
    if (lag_cycles != CODE_MAX / UNIT_CODES) begin
      $display("FAIL running up settles %0d cycles late, %0d expected", lag_cycles,
               CODE_MAX / UNIT_CODES);
      failures++;
    end
    for (int c = CODE_MAX - 1; c >= 0; c--)
      clock_register(c, 1'b0, 1'b1, "running down");
    lag_cycles = 0;
    while (register_bits !== encode(0) && lag_cycles < 40) begin
      clock_register(0, 1'b0, 1'b1, "running down, hold");
      lag_cycles++;
    end
    if (lag_cycles != CODE_MAX / UNIT_CODES) begin
      $display("FAIL running down settles %0d cycles late, %0d expected", lag_cycles,
               CODE_MAX / UNIT_CODES);
      failures++;
    end

    // fixed-seed random walk of single steps and holds
    walk_code = 300;
    jump(walk_code, "to the walk start");
    for (int i = 0; i < 20000; i++) begin
      draw = $unsigned($random(seed)) % 3;
      if (draw == 0 && walk_code > 0) walk_code--;
      if (draw == 2 && walk_code < CODE_MAX) walk_code++;
      clock_register(walk_code, 1'b0, 1'b1, $sformatf("walk cycle %0d to %0d", i, walk_code));
    end
    lag_cycles = 0;
    while (register_bits !== encode(walk_code) && lag_cycles < 40) begin
      clock_register(walk_code, 1'b0, 1'b1, "walk hold");
      lag_cycles++;
    end
    if (register_bits !== encode(walk_code)) begin
      $display("FAIL walk does not settle at %0d", walk_code);
      failures++;
    end
    report_gate("register single steps");
    $display("register updates = %0d", updates);
    $display("register updates that moved bits = %0d", moves);
    $display("unit boundaries = %0d", boundaries);

    // jumps, turns off and clamping load at once
    jump(walk_code < 368 ? walk_code + 200 : walk_code - 200, "jump from the walk");
    jump(100, "jump");
    jump(102, "jump of two");
    jump(100, "jump of two down");
    jump(200, "jump up");
    jump(63, "jump down");
    clock_register(64, 1'b0, 1'b1, "up 63 to 64");
    check_boundary(64, "up before jump");
    jump(72, "jump from a half-done crossing");
    jump(64, "jump to a boundary");
    clock_register(63, 1'b0, 1'b1, "down 64 to 63");
    jump(50, "jump from a half-done crossing");
    jump(CODE_MAX, "jump to the top");
    jump(0, "jump to the bottom");
    jump(1000, "jump over the top");
    jump(CODE_MAX, "hold at the clamp");
    clock_register(CODE_MAX - 1, 1'b0, 1'b1, "step down from the clamp");
    if (register_bits !== encode(CODE_MAX - 1)) begin
      $display("FAIL step down from the clamp");
      failures++;
    end
    clock_register(95, 1'b1, 1'b0, "turns off");
    register_before = encode(95);
    if (register_ta !== '0 || register_tb !== '0 || register_w !== register_before[55:24]) begin
      $display("FAIL turns off leaves ta %h tb %h w %h", register_ta, register_tb, register_w);
      failures++;
    end
    clock_register(96, 1'b1, 1'b0, "turns off");
    jump(96, "turns back on");
    clock_register(95, 1'b0, 1'b1, "down 96 to 95");
    check_boundary(96, "down before turns off");
    clock_register(95, 1'b1, 1'b0, "turns off mid-crossing");
    jump(95, "turns back on");

    // -------------------------------------------------------------------------
    // Paused writes
    // -------------------------------------------------------------------------
    // every boundary in one edge both ways, running crossings around it
    for (int b = UNIT_CODES; b <= CODE_MAX; b += UNIT_CODES) begin
      jump(b - 1, "to below the boundary");
      paused_step(b, "paused step up across");
      paused_step(b - 1, "paused step down across");
      step_and_settle(b - 1, b, 2, "running step up across after paused steps");
      step_and_settle(b, b - 1, 2, "running step down across after paused steps");

      // a paused write ends a half-done crossing
      clock_register(b, 1'b0, 1'b1, $sformatf("up %0d to %0d", b - 1, b));
      check_boundary(b, "up before a paused hold");
      paused_step(b, "paused hold of an up crossing");
      clock_register(b - 1, 1'b0, 1'b1, $sformatf("down %0d to %0d", b, b - 1));
      check_boundary(b, "down before a paused hold");
      paused_step(b - 1, "paused hold of a down crossing");
      clock_register(b, 1'b0, 1'b1, $sformatf("up %0d to %0d", b - 1, b));
      check_boundary(b, "up before a paused reversal");
      paused_step(b - 1, "paused reversal of an up crossing");
      step_and_settle(b - 1, b, 2, "running step up across");
      clock_register(b - 1, 1'b0, 1'b1, $sformatf("down %0d to %0d", b, b - 1));
      check_boundary(b, "down before a paused reversal");
      paused_step(b, "paused reversal of a down crossing");
    end

    // whole line at one paused step a cycle, no lag
    jump(0, "to code 0");
    for (int c = 1; c <= CODE_MAX; c++)
      paused_step(c, "search up");
    for (int c = CODE_MAX - 1; c >= 0; c--)
      paused_step(c, "search down");
    if (paused_crossings != 4 * boundaries) begin
      $display("FAIL %0d paused crossings in one edge, %0d expected", paused_crossings,
               4 * boundaries);
      failures++;
    end

    // fixed-seed walk in runs of paused and running writes
    walk_code  = 300;
    paused_run = 1'b0;
    jump(walk_code, "to the walk start");
    for (int i = 0; i < 20000; i++) begin
      draw = $unsigned($random(seed)) % 3;
      if (draw == 0 && walk_code > 0) walk_code--;
      if (draw == 2 && walk_code < CODE_MAX) walk_code++;
      if ($unsigned($random(seed)) % 16 == 0) paused_run = ~paused_run;
      if (paused_run)
        paused_step(walk_code, $sformatf("mixed walk cycle %0d to %0d", i, walk_code));
      else
        clock_register(walk_code, 1'b0, 1'b1, $sformatf("mixed walk cycle %0d to %0d", i,
                                                         walk_code));
    end
    report_gate("mixed walk, running updates");
    $display("paused crossings in one edge = %0d", paused_crossings);

    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

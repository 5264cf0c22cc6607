// ============================================================================
// track_tb.sv                 rise tracking and fall rescaling
// ============================================================================

`timescale 1ps/1ps

module track_tb;

  localparam int PERIOD = 1600;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       load = 1'b0;
  logic       run = 1'b0;
  logic       pd_early = 1'b0;
  logic [9:0] fall_start = '0;
  logic [9:0] rise_start = '0;
  logic [9:0] fall_next;
  logic [9:0] rise_next;

  dcc_track dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int cycles = 0;
  int fall_locked;
  int rise_locked;
  int fall_previous;
  int rise_previous;
  int target;
  int seed = 5;

  function automatic int rounded(input int fall_value, input int rise_value, input int rise_value_locked);
    int result;
    result = (2 * fall_value * rise_value + rise_value_locked) / (2 * rise_value_locked);
    return (result > 758) ? 758 : result;
  endfunction

  // every cycle, single steps and the exact error
  int rise_now;
  int fall_now;
  int error_now;

  always @(posedge clk) begin
    #1;
    rise_now  = int'(dut.rise);
    fall_now  = int'(dut.fall);
    error_now = int'(dut.error);
    if (run && !rst) begin
      cycles++;
      if (rise_now - rise_previous > 1 || rise_previous - rise_now > 1 ||
          fall_now - fall_previous > 1 || fall_previous - fall_now > 1) begin
        $display("FAIL %0t: step over one, rise %0d to %0d fall %0d to %0d", $time,
                 rise_previous, rise_now, fall_previous, fall_now);
        failures++;
      end
      if (error_now != fall_locked * rise_now - fall_now * rise_locked &&
          fall_now != 0 && fall_now != 758) begin
        $display("FAIL %0t: error %0d, expected %0d", $time, error_now,
                 fall_locked * rise_now - fall_now * rise_locked);
        failures++;
      end
    end
    rise_previous = rise_now;
    fall_previous = fall_now;
  end

  task automatic start(input int fall_value, input int rise_value);
    fall_locked = fall_value;
    rise_locked = rise_value;
    @(negedge clk);
    run        = 1'b0;
    load       = 1'b1;
    fall_start = 10'(fall_value);
    rise_start = 10'(rise_value);
    @(negedge clk);
    load = 1'b0;
    run  = 1'b1;
  endtask

  task automatic hold_check(input int limit_rise);
    // rise pinned at a bound, fall must settle on the rounded ratio
    repeat (800) begin
      @(negedge clk);
      pd_early = (limit_rise != 0);
    end
    target = rounded(fall_locked, limit_rise, rise_locked);
    if (int'(dut.fall) != target) begin
      $display("FAIL locked %0d %0d, rise %0d: fall %0d, expected %0d", fall_locked,
               rise_locked, dut.rise, dut.fall, target);
      failures++;
    end
  endtask

  int pairs[6][2] = '{'{300, 300}, '{301, 299}, '{150, 310}, '{400, 200}, '{100, 37}, '{700, 690}};

  initial begin
    repeat (2) @(negedge clk);
    rst = 1'b0;

    foreach (pairs[p]) begin
      start(pairs[p][0], pairs[p][1]);
      // random walk
      repeat (600) begin
        @(negedge clk);
        pd_early = $urandom(seed) % 2;
        seed++;
      end
      // upward drift, then pinned at the top
      hold_check(758);
      start(pairs[p][0], pairs[p][1]);
      hold_check(0);
    end

    $display("cycles = %0d", cycles);
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

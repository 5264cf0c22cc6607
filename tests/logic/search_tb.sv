// ============================================================================
// search_tb.sv                duty and phase searches around a delay model
// ============================================================================

`timescale 1ps/1ps

module search_tb;
  import dcc_bench::*;

  localparam int PERIOD = 1600;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        pd_early = 1'b0;
  logic        byp_ack = 1'b1;
  logic [25:0] tq = '0;
  logic [1:0]  pass_far = '0;
  logic [1:0]  pass_mid = '0;
  logic [2:0]  reg_address = '0;
  logic [9:0]  reg_data = '0;
  logic        reg_write = 1'b0;
  logic [11:0] fall_ta, fall_tb, rise_ta, rise_tb;
  logic [31:0] fall_w, rise_w;
  logic        duty_mode, launch_en, tdc_mode, tdc_arm, byp_req, lock, out_of_range;

  dcc_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // bypass handshake, three cycles
  // ack_hold keeps the sequencer waiting while registers are written
  logic [2:0] ack_delay = 3'b111;
  logic       ack_hold = 1'b1;
  always @(posedge clk) begin
    ack_delay <= {ack_delay[1:0], byp_req};
    byp_ack   <= ack_delay[2] & !ack_hold;
  end

  // ---------------------------------------------------------------------------
  // Delay model
  // ---------------------------------------------------------------------------
  // Both passes sum to one period at fall + rise = target_sum fine steps, and
  // the duty search puts pass 2 at the fall code. A tie flips the decision.
  real  target_sum;
  logic tie_flips;
  logic tie_state = 1'b0;
  real  fall_position;
  real  rise_position;
  real  sum;

  always @(negedge clk) begin
    fall_position = decode(fall_ta, fall_tb, fall_w);
    rise_position = decode(rise_ta, rise_tb, rise_w);
    sum = duty_mode ? 2.0 * fall_position : fall_position + rise_position;
    if (sum == target_sum) begin
      tie_state = ~tie_state;
      pd_early <= tie_flips ? tie_state : 1'b0;
    end else begin
      pd_early <= (sum < target_sum);
    end
  end

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int failures = 0;

  // one decision every second search cycle, the line on the code
  real  fall_before;
  real  rise_before;
  real  moved;
  logic decision;
  logic [3:0] state_before;
  logic       done_before;
  logic       settle_before;
  int         settles = 0;
  logic       launch_before;
  logic [55:0] fall_bits_before;
  logic [55:0] rise_bits_before;
  int   decisions = 0;
  int   code_before;
  int   code_moved;
  int   search_crossings = 0;
  int   running_crossings = 0;

  function automatic logic searching(input logic [3:0] state);
    return state == dut.sequencer.DUTY_SEARCH || state == dut.sequencer.PHASE_SEARCH;
  endfunction

  // line bits off the encoding of the code that they decode to
  function automatic logic half_done(input logic [55:0] bits);
    return bits !== encode($rtoi(decode(bits[11:0], bits[23:12], bits[55:24])));
  endfunction

  // at most two bits, and every mix within one step of old and new
  function automatic logic meets_gate(input logic [55:0] previous, input logic [55:0] current);
    logic [55:0] changed;
    logic [55:0] mix;
    int          positions[2];
    int          count;
    real         low;
    real         high;
    real         value;
    changed = previous ^ current;
    if ($countones(changed) > 2) return 1'b0;
    count = 0;
    for (int b = 0; b < 56; b++)
      if (changed[b]) positions[count++] = b;
    low  = decode(previous[11:0], previous[23:12], previous[55:24]);
    high = decode(current[11:0], current[23:12], current[55:24]);
    if (low > high) begin
      value = low;
      low   = high;
      high  = value;
    end
    for (int subset = 0; subset < (1 << count); subset++) begin
      mix = previous;
      for (int i = 0; i < count; i++)
        if (subset[i]) mix[positions[i]] = current[positions[i]];
      value = decode(mix[11:0], mix[23:12], mix[55:24]);
      if (value < 0.0 || high - value > 1.0 || value - low > 1.0) return 1'b0;
    end
    return 1'b1;
  endfunction

  always @(posedge clk) begin
    fall_before      = decode(fall_ta, fall_tb, fall_w);
    rise_before      = decode(rise_ta, rise_tb, rise_w);
    fall_bits_before = {fall_w, fall_tb, fall_ta};
    rise_bits_before = {rise_w, rise_tb, rise_ta};
    decision         = pd_early;
    state_before     = dut.sequencer.state;
    launch_before    = launch_en;
    done_before      = dut.sequencer.search_done | dut.sequencer.search_out_of_range;
    settle_before    = dut.sequencer.settle;
    code_before      = (state_before == dut.sequencer.DUTY_SEARCH) ? dut.sequencer.fall_code
                                                                   : dut.sequencer.rise_code;
    #1;

    // search writes load at once
    if (!rst && (searching(state_before) || searching(dut.sequencer.state)) &&
        (({fall_w, fall_tb, fall_ta} !== encode(dut.sequencer.fall_code)) ||
         ({rise_w, rise_tb, rise_ta} !== encode(dut.sequencer.rise_code)))) begin
      $display("FAIL %0t: line trails the code in a search, fall %0d rise %0d", $time,
               dut.sequencer.fall_code, dut.sequencer.rise_code);
      failures++;
    end

    if (!rst && state_before == dut.sequencer.state && !done_before && searching(state_before)) begin
      moved = (state_before == dut.sequencer.DUTY_SEARCH)
            ? decode(fall_ta, fall_tb, fall_w) - fall_before
            : decode(rise_ta, rise_tb, rise_w) - rise_before;
      code_moved = (state_before == dut.sequencer.DUTY_SEARCH)
                 ? int'(dut.sequencer.fall_code) - code_before
                 : int'(dut.sequencer.rise_code) - code_before;
      if (settle_before) begin
        settles++;
        if (code_moved != 0 || moved != 0.0) begin
          $display("FAIL %0t: code moved by %0d in a settle cycle", $time, code_moved);
          failures++;
        end
      end else if (!dut.sequencer.search_done) begin
        decisions++;
        if ((code_moved == 1 || code_moved == -1) &&
            (code_before + code_moved) / UNIT_CODES != code_before / UNIT_CODES)
          search_crossings++;
        if ((decision && code_moved <= 0) || (!decision && code_moved >= 0)) begin
          $display("FAIL %0t: decision %b moved the code by %0d", $time, decision, code_moved);
          failures++;
        end
        if (moved != code_moved) begin
          $display("FAIL %0t: line moved %f for a code move of %0d", $time, moved, code_moved);
          failures++;
        end
      end
    end

    // writes with launches running keep the two-edge crossing
    if (!rst && launch_before) begin
      if (!meets_gate(fall_bits_before, {fall_w, fall_tb, fall_ta}) ||
          !meets_gate(rise_bits_before, {rise_w, rise_tb, rise_ta})) begin
        $display("FAIL %0t: running write misses the one-step gate", $time);
        failures++;
      end
      if (half_done({fall_w, fall_tb, fall_ta}) || half_done({rise_w, rise_tb, rise_ta}))
        running_crossings++;
    end
  end

  // code writes only with launches paused, or single steps in tracking
  localparam int FAST = 37;
  logic        fast = 1'b0;
  logic [55:0] fall_seen;
  logic [55:0] rise_seen;
  logic        launch_seen = 1'b0;
  logic        tracking_seen = 1'b0;
  int          fast_samples = 0;

  always #(FAST) fast = ~fast;

  always @(fast) begin
    if (!rst) begin
      fast_samples++;
      if ({fall_w, fall_tb, fall_ta} !== fall_seen || {rise_w, rise_tb, rise_ta} !== rise_seen) begin
        if (launch_seen && !tracking_seen) begin
          $display("FAIL %0t: code written while launches run in a search", $time);
          failures++;
        end
        if (launch_seen && tracking_seen &&
            (decode(fall_seen[11:0], fall_seen[23:12], fall_seen[55:24]) - decode(fall_ta, fall_tb, fall_w) > 1.0 ||
             decode(fall_ta, fall_tb, fall_w) - decode(fall_seen[11:0], fall_seen[23:12], fall_seen[55:24]) > 1.0 ||
             decode(rise_seen[11:0], rise_seen[23:12], rise_seen[55:24]) - decode(rise_ta, rise_tb, rise_w) > 1.0 ||
             decode(rise_ta, rise_tb, rise_w) - decode(rise_seen[11:0], rise_seen[23:12], rise_seen[55:24]) > 1.0)) begin
          $display("FAIL %0t: code moved over one step in tracking", $time);
          failures++;
        end
      end
    end
    fall_seen     = {fall_w, fall_tb, fall_ta};
    rise_seen     = {rise_w, rise_tb, rise_ta};
    launch_seen   = launch_en;
    tracking_seen = dut.sequencer.state == dut.sequencer.ACQUIRE ||
                    dut.sequencer.state == dut.sequencer.TRACK;
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  task automatic write_register(input logic [2:0] address, input logic [9:0] data);
    @(negedge clk);
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(negedge clk);
    reg_write   = 1'b0;
  endtask

  int offsets[4] = '{4, -4, 20, -20};
  int runs = 0;
  int cycles;
  int worst_cycles = 0;
  int fall_start;
  int rise_start;
  real fall_final;
  real rise_final;

  task automatic run_case(input real sum_target, input logic flips,
                          input int fall_offset, input int rise_offset);
    target_sum = sum_target;
    tie_flips  = flips;
    fall_start = $rtoi(sum_target / 2.0 + 0.5) + fall_offset;
    rise_start = $rtoi(sum_target - fall_start + 0.5) + fall_offset + rise_offset;
    rst      = 1'b1;
    ack_hold = 1'b1;
    repeat (2) @(negedge clk);
    rst = 1'b0;
    write_register(3'd1, 10'(fall_start));
    write_register(3'd2, 10'(rise_start));
    write_register(3'd0, 10'd1);
    ack_hold = 1'b0;
    cycles = 0;
    while (!lock && !out_of_range && cycles < 400) begin
      @(posedge clk);
      cycles++;
    end
    fall_final = decode(fall_ta, fall_tb, fall_w);
    rise_final = decode(rise_ta, rise_tb, rise_w);
    runs++;
    if (cycles > worst_cycles) worst_cycles = cycles;
    if (!lock) begin
      $display("FAIL sum %0.2f offsets %0d %0d: no lock", sum_target, fall_offset, rise_offset);
      failures++;
    end else if (fall_final - sum_target / 2.0 > 1.0 || sum_target / 2.0 - fall_final > 1.0 ||
                 fall_final + rise_final - sum_target > 1.0 ||
                 sum_target - fall_final - rise_final > 1.0) begin
      $display("FAIL sum %0.2f offsets %0d %0d: locked at fall %0.0f rise %0.0f",
               sum_target, fall_offset, rise_offset, fall_final, rise_final);
      failures++;
    end

    // tracking holds lock
    repeat (100) @(posedge clk);
    if (!lock) begin
      $display("FAIL sum %0.2f offsets %0d %0d: lock lost in tracking", sum_target, fall_offset,
               rise_offset);
      failures++;
    end
  endtask

  initial begin
    foreach (offsets[i]) begin
      run_case(600.0,  1'b1, offsets[i],  0);
      run_case(600.0,  1'b1, offsets[i],  offsets[i]);
      run_case(600.0,  1'b0, offsets[i], -offsets[i]);
      run_case(601.37, 1'b0, offsets[i],  offsets[i]);
      run_case(601.37, 1'b0, offsets[i], -offsets[i]);
      run_case(350.5,  1'b1, offsets[i],  offsets[i]);

      // fall and rise around the unit boundaries at 64 and 192
      run_case(128.4,  1'b0, offsets[i],  offsets[i]);
      run_case(383.0,  1'b1, offsets[i],  0);
    end
    $display("runs = %0d", runs);
    $display("search decisions = %0d", decisions);
    $display("settle cycles = %0d", settles);
    if (settles < decisions) begin
      $display("FAIL %0d settle cycles for %0d search decisions", settles, decisions);
      failures++;
    end
    $display("fast samples = %0d", fast_samples);
    $display("worst cycles to lock = %0d", worst_cycles);
    $display("single search steps across a unit boundary = %0d", search_crossings);
    $display("running edges half way across a unit boundary = %0d", running_crossings);
    if (search_crossings == 0) begin
      $display("FAIL no search step crossed a unit boundary");
      failures++;
    end
    if (running_crossings == 0) begin
      $display("FAIL no tracking step crossed a unit boundary");
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

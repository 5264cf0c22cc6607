// ============================================================================
// sequencer_tb.sv             start-up, loss of lock, standby and faults
// ============================================================================

`timescale 1ps/1ps

module sequencer_tb;
  import dcc_bench::*;

  localparam int  PERIOD    = 1600;
  localparam real TDC_UNIT  = 9.8;
  localparam real STEP_PS   = TDC_UNIT * 2.0 / 32.0;
  localparam real INSERTION = 85.0;
  localparam int  INSERTION_STEPS = 139;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        pd_early = 1'b0;
  logic        byp_ack = 1'b1;
  logic [25:0] tq = '1;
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

  int failures = 0;

  // ---------------------------------------------------------------------------
  // Bypass multiplexer
  // ---------------------------------------------------------------------------
  int   ack_delay = 3;
  logic ack_hold = 1'b1;
  logic [15:0] request_history = '1;

  always @(posedge clk) begin
    request_history <= {request_history[14:0], byp_req};
    byp_ack         <= request_history[ack_delay - 1] & !ack_hold;
  end

  // ---------------------------------------------------------------------------
  // TDC line
  // ---------------------------------------------------------------------------
  // Counters clear while tdc_arm is low, and the samples read all ones then,
  // so a read at the wrong time is invalid. The strobe comes one cycle after
  // arming.
  real  period_ps = 625.0;
  real  tdc_error_units = 0.0;
  logic no_pulse = 1'b0;
  logic armed = 1'b0;
  logic ambiguous;
  logic recirculating;
  int   tdc_runs = 0;

  always @(posedge clk) begin
    armed <= tdc_arm;
    if (!tdc_arm) begin
      tq       <= '1;
      pass_far <= '0;
      pass_mid <= '0;
    end else if (armed && !$isunknown(tdc_arm)) begin
      if (no_pulse) begin
        tq       <= '0;
        pass_far <= '0;
        pass_mid <= '0;
      end else begin
        line_sample(period_ps + tdc_error_units * TDC_UNIT, TDC_UNIT, 35.0, 15.0,
                    dut.RECIRC_HALF_UNITS, 2'b00, tq, pass_far, pass_mid, ambiguous,
                    recirculating);
      end
    end
  end

  always @(posedge tdc_arm) tdc_runs++;

  // ---------------------------------------------------------------------------
  // Delay model
  // ---------------------------------------------------------------------------
  // Pass delay is INSERTION plus code times STEP_PS, and the output is early
  // while the two passes sum to less than one period.
  real  target_sum;
  logic phase_step = 1'b0;
  real  fall_position;
  real  rise_position;
  real  sum;

  always @(negedge clk) begin
    target_sum    = (period_ps - 2.0 * INSERTION) / STEP_PS;
    fall_position = decode(fall_ta, fall_tb, fall_w);
    rise_position = decode(rise_ta, rise_tb, rise_w);
    sum = duty_mode ? 2.0 * fall_position : fall_position + rise_position;
    pd_early <= phase_step ? 1'b1 : (sum < target_sum);
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  // TDC control
  always @(posedge clk) begin
    #2;
    if (!rst && tdc_arm && (!tdc_mode || launch_en)) begin
      $display("FAIL %0t: tdc_arm without tdc_mode or with launches", $time);
      failures++;
    end
    if (!rst && tdc_mode && (fall_ta | fall_tb | rise_ta | rise_tb) != '0) begin
      $display("FAIL %0t: turn bits set in TDC mode", $time);
      failures++;
    end
    if (!rst && !byp_req && (out_of_range || !lock)) begin
      $display("FAIL %0t: bypass released without lock", $time);
      failures++;
    end
  end

  // ring closed only on a drained line
  // The ring may close DRAIN_CYCLES edges after the launches stop, and the
  // line is empty at reset.
  int   launch_free_edges = 8;
  logic ring_closed = 1'b0;

  always @(posedge clk) begin
    #2;
    if (!rst && tdc_mode && !ring_closed && launch_free_edges < 2) begin
      $display("FAIL %0t: ring closed %0d edges after the launches stopped", $time,
               launch_free_edges);
      failures++;
    end
    ring_closed = tdc_mode;
    if (rst)
      launch_free_edges = 8;
    else if (launch_en)
      launch_free_edges = 0;
    else if (launch_free_edges < 8)
      launch_free_edges++;
  end

  // loss of lock at exactly eight equal decisions
  int   equal_run = 0;
  logic last_decision;
  logic lock_before;
  logic decision;
  int   losses = 0;

  always @(posedge clk) begin
    lock_before = lock;
    decision    = pd_early;
    #1;
    if (lock_before) begin
      equal_run     = (equal_run > 0 && decision == last_decision) ? equal_run + 1 : 1;
      last_decision = decision;
      if (!lock && !dut.standby_request) begin
        losses++;
        if (equal_run != 8) begin
          $display("FAIL %0t: lock lost after %0d equal decisions", $time, equal_run);
          failures++;
        end
      end else if (equal_run >= 8) begin
        $display("FAIL %0t: lock kept after %0d equal decisions", $time, equal_run);
        failures++;
      end
    end else begin
      equal_run = 0;
    end
  end

  // launches stop only on bypass
  always @(negedge launch_en) begin
    if (!rst && (dut.sequencer.state == dut.sequencer.STANDBY ||
                 dut.sequencer.state == dut.sequencer.STANDBY_WAIT ||
                 dut.sequencer.state == dut.sequencer.TDC_CLEAR) && !byp_ack) begin
      $display("FAIL %0t: launches stopped before byp_ack", $time);
      failures++;
    end
  end

  // seed and window arithmetic at every TDC evaluation
  int   evaluations = 0;
  int   held_matches = 0;
  int   seed_expected;
  int   distance;
  logic match_expected;

  always @(posedge clk) begin
    if (!rst && dut.sequencer.state == dut.sequencer.TDC_EVALUATE &&
        dut.sequencer.period_captured_valid) begin
      evaluations++;
      seed_expected  = ((int'(dut.sequencer.period_captured) * dut.SEED_SCALE + 16) >>> 5) -
                       int'(dut.insertion);
      distance       = seed_expected - int'(dut.sequencer.fall_code);
      match_expected = (distance <= dut.HOLD_WINDOW) && (distance >= -dut.HOLD_WINDOW);
      if (match_expected) held_matches++;
      if (int'(dut.sequencer.seed_wide) != seed_expected ||
          dut.sequencer.seed_matches != match_expected) begin
        $display("FAIL %0t: seed %0d match %b, expected %0d and %b", $time,
                 dut.sequencer.seed_wide, dut.sequencer.seed_matches, seed_expected,
                 match_expected);
        failures++;
      end
    end
  end

  // searches and TDC runs seen
  int searches = 0;
  always @(posedge duty_mode) searches++;

  // case state
  int   cycles;
  int   runs_before;
  real  held_fall;
  real  held_rise;
  real  seeded_fall;
  int   searches_before;
  int   preset_fall_code;
  int   preset_rise_code;
  int   corrected;
  real  error_cases[2] = '{1.5, -1.5};
  int   preset_offsets[3] = '{6, -6, 3};

  // ---------------------------------------------------------------------------
  // Tasks
  // ---------------------------------------------------------------------------
  task automatic write_register(input logic [2:0] address, input logic [9:0] data);
    @(negedge clk);
    reg_address = address;
    reg_data    = data;
    reg_write   = 1'b1;
    @(negedge clk);
    reg_write   = 1'b0;
  endtask

  // code of a delay position in fine steps
  function automatic int code_at(input int steps);
    return UNIT_CODES * (steps / 32) + steps % 32;
  endfunction

  task automatic restart_track(input logic preset, input logic preset_track, input int fall_preset,
                               input int rise_preset, input int offset, input int insertion_steps);
    @(negedge clk);
    rst      = 1'b1;
    ack_hold = 1'b1;
    repeat (2) @(negedge clk);
    rst = 1'b0;
    write_register(3'd4, 10'(insertion_steps));
    write_register(3'd1, 10'(fall_preset));
    write_register(3'd2, 10'(rise_preset));
    write_register(3'd5, 10'(offset) & 10'h7f);
    write_register(3'd0, {7'd0, preset_track, 1'b0, preset});
    ack_hold = 1'b0;
  endtask

  task automatic restart(input logic preset, input int fall_preset, input int rise_preset,
                         input int insertion_steps);
    restart_track(preset, 1'b0, fall_preset, rise_preset, 0, insertion_steps);
  endtask

  // standby at the present input, then exit at new_period_ps
  // Returns the logic cycles from the exit write to lock, searches and TDC
  // runs counted over the exit.
  task automatic standby_cycle(input string label, input real new_period_ps,
                               output int exit_cycles, output int exit_searches,
                               output int exit_runs);
    write_register(3'd0, 10'b10);
    @(negedge launch_en);
    held_fall = decode(fall_ta, fall_tb, fall_w);
    held_rise = decode(rise_ta, rise_tb, rise_w);
    period_ps = new_period_ps;
    repeat (20) @(posedge clk);
    exit_searches = searches;
    exit_runs     = tdc_runs;
    @(negedge clk);
    reg_address = 3'd0;
    reg_data    = 10'b00;
    reg_write   = 1'b1;
    @(posedge clk);
    #1;
    reg_write   = 1'b0;
    exit_cycles = 0;
    while (!lock && !out_of_range && exit_cycles < 600) begin
      @(posedge clk);
      #1;
      exit_cycles++;
    end
    exit_searches = searches - exit_searches;
    exit_runs     = tdc_runs - exit_runs;
    $display("%s: held fall %0.0f rise %0.0f, lock after %0d cycles, %0d searches, %0d TDC runs",
             label, held_fall, held_rise, exit_cycles, exit_searches, exit_runs);
    if (!lock) begin
      $display("FAIL %s: no lock", label);
      failures++;
    end
    if (exit_runs != 1) begin
      $display("FAIL %s: %0d TDC runs", label, exit_runs);
      failures++;
    end
  endtask

  task automatic expect_relock(input string label, input real new_period_ps);
    int exit_cycles;
    int exit_searches;
    int exit_runs;
    standby_cycle(label, new_period_ps, exit_cycles, exit_searches, exit_runs);
    if (exit_searches != 0 || exit_cycles > 20) begin
      $display("FAIL %s: %0d searches, %0d cycles, a relock without search in 20 expected",
               label, exit_searches, exit_cycles);
      failures++;
    end
    check_codes(label);
    repeat (50) @(posedge clk);
    if (!lock) begin
      $display("FAIL %s: lock not held after the relock", label);
      failures++;
    end
  endtask

  task automatic expect_reseed(input string label, input real new_period_ps);
    int exit_cycles;
    int exit_searches;
    int exit_runs;
    standby_cycle(label, new_period_ps, exit_cycles, exit_searches, exit_runs);
    if (exit_searches != 1) begin
      $display("FAIL %s: %0d searches, a reseed expected", label, exit_searches);
      failures++;
    end
    check_codes(label);
  endtask

  task automatic wait_lock(input string label, output int cycles);
    cycles = 0;
    while (!lock && !out_of_range && cycles < 600) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    if (!lock) begin
      $display("FAIL %s: no lock after %0d cycles, out_of_range %b", label, cycles, out_of_range);
      failures++;
    end
  endtask

  task automatic check_codes(input string label);
    real duty_target;
    target_sum    = (period_ps - 2.0 * INSERTION) / STEP_PS;
    duty_target   = target_sum / 2.0;
    fall_position = decode(fall_ta, fall_tb, fall_w);
    rise_position = decode(rise_ta, rise_tb, rise_w);
    if (fall_position - duty_target > 1.0 || duty_target - fall_position > 1.0 ||
        fall_position + rise_position - target_sum > 2.0 ||
        target_sum - fall_position - rise_position > 2.0) begin
      $display("FAIL %s: fall %0.0f rise %0.0f, targets %0.2f and sum %0.2f", label,
               fall_position, rise_position, duty_target, target_sum);
      failures++;
    end
    $display("%s: fall %0.0f rise %0.0f, duty target %0.2f", label, fall_position,
             rise_position, duty_target);
  endtask

  task automatic check_fault(input string label);
    int cycles;
    cycles = 0;
    while (!out_of_range && cycles < 600) begin
      @(posedge clk);
      cycles++;
    end
    if (!out_of_range) begin
      $display("FAIL %s: no out_of_range", label);
      failures++;
    end
    repeat (200) begin
      @(posedge clk);
      #2;
      if (!out_of_range || !byp_req || lock) begin
        $display("FAIL %s: fault not held, out_of_range %b byp_req %b lock %b", label,
                 out_of_range, byp_req, lock);
        failures++;
        break;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    // start-up at 1.6 GHz from the TDC
    period_ps = 625.0;
    restart(1'b0, 0, 0, INSERTION_STEPS);
    wait_lock("start 1.6 GHz", cycles);
    $display("cycles to lock at 1.6 GHz = %0d", cycles);
    if (tdc_runs != 1) begin
      $display("FAIL start: %0d TDC runs", tdc_runs);
      failures++;
    end
    check_codes("start 1.6 GHz");
    repeat (50) @(posedge clk);

    // loss of lock, held codes kept
    ack_delay  = 6;
    runs_before = tdc_runs;
    @(negedge clk);
    phase_step = 1'b1;
    @(negedge lock);
    #2;
    held_fall = decode(fall_ta, fall_tb, fall_w);
    held_rise = decode(rise_ta, rise_tb, rise_w);
    if (!byp_req || !launch_en) begin
      $display("FAIL loss: byp_req %b launch_en %b on loss of lock", byp_req, launch_en);
      failures++;
    end
    phase_step = 1'b0;
    @(posedge tdc_mode);
    #2;
    if (!byp_ack) begin
      $display("FAIL loss: TDC started before byp_ack");
      failures++;
    end
    @(negedge tdc_mode);
    #2;
    if (decode(fall_ta, fall_tb, fall_w) != held_fall ||
        decode(rise_ta, rise_tb, rise_w) != held_rise) begin
      $display("FAIL loss: codes %0.0f %0.0f after the TDC, held %0.0f %0.0f",
               decode(fall_ta, fall_tb, fall_w), decode(rise_ta, rise_tb, rise_w), held_fall,
               held_rise);
      failures++;
    end
    wait_lock("relock", cycles);
    $display("cycles to relock = %0d", cycles);
    if (tdc_runs != runs_before + 1) begin
      $display("FAIL loss: TDC not rerun");
      failures++;
    end
    if (searches != 2) begin
      $display("FAIL loss: %0d searches in all, the searches not rerun after a loss", searches);
      failures++;
    end
    check_codes("relock 1.6 GHz");
    repeat (20) @(posedge clk);

    // standby waits for byp_ack, then a change to 3.2 GHz
    ack_delay = 8;
    write_register(3'd0, 10'b10);
    @(posedge byp_req);
    #2;
    if (!launch_en) begin
      $display("FAIL standby: launches stopped with the bypass request");
      failures++;
    end
    @(negedge launch_en);
    if (!byp_ack) begin
      $display("FAIL standby: launches stopped before byp_ack");
      failures++;
    end
    held_fall = decode(fall_ta, fall_tb, fall_w);
    held_rise = decode(rise_ta, rise_tb, rise_w);
    period_ps = 312.5;
    repeat (30) @(posedge clk);
    #2;
    if (launch_en || !byp_req || lock || decode(fall_ta, fall_tb, fall_w) != held_fall ||
        decode(rise_ta, rise_tb, rise_w) != held_rise) begin
      $display("FAIL standby: launches or codes not held");
      failures++;
    end
    runs_before = tdc_runs;
    write_register(3'd0, 10'b00);
    @(negedge tdc_mode);
    #2;
    seeded_fall = decode(fall_ta, fall_tb, fall_w);
    $display("standby exit: held fall %0.0f, seeded fall %0.0f", held_fall, seeded_fall);
    if (seeded_fall - (held_fall / 2.0) > 100.0 || seeded_fall > held_fall - 100.0) begin
      $display("FAIL standby exit: fall %0.0f not reseeded", seeded_fall);
      failures++;
    end
    wait_lock("standby exit 3.2 GHz", cycles);
    if (tdc_runs != runs_before + 1) begin
      $display("FAIL standby exit: TDC not rerun");
      failures++;
    end
    check_codes("standby exit 3.2 GHz");
    repeat (20) @(posedge clk);

    // relock from standby at the same input, TDC error at either sign
    ack_delay = 3;
    tdc_error_units = 0.0;
    expect_relock("relock 3.2 GHz", 312.5);
    foreach (error_cases[e]) begin
      tdc_error_units = error_cases[e];
      expect_relock($sformatf("relock 3.2 GHz, TDC error %0.2f units", error_cases[e]), 312.5);
    end

    // a change of input across standby reseeds, whatever the TDC error
    foreach (error_cases[e]) begin
      tdc_error_units = error_cases[e];
      expect_reseed($sformatf("3.2 to 1.6 GHz, TDC error %0.2f units", error_cases[e]), 625.0);
      expect_relock($sformatf("relock 1.6 GHz, TDC error %0.2f units", error_cases[e]), 625.0);
      tdc_error_units = -error_cases[e];
      expect_reseed($sformatf("1.6 to 3.2 GHz, TDC error %0.2f units", -error_cases[e]), 312.5);
    end
    tdc_error_units = 0.0;

    // relock at 2.4 GHz, then sixteen equal decisions before lock reseed
    expect_reseed("3.2 to 2.4 GHz", 416.7);
    expect_relock("relock 2.4 GHz", 416.7);
    write_register(3'd0, 10'b10);
    @(negedge launch_en);
    repeat (20) @(posedge clk);
    runs_before = tdc_runs;
    searches_before = searches;
    write_register(3'd0, 10'b00);
    wait (dut.sequencer.state == dut.sequencer.ACQUIRE);
    @(negedge clk);
    phase_step = 1'b1;
    cycles = 0;
    while (dut.sequencer.state == dut.sequencer.ACQUIRE) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    @(negedge clk);
    phase_step = 1'b0;
    if (lock || cycles != 16 || dut.sequencer.state != dut.sequencer.TDC_CLEAR) begin
      $display("FAIL reseed before lock: lock %b, left tracking after %0d decisions", lock,
               cycles);
      failures++;
    end
    wait_lock("reseed before lock", cycles);
    $display("reseed before lock: %0d TDC runs, %0d searches", tdc_runs - runs_before,
             searches - searches_before);
    if (tdc_runs != runs_before + 2 || searches != searches_before + 1) begin
      $display("FAIL reseed before lock: the TDC and the searches not rerun");
      failures++;
    end
    check_codes("reseed before lock 2.4 GHz");

    // tracking from presets with a rise offset, lock by the logic's own rule
    foreach (preset_offsets[o]) begin
      period_ps = 416.7;
      target_sum    = (period_ps - 2.0 * INSERTION) / STEP_PS;
      preset_fall_code = code_at($rtoi(target_sum / 2.0 + 0.5));
      preset_rise_code = code_at($rtoi(target_sum - position(preset_fall_code) + 0.5));
      runs_before     = tdc_runs;
      searches_before = searches;
      restart_track(1'b1, 1'b1, preset_fall_code, preset_rise_code, preset_offsets[o],
                    INSERTION_STEPS);
      @(posedge byp_ack);
      repeat (3) @(posedge clk);
      #2;
      $display("preset track, offset %0d: lock %b byp_req %b launch_en %b, fall %0d rise %0d",
               preset_offsets[o], lock, byp_req, launch_en, dut.sequencer.fall_code,
               dut.sequencer.rise_code);
      if (lock || !byp_req || !launch_en || dut.sequencer.fall_code != 10'(preset_fall_code) ||
          dut.sequencer.rise_code != 10'(preset_rise_code + preset_offsets[o])) begin
        $display("FAIL preset track, offset %0d: not tracking in bypass at the offset code",
                 preset_offsets[o]);
        failures++;
      end
      for (int k = 1; k <= 8; k++) begin
        @(posedge clk);
        #2;
        corrected = int'(dut.sequencer.rise_code) - preset_rise_code;
        if (k <= (preset_offsets[o] > 0 ? preset_offsets[o] : -preset_offsets[o]) &&
            corrected != preset_offsets[o] - k * (preset_offsets[o] > 0 ? 1 : -1)) begin
          $display("FAIL preset track, offset %0d: rise %0d off after %0d decisions",
                   preset_offsets[o], corrected, k);
          failures++;
        end
      end
      repeat (100) @(posedge clk);
      #2;
      if (!lock || byp_req || tdc_runs != runs_before || searches != searches_before) begin
        $display("FAIL preset track, offset %0d: lock %b byp_req %b, %0d TDC runs, %0d searches",
                 preset_offsets[o], lock, byp_req, tdc_runs - runs_before,
                 searches - searches_before);
        failures++;
      end
      check_codes($sformatf("preset track, offset %0d", preset_offsets[o]));
    end

    // faults
    $display("losses of lock = %0d", losses);
    no_pulse = 1'b1;
    restart(1'b0, 0, 0, INSERTION_STEPS);
    check_fault("TDC sees no pulse");
    no_pulse = 1'b0;

    restart(1'b0, 0, 0, 1000);
    check_fault("seed below code 0");

    period_ps = 1400.0;
    restart(1'b1, 700, 700, INSERTION_STEPS);
    check_fault("search leaves the range");

    $display("TDC evaluations = %0d, held codes matched = %0d", evaluations, held_matches);
    if (losses != 1) begin
      $display("FAIL %0d losses of lock", losses);
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

  initial begin
    #50000000;
    $display("FAIL timeout");
    $finish;
  end

endmodule

// ============================================================================
// dcc_sequencer.sv            calibration, lock, standby and bypass control
// ============================================================================

`timescale 1ps/1ps

// Timing exception. pd_early is retimed on the falling edge of clk, so it
// has half a period to reach the flops. Every next state is made for both
// of its values from registered state, and pd_early only selects between
// the two at the flops. Index 1 of every [1:0] signal holds the value for
// pd_early high, index 0 the value for pd_early low.
module dcc_sequencer #(
  parameter int CODE_MAX          = 735,
  parameter int SEED_SCALE        = 130,
  parameter int HOLD_WINDOW       = 42,
  parameter int DRAIN_CYCLES      = 2,
  parameter int CLEAR_CYCLES      = 2,
  parameter int ARM_CYCLES        = 4,
  parameter int ACKNOWLEDGE_WAIT  = 2,
  parameter int LOCK_REVERSALS    = 4,
  parameter int LOCK_SPREAD       = 16,
  parameter int AVERAGE_DECISIONS = 16
) (
  input  logic       clk,
  input  logic       rst,

  // configuration
  input  logic       preset_enable,
  input  logic       standby_request,
  input  logic       preset_track,
  input  logic [9:0] preset_fall,
  input  logic [9:0] preset_rise,
  input  logic [6:0] preset_offset,
  input  logic [7:0] start_step,
  input  logic [9:0] insertion,

  // loop inputs
  input  logic       pd_early,
  input  logic       byp_ack,
  input  logic [8:0] period_half,
  input  logic       period_valid,

  // codes, and the next codes for each decision
  output logic [9:0]      fall_code,
  output logic [9:0]      rise_code,
  output logic [1:0][9:0] fall_options,
  output logic [1:0][9:0] rise_options,
  output logic [1:0]      turns_off_options,
  output logic            pausing,

  // mode bits
  output logic       duty_mode,
  output logic       launch_en,
  output logic       tdc_mode,
  output logic       tdc_arm,
  output logic       byp_req,
  output logic       lock,
  output logic       out_of_range
);

  typedef enum logic [3:0] {
    WAIT_BYPASS,
    TDC_CLEAR,
    TDC_ARM,
    TDC_EVALUATE,
    DUTY_SEARCH,
    PHASE_SEARCH,
    ACQUIRE,
    TRACK,
    STANDBY_WAIT,
    STANDBY,
    FAULT
  } state_t;

  state_t state;
  state_t resume;

  logic [2:0]  timer;
  logic        recheck;
  logic        held_rise;
  logic        held_locked;
  logic [2:0]  reversals;
  logic        launch_level;
  logic        settle;
  logic [1:0]  drain;
  logic        drained;
  logic [8:0]  period_captured;
  logic        period_captured_valid;

  // byp_ack synchroniser
  // byp_ack is made in the ck_ref domain, so two flops retime it.
  logic [1:0] ack_sync;
  logic       ack;
  assign ack = ack_sync[1];

  // ---------------------------------------------------------------------------
  // Line drain
  // ---------------------------------------------------------------------------
  // Hazard: tdc_mode closes the TDC's ring, which would keep a pass still in
  // flight circulating beside the TDC's own pulse. A launch can follow
  // launch_en's fall by one input period, and its two passes take up to
  // 1.25 ns at ss at the greatest codes, so the ring closes DRAIN_CYCLES
  // logic cycles after the launches stop, 2.5 ns or more. drained is high
  // where the ring may close at the next edge, at once after a reset.
  assign drained = !launch_level && (drain == 2'(DRAIN_CYCLES - 1));

  // ---------------------------------------------------------------------------
  // Seed from the TDC
  // ---------------------------------------------------------------------------
  // SEED_SCALE is the fall code per half unit of the TDC in 32nds. A pass
  // unit of 32 codes takes about two forward units of the TDC, so half a
  // period of period_half half units is near period_half * 4 codes, or 128
  // in 32nds. The 130 held here carries a fitted factor of 134/132.
  // A seed up to HOLD_WINDOW below code 0, within the TDC's error of a
  // period that code 0 can still balance, clamps at code 0. The duty search
  // sets out-of-range if code 0 is indeed too slow. seed_scaled is taken
  // with period_captured, from the same reading, so that the seed is one
  // subtraction from a flop.
  logic signed [19:0] seed_scaled;
  logic signed [19:0] seed_wide;
  logic signed [19:0] seed_distance;
  logic [9:0]         seed;
  logic               seed_in_range;
  logic               seed_matches;

  always_comb begin
    seed_wide     = seed_scaled - 20'(insertion);
    seed_in_range = period_captured_valid && (seed_wide >= -20'(HOLD_WINDOW)) &&
                    (seed_wide <= 20'(CODE_MAX));
    seed          = (seed_wide < 0) ? 10'd0 : 10'(seed_wide);
    seed_distance = seed_wide - 20'(fall_code);
    seed_matches  = (seed_distance <= 20'(HOLD_WINDOW)) && (seed_distance >= -20'(HOLD_WINDOW));
  end

  // ---------------------------------------------------------------------------
  // Search, tracking and lock
  // ---------------------------------------------------------------------------
  // The searches' and the tracker's loads, starts and search runs are set in
  // states that read no decision, so both copies of the control block agree
  // on them, and the copy for pd_early low drives them.
  logic [1:0]      search_load_options;
  logic [1:0]      search_run_options;
  logic [1:0][9:0] search_start_options;
  logic [9:0]      search_code;
  logic [1:0][9:0] search_options;
  logic            search_done;
  logic            search_out_of_range;

  logic [1:0]      track_load_options;
  logic [1:0]      track_run_options;
  logic [1:0][9:0] track_fall_start_options;
  logic [1:0][9:0] track_rise_start_options;
  logic [1:0][6:0] track_offset_options;
  logic [1:0][9:0] track_fall_options;
  logic [1:0][9:0] track_rise_options;

  logic [1:0]      lock_acquire_options;
  logic [1:0]      lock_release_options;
  logic [1:0]      lock_loss_options;
  logic [1:0]      lock_reseed_options;
  logic [1:0]      lock_reversal_options;

  // rise code against the fall code
  logic signed [10:0] spread;
  logic               codes_close;

  assign spread      = 11'(rise_code) - 11'(fall_code);
  assign codes_close = (spread <= 11'(LOCK_SPREAD)) && (spread >= -11'(LOCK_SPREAD));

  dcc_search #(.CODE_MAX(CODE_MAX)) search (
    .clk          (clk),
    .rst          (rst),
    .load         (search_load_options[0]),
    .run          (search_run_options[0]),
    .start_code   (search_start_options[0]),
    .start_step   (start_step),
    .pd_early     (pd_early),
    .code         (search_code),
    .code_options (search_options),
    .done         (search_done),
    .out_of_range (search_out_of_range)
  );

  // the tracker runs for each decision that leaves it running
  dcc_track #(
    .CODE_MAX          (CODE_MAX),
    .AVERAGE_DECISIONS (AVERAGE_DECISIONS)
  ) track (
    .clk          (clk),
    .rst          (rst),
    .load         (track_load_options[0]),
    .run          (|track_run_options),
    .pd_early     (pd_early),
    .fall_start   (track_fall_start_options[0]),
    .rise_start   (track_rise_start_options[0]),
    .rise_offset  (track_offset_options[0]),
    .fall_next    (),
    .rise_next    (),
    .stop         (~track_run_options),
    .fall_options (track_fall_options),
    .rise_options (track_rise_options)
  );

  dcc_lock_detect lock_detect (
    .clk          (clk),
    .rst          (rst),
    .acquire      (lock_acquire_options),
    .release_lock (lock_release_options),
    .decide       ((state == TRACK) || (state == ACQUIRE)),
    .pd_early     (pd_early),
    .lock         (lock),
    .loss         (lock_loss_options),
    .reseed       (lock_reseed_options),
    .reversal     (lock_reversal_options)
  );

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  // The control block never reads search_next or the tracking codes, and the
  // code block below drives nothing that the searches read. Icarus would
  // otherwise loop on the zero-time toggles of default assignments.
  typedef enum logic [1:0] {
    SOURCE_HOLD,
    SOURCE_LOAD,
    SOURCE_SEARCH,
    SOURCE_TRACK
  } source_t;

  logic [1:0][3:0] state_options;
  logic [1:0][3:0] resume_options;
  logic [1:0][2:0] timer_options;
  logic [1:0]      recheck_options;
  logic [1:0]      held_rise_options;
  logic [1:0]      held_locked_options;
  logic [1:0][2:0] reversals_options;
  logic [1:0]      launch_level_options;
  logic [1:0]      settle_options;
  logic [1:0]      out_of_range_options;
  logic [1:0]      clear_ack_options;
  logic [1:0]      pausing_options;
  logic [1:0]      duty_mode_options;
  logic [1:0]      tdc_arm_options;
  logic [1:0]      byp_req_options;
  logic [1:0]      capture_options;

  for (genvar early = 0; early < 2; early++) begin : decision
    localparam bit DECISION = 1'(early);

    state_t      state_next;
    state_t      resume_next;
    logic [2:0]  timer_next;
    logic        recheck_next;
    logic        held_rise_next;
    logic        held_locked_next;
    logic [2:0]  reversals_next;
    logic        launch_level_next;
    logic        settle_next;
    logic        out_of_range_next;
    logic        clear_ack;
    logic [9:0]  fall_next;
    logic [9:0]  rise_next;
    logic        turns_off_next;
    logic        pausing_next;

    logic        search_load;
    logic        search_run;
    logic [9:0]  search_start;
    logic [9:0]  search_next;
    logic        track_load;
    logic        track_run;
    logic [9:0]  track_fall_start;
    logic [9:0]  track_rise_start;
    logic [6:0]  track_offset;
    logic [9:0]  track_fall_next;
    logic [9:0]  track_rise_next;
    logic        lock_acquire;
    logic        lock_release;
    logic        lock_loss;
    logic        lock_reseed;
    logic        lock_reversal;

    source_t     fall_source;
    source_t     rise_source;
    logic [9:0]  fall_load;
    logic [9:0]  rise_load;

    // the rise code held at an end
    logic        rise_at_end;

    assign rise_at_end = (rise_code == 10'd0 && !DECISION) ||
                         (rise_code == 10'(CODE_MAX) && DECISION);

    assign search_next     = search_options[early];
    assign track_fall_next = track_fall_options[early];
    assign track_rise_next = track_rise_options[early];
    assign lock_loss       = lock_loss_options[early];
    assign lock_reseed     = lock_reseed_options[early];
    assign lock_reversal   = lock_reversal_options[early];

    always_comb begin
      state_next        = state;
      resume_next       = resume;
      timer_next        = timer;
      recheck_next      = recheck;
      held_rise_next    = held_rise;
      held_locked_next  = held_locked;
      reversals_next    = reversals;
      launch_level_next = launch_level;
      settle_next       = settle;
      out_of_range_next = out_of_range;
      fall_source       = SOURCE_HOLD;
      rise_source       = SOURCE_HOLD;
      fall_load         = fall_code;
      rise_load         = rise_code;
      search_load       = 1'b0;
      search_run        = 1'b0;
      search_start      = fall_code;
      track_load        = 1'b0;
      track_run         = 1'b0;
      track_fall_start  = fall_code;
      track_rise_start  = rise_code;
      track_offset      = '0;
      lock_acquire      = 1'b0;
      lock_release      = 1'b0;

      case (state)
        WAIT_BYPASS: begin
          if (ack) begin
            if (preset_enable && preset_track && !recheck) begin
              // tracking from reference codes, rise offset by preset_offset
              track_load        = 1'b1;
              track_fall_start  = preset_fall;
              track_rise_start  = preset_rise;
              track_offset      = preset_offset;
              fall_source       = SOURCE_TRACK;
              rise_source       = SOURCE_TRACK;
              reversals_next    = '0;
              launch_level_next = 1'b1;
              state_next        = ACQUIRE;
            end else if (preset_enable && !recheck) begin
              fall_source       = SOURCE_LOAD;
              rise_source       = SOURCE_LOAD;
              fall_load         = preset_fall;
              rise_load         = preset_rise;
              held_rise_next    = 1'b1;
              search_load       = 1'b1;
              search_start      = preset_fall;
              launch_level_next = 1'b1;
              settle_next       = 1'b1;
              state_next        = DUTY_SEARCH;
            end else begin
              launch_level_next = 1'b0;
              timer_next        = '0;
              state_next        = TDC_CLEAR;
            end
          end
        end

        // The ring closes once the line has drained, and the counters then
        // clear for CLEAR_CYCLES with it closed.
        TDC_CLEAR: begin
          if (tdc_mode) begin
            timer_next = timer + 3'd1;
            if (timer == 3'(CLEAR_CYCLES - 1)) begin
              timer_next = '0;
              state_next = TDC_ARM;
            end
          end
        end

        TDC_ARM: begin
          timer_next = timer + 3'd1;
          if (timer == 3'(ARM_CYCLES - 1))
            state_next = TDC_EVALUATE;
        end

        TDC_EVALUATE: begin
          if (!seed_in_range) begin
            out_of_range_next = 1'b1;
            state_next        = FAULT;
          end else begin
            // Held codes are kept only within HOLD_WINDOW of the new seed, the
            // TDC's worst error and one unit, which stops a relock at half the
            // input rate after a frequency change.
            launch_level_next = 1'b1;
            if (recheck && seed_matches && held_locked) begin
              track_load     = 1'b1;
              fall_source    = SOURCE_TRACK;
              rise_source    = SOURCE_TRACK;
              reversals_next = '0;
              state_next     = ACQUIRE;
            end else begin
              if (recheck && seed_matches) begin
                held_rise_next = 1'b1;
                search_start   = fall_code;
              end else begin
                fall_source    = SOURCE_LOAD;
                rise_source    = SOURCE_LOAD;
                fall_load      = seed;
                rise_load      = seed;
                held_rise_next = 1'b0;
                search_start   = seed;
              end
              search_load      = 1'b1;
              held_locked_next = 1'b0;
              settle_next      = 1'b1;
              state_next       = DUTY_SEARCH;
            end
          end
        end

        // A search decides on settled periods. The first period after a paused
        // write runs fast, and its decision reaches the logic one cycle after
        // the write, so every write is followed by a settle cycle whose
        // decision is not used, and the search decides every second cycle.
        DUTY_SEARCH: begin
          if (settle) begin
            settle_next = 1'b0;
          end else begin
            settle_next = 1'b1;
            if (search_out_of_range) begin
              out_of_range_next = 1'b1;
              launch_level_next = 1'b0;
              state_next        = FAULT;
            end else if (search_done) begin
              search_load  = 1'b1;
              search_start = held_rise ? rise_code : fall_code;
              rise_source  = SOURCE_LOAD;
              rise_load    = search_start;
              state_next   = PHASE_SEARCH;
            end else begin
              search_run  = 1'b1;
              fall_source = SOURCE_SEARCH;
            end
          end
        end

        PHASE_SEARCH: begin
          if (settle) begin
            settle_next = 1'b0;
          end else begin
            settle_next = 1'b1;
            if (search_out_of_range) begin
              out_of_range_next = 1'b1;
              launch_level_next = 1'b0;
              state_next        = FAULT;
            end else if (search_done) begin
              track_load     = 1'b1;
              reversals_next = '0;
              state_next     = ACQUIRE;
            end else begin
              search_run  = 1'b1;
              rise_source = SOURCE_SEARCH;
            end
          end
        end

        // tracking before lock, the port in bypass
        // Lock takes LOCK_REVERSALS reversals with the rise code within
        // LOCK_SPREAD of the fall code. A run of equal decisions or a rise code
        // held at an end of the line means the input has moved: the TDC runs
        // again and the codes are reseeded, the held codes dropped.
        ACQUIRE: begin
          if (lock_reseed || rise_at_end) begin
            recheck_next      = 1'b0;
            held_locked_next  = 1'b0;
            launch_level_next = 1'b0;
            timer_next        = '0;
            state_next        = TDC_CLEAR;
          end else begin
            track_run   = 1'b1;
            fall_source = SOURCE_TRACK;
            rise_source = SOURCE_TRACK;
            if (lock_reversal && reversals != 3'(LOCK_REVERSALS))
              reversals_next = reversals + 3'd1;
            if (reversals_next == 3'(LOCK_REVERSALS) && codes_close) begin
              lock_acquire     = 1'b1;
              held_locked_next = 1'b1;
              state_next       = TRACK;
            end
          end
        end

        TRACK: begin
          if (lock_loss) begin
            // launches run on until the port is back on bypass
            lock_release     = 1'b1;
            recheck_next     = 1'b1;
            held_locked_next = 1'b0;
            state_next       = WAIT_BYPASS;
          end else begin
            track_run   = 1'b1;
            fall_source = SOURCE_TRACK;
            rise_source = SOURCE_TRACK;
          end
        end

        // A request that drops before byp_ack returns to the state it left.
        STANDBY_WAIT: begin
          if (!standby_request) begin
            state_next  = resume;
            settle_next = 1'b1;
            timer_next  = '0;
          end else if (timer != 3'(ACKNOWLEDGE_WAIT)) begin
            timer_next = timer + 3'd1;
          end else if (ack) begin
            launch_level_next = 1'b0;
            state_next        = STANDBY;
          end
        end

        STANDBY: begin
          if (!standby_request) begin
            recheck_next      = 1'b1;
            out_of_range_next = 1'b0;
            timer_next        = '0;
            state_next        = TDC_CLEAR;
          end
        end

        FAULT: begin
          launch_level_next = 1'b0;
        end

        default: state_next = WAIT_BYPASS;
      endcase

      // standby entry from any state, bypass first
      // The TDC restarts on a return, and tracking in lock returns before
      // lock, since the lock flag drops at the request.
      if (standby_request && state != STANDBY_WAIT && state != STANDBY) begin
        state_next        = STANDBY_WAIT;
        lock_release      = 1'b1;
        search_load       = 1'b0;
        search_run        = 1'b0;
        track_load        = 1'b0;
        track_run         = 1'b0;
        lock_acquire      = 1'b0;
        fall_source       = SOURCE_HOLD;
        rise_source       = SOURCE_HOLD;
        recheck_next      = recheck;
        launch_level_next = launch_level;
        held_locked_next  = held_locked;
        reversals_next    = reversals;
        out_of_range_next = out_of_range;
        settle_next       = settle;
        timer_next        = '0;
        case (state)
          TDC_ARM, TDC_EVALUATE: resume_next = TDC_CLEAR;
          TRACK: begin
            resume_next    = ACQUIRE;
            reversals_next = '0;
          end
          default: resume_next = state;
        endcase
      end
    end

    // The synchroniser is cleared whenever the port is sent back to bypass,
    // so that an acknowledge left high from the last switch-over is never
    // taken. A standby request holds it clear for ACKNOWLEDGE_WAIT more
    // cycles, so the first byp_ack taken is sampled a handshake round trip
    // after the request.
    assign clear_ack = (state_next == STANDBY_WAIT &&
                        (state != STANDBY_WAIT || timer != 3'(ACKNOWLEDGE_WAIT))) ||
                       (state == TRACK && state_next != TRACK);

    // code selection
    always_comb begin
      case (fall_source)
        SOURCE_LOAD:   fall_next = fall_load;
        SOURCE_SEARCH: fall_next = search_next;
        SOURCE_TRACK:  fall_next = track_fall_next;
        default:       fall_next = fall_code;
      endcase
      case (rise_source)
        SOURCE_LOAD:   rise_next = rise_load;
        SOURCE_SEARCH: rise_next = search_next;
        SOURCE_TRACK:  rise_next = track_rise_next;
        default:       rise_next = rise_code;
      endcase
    end

    assign turns_off_next = (state_next == TDC_CLEAR && drained) || (state_next == TDC_ARM) ||
                            (state_next == TDC_EVALUATE);

    // launches pause ahead of every search write
    // A phase search found done leaves for tracking without a write, so no
    // pause is made ahead of that edge.
    assign pausing_next = (state_next == DUTY_SEARCH ||
                           (state_next == PHASE_SEARCH && !search_done)) && !settle_next;

    assign state_options[early]            = state_next;
    assign resume_options[early]           = resume_next;
    assign timer_options[early]            = timer_next;
    assign recheck_options[early]          = recheck_next;
    assign held_rise_options[early]        = held_rise_next;
    assign held_locked_options[early]      = held_locked_next;
    assign reversals_options[early]        = reversals_next;
    assign launch_level_options[early]     = launch_level_next;
    assign settle_options[early]           = settle_next;
    assign out_of_range_options[early]     = out_of_range_next;
    assign clear_ack_options[early]        = clear_ack;
    assign fall_options[early]             = fall_next;
    assign rise_options[early]             = rise_next;
    assign turns_off_options[early]        = turns_off_next;
    assign pausing_options[early]          = pausing_next;
    assign duty_mode_options[early]        = (state_next == DUTY_SEARCH);
    assign tdc_arm_options[early]          = (state_next == TDC_ARM);
    assign byp_req_options[early]          = (state_next != TRACK);
    assign capture_options[early]          = (state == TDC_ARM && state_next != TDC_ARM);

    assign search_load_options[early]      = search_load;
    assign search_run_options[early]       = search_run;
    assign search_start_options[early]     = search_start;
    assign track_load_options[early]       = track_load;
    assign track_run_options[early]        = track_run;
    assign track_fall_start_options[early] = track_fall_start;
    assign track_rise_start_options[early] = track_rise_start;
    assign track_offset_options[early]     = track_offset;
    assign lock_acquire_options[early]     = lock_acquire;
    assign lock_release_options[early]     = lock_release;
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      state                 <= WAIT_BYPASS;
      resume                <= WAIT_BYPASS;
      timer                 <= '0;
      recheck               <= 1'b0;
      held_rise             <= 1'b0;
      held_locked           <= 1'b0;
      reversals             <= '0;
      launch_level          <= 1'b0;
      settle                <= 1'b0;
      drain                 <= 2'(DRAIN_CYCLES - 1);
      pausing               <= 1'b0;
      fall_code             <= '0;
      rise_code             <= '0;
      duty_mode             <= 1'b0;
      tdc_mode              <= 1'b0;
      tdc_arm               <= 1'b0;
      byp_req               <= 1'b1;
      out_of_range          <= 1'b0;
      ack_sync              <= '0;
      period_captured       <= '0;
      period_captured_valid <= 1'b0;
      seed_scaled           <= '0;
    end else begin
      state        <= state_t'(state_options[pd_early]);
      resume       <= state_t'(resume_options[pd_early]);
      timer        <= timer_options[pd_early];
      recheck      <= recheck_options[pd_early];
      held_rise    <= held_rise_options[pd_early];
      held_locked  <= held_locked_options[pd_early];
      reversals    <= reversals_options[pd_early];
      launch_level <= launch_level_options[pd_early];
      settle       <= settle_options[pd_early];
      drain        <= launch_level ? 2'd0 : drained ? drain : drain + 2'd1;
      pausing      <= pausing_options[pd_early];
      fall_code    <= fall_options[pd_early];
      rise_code    <= rise_options[pd_early];
      duty_mode    <= duty_mode_options[pd_early];
      tdc_mode     <= turns_off_options[pd_early];
      tdc_arm      <= tdc_arm_options[pd_early];
      byp_req      <= byp_req_options[pd_early];
      out_of_range <= out_of_range_options[pd_early];
      ack_sync     <= clear_ack_options[pd_early] ? 2'b00 : {ack_sync[0], byp_ack};

      // read the TDC on the edge that drops tdc_arm
      if (capture_options[pd_early]) begin
        period_captured       <= period_half;
        period_captured_valid <= period_valid;
        seed_scaled           <= (20'(period_half) * 20'(SEED_SCALE) + 20'sd16) >>> 5;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Launch enable
  // ---------------------------------------------------------------------------
  // Timing exception. During a search launch_en drops at the falling edge of
  // clk ahead of each search write and returns at the rising edge, where the
  // code is written, so every search write lands with the line empty.
  // pausing is high ahead of exactly those edges, and the code registers
  // load such a write at once. The only negedge flop is launch_fall below.
  // launch_en is the XOR of one rising-edge and one falling-edge flop, so
  // each edge toggles one input and it cannot glitch.
  logic launch_rise;
  logic launch_fall;

  assign launch_en = launch_rise ^ launch_fall;

  always_ff @(posedge clk or posedge rst) begin
    if (rst)
      launch_rise <= 1'b0;
    else
      launch_rise <= launch_fall ^ launch_level_options[pd_early];
  end

  always_ff @(negedge clk or posedge rst) begin
    if (rst)
      launch_fall <= 1'b0;
    else
      launch_fall <= launch_rise ^ (launch_en & ~pausing);
  end

endmodule

// ============================================================================
// dcc_view.sv                 behavioural view of the whole corrector
// ============================================================================

`timescale 1ps/1fs

// one corner's tables, tt unless defined otherwise
`ifndef DCC_VIEW_TABLES
`define DCC_VIEW_TABLES "dcc_view_tables_tt.svh"
`endif

// The analog core as events on one corner's block tables, around the logic
// of rtl/ unchanged. Each pass takes its code at its start and the delay of
// the bypass rows at the input duty of the period before, in either port
// mode. CLK_OUT takes CLK_IN or q_rep with no delay. A CLK_IN edge that
// launches nothing sets q_rep high at once, and the race that follows it is
// not taken, so pd_early holds as in the model. Jitter, supply, temperature
// and the fast first launch after a pause are left out.
module dcc_view_core (
  input  logic        clk_in,
  input  logic        rst,
  input  logic [11:0] fall_ta,
  input  logic [11:0] fall_tb,
  input  logic [31:0] fall_w,
  input  logic [11:0] rise_ta,
  input  logic [11:0] rise_tb,
  input  logic [31:0] rise_w,
  input  logic        duty_mode,
  input  logic        launch_en,
  input  logic        tdc_mode,
  input  logic        tdc_arm,
  input  logic        byp_req,
  output logic        clk_out,
  output logic        clk_logic,
  output logic        pd_early,
  output logic        byp_ack,
  output logic [25:0] tq,
  output logic [1:0]  pf,
  output logic [1:0]  pm
);

  `include `DCC_VIEW_TABLES

  localparam int CODE_MAX  = 735;
  localparam int FAR_POINT = 25;
  localparam int MID_POINT = 13;

  // ==========================================================================
  // Codes and pass delays
  // ==========================================================================

  // Code of the line bits, -1 with every turn off, -2 for no code. Every
  // weight on the chain shared with the next unit, with the idle turn not
  // yet moved, is the code register's state mid-crossing and reads as the
  // boundary.
  function automatic int line_code(input logic [11:0] turn_a, input logic [11:0] turn_b,
                                   input logic [31:0] weight);
    int          pair;
    int          fine;
    int          code;
    logic        even;
    logic [11:0] expected_a;
    logic [31:0] expected_w;

    if (turn_a == '0 && turn_b == '0)
      return -1;
    if ($countones(turn_b) != 1)
      return -2;
    pair = 0;
    for (int j = 0; j < 12; j++)
      if (turn_b[j]) pair = j;
    even = turn_a[pair];
    expected_a = '0;
    if (even)
      expected_a[pair] = 1'b1;
    else if (pair < 11)
      expected_a[pair + 1] = 1'b1;
    if (turn_a != expected_a)
      return -2;
    fine = even ? $countones(weight) : 32 - $countones(weight);
    for (int i = 0; i < 32; i++)
      expected_w[i] = ((i < fine) == even);
    if (weight != expected_w)
      return -2;
    code = 64 * pair + (even ? 0 : 32) + fine;
    return (code > CODE_MAX) ? CODE_MAX : code;
  endfunction

  // pass delay, straight in duty through the 20 and 80 % rows
  function automatic real pass_ps(input int code, input logic relaunch, input real duty);
    real low;
    real high;
    low  = relaunch ? relaunch_20_ps[code] : launch_20_ps[code];
    high = relaunch ? relaunch_80_ps[code] : launch_80_ps[code];
    return low + (high - low) * (duty - 0.2) / 0.6;
  endfunction

  function automatic real detector_offset_ps(input real duty);
    return DETECTOR_OFFSET_20_PS + (DETECTOR_OFFSET_80_PS - DETECTOR_OFFSET_20_PS) *
           (duty - 0.2) / 0.6;
  endfunction

  // ==========================================================================
  // Passes
  // ==========================================================================
  // port enables, reset to bypass
  logic    bypass_sync   = 1'b1;
  logic    byp_en        = 1'b1;
  logic    correct_sync  = 1'b0;
  logic    corr_en       = 1'b0;

  // launches and races
  logic    q_rep         = 1'b1;
  logic    launched      = 1'b0;
  logic    race_armed    = 1'b0;
  logic    reference     = 1'b0;
  int      fall_held     = 0;
  int      relaunch_held = 0;
  int      relaunch_code = 0;

  // input duty
  real     input_duty    = 0.5;
  realtime last_rise     = 0.0;
  realtime last_fall     = 0.0;
  logic    seen_rise     = 1'b0;

  always @(negedge clk_in)
    last_fall = $realtime;

  // A launch takes launch_en as it stands at the CLK_IN rising edge, which
  // the gate latch holds while CLK_IN is low. A CLK_IN edge that launches
  // nothing holds q_rep high.
  always @(posedge clk_in) begin
    int code;

    // input duty of the period just ended
    if (seen_rise && last_fall > last_rise)
      input_duty = (last_fall - last_rise) / ($realtime - last_rise);
    last_rise = $realtime;
    seen_rise = 1'b1;

    // race of the period just ended, if it was launched
    race_armed = launched;
    reference <= #(RACE_DELAY_PS + detector_offset_ps(input_duty)) 1'b1;
    reference <= #(RACE_DELAY_PS + detector_offset_ps(input_duty) + 1.0) 1'b0;

    // pass 1 at the fall code
    launched = launch_en && !tdc_mode && !rst;
    if (launched) begin
      code = line_code(fall_ta, fall_tb, fall_w);
      if (code == -2)
        $error("dcc_view: fall bits %h %h %h are no code", fall_ta, fall_tb, fall_w);
      if (code >= 0)
        fall_held = code;
      q_rep <= #(pass_ps(fall_held, 1'b0, input_duty)) 1'b0;
    end else begin
      q_rep <= 1'b1;
    end
  end

  // pass 2, relaunched from q_rep falling, at the rise code or in the duty
  // search at the fall code
  // A pass 2 that starts with the turns already off for the TDC keeps the
  // last code it ran at.
  always @(negedge q_rep) begin
    int code;

    code = duty_mode ? line_code(fall_ta, fall_tb, fall_w) : line_code(rise_ta, rise_tb, rise_w);
    if (code == -2)
      $error("dcc_view: pass 2 bits are no code");
    if (code >= 0)
      relaunch_held = code;
    relaunch_code = relaunch_held;
    q_rep <= #(pass_ps(relaunch_held, 1'b1, input_duty)) 1'b1;
  end

  // ==========================================================================
  // Detector
  // ==========================================================================
  // q_rep and CLK_IN each reach the race RACE_DELAY_PS late, CLK_IN also
  // by the detector offset, so pd_early is high where q_rep rose earlier
  // than the next CLK_IN edge plus the offset. The race of a period that
  // launched nothing is not taken, so pd_early holds, as in the model.
  logic q_race = 1'b1;
  logic race = 1'b0;
  logic retime_clock = 1'b0;

  always @(q_rep)
    q_race <= #(RACE_DELAY_PS) q_rep;

  always @(posedge reference)
    if (race_armed)
      race <= q_race;

  // retimed on clk_logic falling
  always @(clk_logic)
    retime_clock <= #(RETIME_PS - DIVIDER_PS) clk_logic;

  initial pd_early = 1'b0;

  always @(negedge retime_clock)
    pd_early <= race;

  // ==========================================================================
  // Logic clock
  // ==========================================================================
  // twisted ring on ck_ref, power-up state 10, not reset
  logic divider_first  = 1'b1;
  logic divider_second = 1'b0;

  always @(posedge clk_in) begin
    divider_first  <= #(DIVIDER_PS) ~divider_second;
    divider_second <= #(DIVIDER_PS) divider_first;
  end

  assign clk_logic = divider_second;

  // ==========================================================================
  // Bypass handshake and port
  // ==========================================================================
  // bypass enable, moves while CLK_IN is low
  always @(negedge clk_in or posedge rst) begin
    if (rst) begin
      bypass_sync <= 1'b1;
      byp_en      <= 1'b1;
    end else begin
      bypass_sync <= byp_req & ~corr_en;
      byp_en      <= bypass_sync;
    end
  end

  // corrected enable, moves while q_rep is low
  always @(negedge q_rep or posedge rst) begin
    if (rst) begin
      correct_sync <= 1'b0;
      corr_en      <= 1'b0;
    end else begin
      correct_sync <= ~byp_req & ~byp_en;
      corr_en      <= correct_sync;
    end
  end

  assign byp_ack = byp_en;
  assign clk_out = (clk_in & byp_en) | (q_rep & corr_en);

  // ==========================================================================
  // TDC
  // ==========================================================================
  // The one-shot launches at the first ck_ref edge after tdc_arm rises and
  // strobes at the next. The samples hold until the next strobe, and the
  // pass counts clear while tdc_arm is low.
  int      tdc_stage  = 0;
  realtime tdc_launch = 0.0;

  initial begin
    tq = '0;
    pf = '0;
    pm = '0;
  end

  function automatic logic [1:0] pass_count(input real strobe, input real point);
    if (strobe < point)
      return 2'd0;
    return 2'($rtoi($floor((strobe - point) / RING_LAP_PS)) + 1);
  endfunction

  always @(posedge clk_in) begin
    real strobe;
    real point;
    real laps;
    logic [25:0] ring;

    if (!tdc_arm || rst) begin
      tdc_stage = 0;
      pf = '0;
      pm = '0;
    end else if (tdc_stage == 0) begin
      tdc_launch = $realtime;
      tdc_stage  = 1;
    end else if (tdc_stage == 1) begin
      strobe = $realtime - tdc_launch + STROBE_PS;
      for (int j = 0; j < 26; j++) begin
        point   = ring_forward_ps[j];
        laps    = $floor((strobe - point) / RING_LAP_PS);
        ring[j] = (laps >= 0.0) && (strobe - (point + laps * RING_LAP_PS) < PULSE_WIDTH_PS);
      end

      // ring order back to tq, line input on tq24 and far end on tq25
      tq        = {ring[25], ring[0], ring[24:1]};
      pf        = pass_count(strobe, ring_forward_ps[FAR_POINT]);
      pm        = pass_count(strobe, ring_forward_ps[MID_POINT]);
      tdc_stage = 2;
    end
  end

endmodule


// The corrector's pins without supplies. clk_logic is brought out for the
// register port, which the logic takes at its rising edges. rst must span
// one rising edge of clk_logic, five CLK_IN cycles.
module dcc_view (
  input  logic       clk_in,
  input  logic       rst,
  input  logic [2:0] reg_address,
  input  logic [9:0] reg_data,
  input  logic       reg_write,
  output logic       clk_out,
  output logic       clk_logic,
  output logic       lock,
  output logic       out_of_range
);

  // core to logic
  logic        pd_early;
  logic        byp_ack;
  logic [25:0] tq;
  logic [1:0]  pf;
  logic [1:0]  pm;

  // logic to core
  logic [11:0] fall_ta;
  logic [11:0] fall_tb;
  logic [31:0] fall_w;
  logic [11:0] rise_ta;
  logic [11:0] rise_tb;
  logic [31:0] rise_w;
  logic        duty_mode;
  logic        launch_en;
  logic        tdc_mode;
  logic        tdc_arm;
  logic        byp_req;

  dcc_view_core core (
    .clk_in    (clk_in),
    .rst       (rst),
    .fall_ta   (fall_ta),
    .fall_tb   (fall_tb),
    .fall_w    (fall_w),
    .rise_ta   (rise_ta),
    .rise_tb   (rise_tb),
    .rise_w    (rise_w),
    .duty_mode (duty_mode),
    .launch_en (launch_en),
    .tdc_mode  (tdc_mode),
    .tdc_arm   (tdc_arm),
    .byp_req   (byp_req),
    .clk_out   (clk_out),
    .clk_logic (clk_logic),
    .pd_early  (pd_early),
    .byp_ack   (byp_ack),
    .tq        (tq),
    .pf        (pf),
    .pm        (pm)
  );

  dcc_logic control (
    .clk          (clk_logic),
    .rst          (rst),
    .pd_early     (pd_early),
    .byp_ack      (byp_ack),
    .tq           (tq),
    .pass_far     (pf),
    .pass_mid     (pm),
    .reg_address  (reg_address),
    .reg_data     (reg_data),
    .reg_write    (reg_write),
    .fall_ta      (fall_ta),
    .fall_tb      (fall_tb),
    .fall_w       (fall_w),
    .rise_ta      (rise_ta),
    .rise_tb      (rise_tb),
    .rise_w       (rise_w),
    .duty_mode    (duty_mode),
    .launch_en    (launch_en),
    .tdc_mode     (tdc_mode),
    .tdc_arm      (tdc_arm),
    .byp_req      (byp_req),
    .lock         (lock),
    .out_of_range (out_of_range)
  );

endmodule

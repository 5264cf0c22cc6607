// ============================================================================
// dcc_logic_cosim.sv          dcc_logic wrapper for ngspice d_cosim
// ============================================================================
//
// d_cosim with Icarus passes ports of at most 32 bits (a wider port gave
// wrong levels or hung ngspice), so the two node lists are split into
// ports of 32 bits or fewer. The lists follow the port order below, and
// within a port the first node is the most significant bit. Both were
// measured with ngspice and Icarus 13.
//
// Input list, first node first.
//
//   nodes        name                    port bits
//   ----------   ---------------------   -------------------
//   0 to 3       clk rst pd_early byp_ack   control_bits 3 to 0
//   4 to 29      tq0 to tq25             sample_bits 29 to 4
//   30, 31       pass_far0, pass_far1    sample_bits 3, 2
//   32, 33       pass_mid0, pass_mid1    sample_bits 1, 0
//
// Output list, first node first.
//
//   nodes        name                    port bits
//   ----------   ---------------------   -------------------
//   0 to 11      fall_ta0 to fall_ta11   fall_turn 23 to 12
//   12 to 23     fall_tb0 to fall_tb11   fall_turn 11 to 0
//   24 to 55     fall_w0 to fall_w31     fall_weight 31 to 0
//   56 to 67     rise_ta0 to rise_ta11   rise_turn 23 to 12
//   68 to 79     rise_tb0 to rise_tb11   rise_turn 11 to 0
//   80 to 111    rise_w0 to rise_w31     rise_weight 31 to 0
//   112          duty_mode               mode_bits 6
//   113          launch_en               mode_bits 5
//   114          tdc_mode                mode_bits 4
//   115          tdc_arm                 mode_bits 3
//   116          byp_req                 mode_bits 2
//   117          lock                    mode_bits 1
//   118          out_of_range            mode_bits 0
//
// Plusargs set the registers, since the deck has no register bus:
// +preset_enable=N +preset_fall=N +preset_rise=N +start_step=N +insertion=N
// +preset_track=N +preset_offset=N (N from -64 to 63)
//
// +lose_lock_ps=T runs a scripted loss of lock before the deck's clock
// takes over at time T (see below).

`timescale 1ps/1ps

module dcc_logic_cosim (
  input  logic [3:0]  control_bits,
  input  logic [29:0] sample_bits,
  output logic [23:0] fall_turn,
  output logic [31:0] fall_weight,
  output logic [23:0] rise_turn,
  output logic [31:0] rise_weight,
  output logic [6:0]  mode_bits
);

  logic [25:0] tq;
  logic [1:0]  pass_far;
  logic [1:0]  pass_mid;

  // input unpacking, first node is the top bit
  for (genvar i = 0; i < 26; i++) begin : unpack
    assign tq[i] = sample_bits[29 - i];
  end

  assign pass_far = {sample_bits[2], sample_bits[3]};
  assign pass_mid = {sample_bits[0], sample_bits[1]};

  // power-on reset edge
  // d_cosim may hold rst high from time 0, which is no edge to Icarus. The
  // core reset is held low until the inactive region of time 0 and then
  // raised for 1 ps, which gives every flop a real reset edge.
  logic started  = 1'b0;
  logic power_on = 1'b0;
  logic core_reset;

  initial begin
    #0;
    started  = 1'b1;
    power_on = 1'b1;
    #1;
    power_on = 1'b0;
  end

  // scripted clock and inputs, the deck's outside a scripted loss of lock
  logic script     = 1'b0;
  logic script_clk = 1'b0;
  logic script_pd  = 1'b0;
  logic script_ack = 1'b0;
  logic core_clk;
  logic core_pd_early;
  logic core_byp_ack;

  assign core_clk      = script ? script_clk : control_bits[3];
  assign core_pd_early = script ? script_pd  : control_bits[1];
  assign core_byp_ack  = script ? script_ack : control_bits[0];

  // The deck's rst is ignored while the script runs, so that the logic
  // reaches its loss of lock while the core is still held in reset.
  assign core_reset = started & ((control_bits[2] & ~script) | power_on);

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
  logic        lock;
  logic        out_of_range;

  dcc_logic core (
    .clk          (core_clk),
    .rst          (core_reset),
    .pd_early     (core_pd_early),
    .byp_ack      (core_byp_ack),
    .tq           (tq),
    .pass_far     (pass_far),
    .pass_mid     (pass_mid),
    .reg_address  (3'd0),
    .reg_data     (10'd0),
    .reg_write    (1'b0),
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

  // output packing, first node is the top bit
  for (genvar i = 0; i < 12; i++) begin : pack_turns
    assign fall_turn[23 - i] = fall_ta[i];
    assign fall_turn[11 - i] = fall_tb[i];
    assign rise_turn[23 - i] = rise_ta[i];
    assign rise_turn[11 - i] = rise_tb[i];
  end

  for (genvar i = 0; i < 32; i++) begin : pack_weights
    assign fall_weight[31 - i] = fall_w[i];
    assign rise_weight[31 - i] = rise_w[i];
  end

  assign mode_bits = {duty_mode, launch_en, tdc_mode, tdc_arm, byp_req, lock, out_of_range};

  // registers from plusargs
  // The register outputs are forced from nets, so a reset in the deck keeps
  // them. Icarus evaluates a forced variable expression only once.
  int         value;
  logic       enable_value;
  logic       track_value;
  logic [9:0] fall_value;
  logic [9:0] rise_value;
  logic [6:0] offset_value;
  logic [7:0] step_value;
  logic [9:0] insertion_value;

  wire       enable_net    = enable_value;
  wire       track_net     = track_value;
  wire [9:0] fall_net      = fall_value;
  wire [9:0] rise_net      = rise_value;
  wire [6:0] offset_net    = offset_value;
  wire [7:0] step_net      = step_value;
  wire [9:0] insertion_net = insertion_value;

  initial begin
    if ($value$plusargs("preset_enable=%d", value)) begin
      enable_value = value[0];
      force core.preset_enable = enable_net;
    end
    if ($value$plusargs("preset_fall=%d", value)) begin
      fall_value = value[9:0];
      force core.preset_fall = fall_net;
    end
    if ($value$plusargs("preset_rise=%d", value)) begin
      rise_value = value[9:0];
      force core.preset_rise = rise_net;
    end
    if ($value$plusargs("preset_track=%d", value)) begin
      track_value = value[0];
      force core.preset_track = track_net;
    end
    // An offset outside the register's range is clamped and reported, so
    // that the run log shows the rise code the tracker really starts from.
    if ($value$plusargs("preset_offset=%d", value)) begin
      if (value > 63 || value < -64)
        $display("dcc_logic: preset_offset %0d out of range, clamped to %0d", value,
                 (value > 63) ? 63 : -64);
      offset_value = (value > 63) ? 7'sd63 : (value < -64) ? -7'sd64 : 7'(value);
      force core.preset_offset = offset_net;
    end
    if ($value$plusargs("start_step=%d", value)) begin
      step_value = value[7:0];
      force core.start_step = step_net;
    end
    if ($value$plusargs("insertion=%d", value)) begin
      insertion_value = value[9:0];
      force core.insertion = insertion_net;
    end
  end

  // ---------------------------------------------------------------------------
  // Scripted loss of lock
  // ---------------------------------------------------------------------------
  // With +lose_lock_ps=T and the tracking presets, the logic runs on a 2 ps
  // clock of its own from the power-on reset: byp_ack high and alternating
  // decisions until it declares lock, then byp_ack low and equal decisions
  // until it drops lock. It then holds WAIT_BYPASS with the launches on and
  // its clock stopped, and at the first falling edge of the deck's clk_logic
  // after T the deck's clk_logic, pd_early and byp_ack take over. The loss
  // of lock follows the logic's own rules; only its decisions are scripted.
  localparam int SCRIPT_LIMIT = 64;

  int handover_ps;
  int script_cycles;

  task automatic script_cycle(input logic decision);
    script_pd  = decision;
    #1 script_clk = 1'b1;
    #1 script_clk = 1'b0;
    script_cycles++;
  endtask

  initial begin
    if ($value$plusargs("lose_lock_ps=%d", handover_ps)) begin
      script     = 1'b1;
      script_ack = 1'b1;
      #2;
      while (!lock && script_cycles < SCRIPT_LIMIT)
        script_cycle(~script_pd);
      script_ack = 1'b0;
      while (lock && script_cycles < SCRIPT_LIMIT)
        script_cycle(1'b0);
      if (script_cycles >= SCRIPT_LIMIT || !launch_en || !byp_req) begin
        $display("dcc_logic: scripted loss of lock failed after %0d cycles", script_cycles);
        $finish;
      end
      $display("dcc_logic: lock lost after %0d scripted cycles, fall code %0d, rise code %0d at %0t ps",
               script_cycles, core.fall_code, core.rise_code, $time);
      if (handover_ps > $time)
        #(handover_ps - $time);
      @(negedge control_bits[3]);
      script = 1'b0;
      $display("dcc_logic: deck clock takes over at %0t ps", $time);
    end
  end

  // code record for the run log
  always @(posedge duty_mode)
    $display("dcc_logic: duty search from fall code %0d at %0t ps", core.fall_code, $time);
  always @(negedge duty_mode)
    if ($time > 0) $display("dcc_logic: phase search from rise code %0d, fall code %0d at %0t ps",
             core.rise_code, core.fall_code, $time);
  always @(posedge lock)
    if (!script) $display("dcc_logic: lock with fall code %0d, rise code %0d at %0t ps",
             core.fall_code, core.rise_code, $time);
  always @(posedge tdc_mode)
    $display("dcc_logic: ring closed at %0t ps", $time);
  always @(posedge tdc_arm)
    $display("dcc_logic: TDC armed at %0t ps", $time);

endmodule

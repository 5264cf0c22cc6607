// ============================================================================
// reset_tb.sv                 no unknown output from time 0
// ============================================================================

`timescale 1ps/1ps

module reset_tb;

  localparam int PERIOD = 1600;

  // reset high from time 0 with no edge, as d_cosim gives it
  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        wrapper_rst = 1'b1;
  logic        quiet_rst = 1'b0;
  logic        pd_early = 1'b0;
  logic        byp_ack = 1'b1;
  logic [25:0] tq = '0;
  logic [1:0]  pass_far = '0;
  logic [1:0]  pass_mid = '0;
  logic [29:0] sample_bits;
  logic [2:0]  reg_address = '0;
  logic [9:0]  reg_data = '0;
  logic        reg_write = 1'b0;
  logic [11:0] fall_ta, fall_tb, rise_ta, rise_tb;
  logic [31:0] fall_w, rise_w;
  logic        duty_mode, launch_en, tdc_mode, tdc_arm, byp_req, lock, out_of_range;

  dcc_logic dut (.*);

  // wrapper with reset released before the first clock edge
  logic [118:0] wrapper_outputs;
  dcc_logic_cosim wrapper (
    .control_bits ({clk, wrapper_rst, pd_early, byp_ack}),
    .sample_bits  (sample_bits),
    .fall_turn    (wrapper_outputs[23:0]),
    .fall_weight  (wrapper_outputs[55:24]),
    .rise_turn    (wrapper_outputs[79:56]),
    .rise_weight  (wrapper_outputs[111:80]),
    .mode_bits    (wrapper_outputs[118:112])
  );

  // wrapper with reset low from time 0
  logic [118:0] quiet_outputs;
  dcc_logic_cosim quiet (
    .control_bits ({clk, quiet_rst, pd_early, byp_ack}),
    .sample_bits  (sample_bits),
    .fall_turn    (quiet_outputs[23:0]),
    .fall_weight  (quiet_outputs[55:24]),
    .rise_turn    (quiet_outputs[79:56]),
    .rise_weight  (quiet_outputs[111:80]),
    .mode_bits    (quiet_outputs[118:112])
  );

  always #(PERIOD / 2) clk = ~clk;

  // decisions that reverse in runs, so every state up to lock is reached
  int decision_count = 0;
  always @(negedge clk) begin
    decision_count <= decision_count + 1;
    pd_early       <= decision_count[1];
  end

  // a valid TDC sample, the pulse front at unit 8, in the wrapper's bit order
  for (genvar i = 0; i < 26; i++) begin : pack_samples
    assign sample_bits[29 - i] = tq[i];
  end
  assign sample_bits[3:0] = {pass_far[0], pass_far[1], pass_mid[0], pass_mid[1]};

  // states reached by the core
  logic [15:0] reached = '0;
  always @(posedge clk) if (!$isunknown(dut.sequencer.state)) reached[dut.sequencer.state] <= 1'b1;

  logic [118:0] core_outputs;
  assign core_outputs = {out_of_range, lock, byp_req, tdc_arm, tdc_mode, launch_en, duty_mode,
                         rise_w, rise_tb, rise_ta, fall_w, fall_tb, fall_ta};

  int failures = 0;
  int samples = 0;

  initial begin
    #1;
    repeat (200000) begin
      samples++;
      if ($isunknown(core_outputs)) begin
        $display("FAIL %0t: dcc_logic output unknown %b", $time, core_outputs);
        failures++;
      end
      if ($isunknown(wrapper_outputs)) begin
        $display("FAIL %0t: wrapper output unknown %b", $time, wrapper_outputs);
        failures++;
      end
      if ($isunknown(quiet_outputs)) begin
        $display("FAIL %0t: wrapper output unknown with reset low %b", $time, quiet_outputs);
        failures++;
      end
      if (failures > 10) begin
        $display("FAIL %0d failures", failures);
        $finish;
      end
      #1;
    end
    $display("samples = %0d", samples);
    $display("states reached = %b", reached);
    if (!reached[dut.sequencer.DUTY_SEARCH] || !reached[dut.sequencer.PHASE_SEARCH] ||
        !reached[dut.sequencer.ACQUIRE]) begin
      $display("FAIL the searches and tracking were not reached");
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

  initial begin
    tq = 26'b111 << 6;
    #300 wrapper_rst = 1'b0;
    #4700 rst = 1'b0;
  end

endmodule

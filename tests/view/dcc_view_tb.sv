// ============================================================================
// dcc_view_tb.sv              behavioural view from reset to lock
// ============================================================================

`timescale 1ps/1fs

// Plusargs: +period_ps=R +duty=R +insertion=N +limit_cycles=N +window=N.
// Every run ends after a count of logic cycles or input periods, never of
// time, and ends with one "view: end" line.
module dcc_view_tb;

  localparam real FIRST_EDGE_PS   = 1000.0;
  localparam int  RESET_PERIODS   = 8;
  localparam int  PORT_CYCLES     = 8;
  localparam int  SKIPPED_PERIODS = 2;

  real period_ps;
  real duty;
  int  insertion;
  int  limit_cycles;
  int  window;

  logic       clk_in = 1'b0;
  logic       rst = 1'b1;
  logic [2:0] reg_address = '0;
  logic [9:0] reg_data = '0;
  logic       reg_write = 1'b0;
  logic       clk_out;
  logic       clk_logic;
  logic       lock;
  logic       out_of_range;

  dcc_view dut (.*);

  int cycle = 0;
  int lock_drops = 0;
  int input_periods = 0;

  always @(negedge lock)
    if (!rst) lock_drops++;

  task automatic finish_run();
    $display("view: end cycles=%0d lock=%0d out_of_range=%0d lock_drops=%0d", cycle, lock,
             out_of_range, lock_drops);
    $finish;
  endtask

  // settings
  initial begin
    if (!$value$plusargs("period_ps=%f", period_ps) || !$value$plusargs("duty=%f", duty) ||
        !$value$plusargs("insertion=%d", insertion) ||
        !$value$plusargs("limit_cycles=%d", limit_cycles) ||
        !$value$plusargs("window=%d", window)) begin
      $display("view: error, a plusarg is missing");
      $finish;
    end
    if (period_ps <= 0.0 || duty <= 0.0 || duty >= 1.0) begin
      $display("view: error, period %f ps or duty %f out of range", period_ps, duty);
      $finish;
    end
  end

  // input clock, every edge placed from the first
  // The clock stops the run after the logic cycles and the window at most.
  initial begin
    #1;
    for (int k = 0; k < 4 * (limit_cycles + PORT_CYCLES) + window + RESET_PERIODS + 16; k++) begin
      #(FIRST_EDGE_PS + k * period_ps - $realtime) clk_in = 1'b1;
      #(FIRST_EDGE_PS + (k + duty) * period_ps - $realtime) clk_in = 1'b0;
      input_periods++;
    end
    $display("view: input periods ran out");
    finish_run();
  end

  // reset, insertion, then logic cycles to lock
  initial begin
    real start;
    real fall;
    real rise;
    int  code;

    #1;
    repeat (RESET_PERIODS) @(negedge clk_in);
    rst         = 1'b0;
    reg_address = 3'd4;
    reg_data    = 10'(insertion);
    reg_write   = 1'b1;

    while (!lock) begin
      @(posedge clk_logic);
      #1;
      cycle++;
      reg_write = 1'b0;
      $display("view: cycle %0d state=%0d fall=%0d rise=%0d pd_early=%0d", cycle,
               dut.control.sequencer.state, dut.control.fall_code, dut.control.rise_code,
               dut.pd_early);
      if (out_of_range) begin
        $display("view: out_of_range cycle=%0d", cycle);
        finish_run();
      end
      if (cycle >= limit_cycles)
        finish_run();
    end
    $display("view: lock cycle=%0d fall=%0d rise=%0d", cycle, dut.control.fall_code,
             dut.control.rise_code);

    // port on the corrected clock
    while (!dut.core.corr_en) begin
      @(posedge clk_logic);
      #1;
      cycle++;
      if (cycle >= limit_cycles + PORT_CYCLES) begin
        $display("view: the port did not reach the corrected clock");
        finish_run();
      end
    end

    // CLK_OUT periods in lock, each with the code of its pass 2
    repeat (SKIPPED_PERIODS) @(posedge clk_out);
    $display("view: window cycle=%0d", cycle);
    start = $realtime;
    for (int i = 0; i < window; i++) begin
      @(negedge clk_out);
      fall = $realtime;
      #1;
      code = dut.core.relaunch_code;
      @(posedge clk_out);
      rise = $realtime;
      $display("view: period %0d high_ps=%.6f period_ps=%.6f rise=%0d", i, fall - start,
               rise - start, code);
      start = rise;
    end
    finish_run();
  end

endmodule

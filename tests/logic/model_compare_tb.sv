// ============================================================================
// model_compare_tb.sv         logic driven from a recorded decision sequence
// ============================================================================

`timescale 1ps/1ps

// The sequence file holds one line per clk_logic cycle after reset:
//   pd_early byp_ack standby_request tq(hex, tq[25:0]) pass_far pass_mid
// and one registers line ahead of them:
//   registers preset_enable preset_track preset_fall preset_rise preset_offset
//             start_step insertion
// Lines starting with # are skipped. Every input is applied at the falling
// edge before the rising edge that reads it, and every code is printed after
// that rising edge.

module model_compare_tb;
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

  // registers from the sequence file
  // Forced from nets, as in the cosimulation wrapper, because Icarus
  // evaluates a forced variable expression only once.
  logic       enable_value = 1'b0;
  logic       track_value = 1'b0;
  logic       standby_value = 1'b0;
  logic [9:0] fall_value = '0;
  logic [9:0] rise_value = '0;
  logic [6:0] offset_value = '0;
  logic [7:0] step_value = 8'd8;
  logic [9:0] insertion_value = '0;

  wire       enable_net    = enable_value;
  wire       track_net     = track_value;
  wire       standby_net   = standby_value;
  wire [9:0] fall_net      = fall_value;
  wire [9:0] rise_net      = rise_value;
  wire [6:0] offset_net    = offset_value;
  wire [7:0] step_net      = step_value;
  wire [9:0] insertion_net = insertion_value;

  // sequence reading
  string path;
  int    file;
  int    fields;
  int    cycle = 0;
  string line;
  string word;
  int    value_enable, value_track, value_fall, value_rise, value_offset, value_step;
  int    value_insertion;
  int    value_pd, value_ack, value_standby, value_far, value_mid;
  logic [25:0] value_tq;
  logic  registers_read = 1'b0;
  logic [56:0] observed;
  int    failures = 0;

  // line bits that a register's code and crossing flag stand for
  function automatic logic [55:0] line_bits(input int line_code, input logic crossing,
                                            input logic turns_off);
    logic [55:0] bits;
    logic [55:0] below;
    bits  = encode(line_code);
    below = encode(line_code - 1);
    if (crossing) bits[23:0] = below[23:0];
    if (turns_off) bits[23:0] = '0;
    return bits;
  endfunction

  function automatic logic comment_or_blank(input string text);
    if (text.len() == 0) return 1'b1;
    if (text.substr(0, 0) == "#" || text.substr(0, 0) == "\n") return 1'b1;
    return 1'b0;
  endfunction

  initial begin
    if (!$value$plusargs("sequence=%s", path)) begin
      $display("FAIL no +sequence= file given");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open %s", path);
      $finish;
    end

    force dut.preset_enable   = enable_net;
    force dut.standby_request = standby_net;
    force dut.preset_track    = track_net;
    force dut.preset_fall     = fall_net;
    force dut.preset_rise     = rise_net;
    force dut.preset_offset   = offset_net;
    force dut.start_step      = step_net;
    force dut.insertion       = insertion_net;

    // reset over two rising edges
    repeat (2) @(negedge clk);

    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (comment_or_blank(line)) continue;

      if (!registers_read) begin
        fields = $sscanf(line, "%s %d %d %d %d %d %d %d", word, value_enable, value_track,
                         value_fall, value_rise, value_offset, value_step, value_insertion);
        if (fields != 8 || word != "registers") begin
          $display("FAIL registers line expected, read: %s", line);
          failures++;
          break;
        end
        enable_value    = value_enable[0];
        track_value     = value_track[0];
        offset_value    = value_offset[6:0];
        fall_value      = value_fall[9:0];
        rise_value      = value_rise[9:0];
        step_value      = value_step[7:0];
        insertion_value = value_insertion[9:0];
        registers_read  = 1'b1;
        rst             = 1'b0;
        continue;
      end

      fields = $sscanf(line, "%d %d %d %h %d %d", value_pd, value_ack, value_standby, value_tq,
                       value_far, value_mid);
      if (fields != 6) begin
        $display("FAIL cycle %0d: unparsed line: %s", cycle, line);
        failures++;
        break;
      end
      pd_early      = value_pd[0];
      byp_ack       = value_ack[0];
      standby_value = value_standby[0];
      tq            = value_tq;
      pass_far      = value_far[1:0];
      pass_mid      = value_mid[1:0];

      @(posedge clk);
      #1;
      cycle++;
      $display("cycle %0d state %0d fall %0d rise %0d lock %0d range %0d duty %0d tdc %0d bypass %0d half %0d valid %0d fall_line %0d fall_crossing %0d rise_line %0d rise_crossing %0d",
               cycle, dut.sequencer.state, dut.sequencer.fall_code, dut.sequencer.rise_code,
               lock, out_of_range, duty_mode, tdc_mode, byp_req, dut.period_half,
               dut.period_valid, dut.fall_register.line_code, dut.fall_register.crossing,
               dut.rise_register.line_code, dut.rise_register.crossing);
      observed = {dut.sequencer.fall_code, dut.sequencer.rise_code, lock, out_of_range, duty_mode,
                  tdc_mode, byp_req, dut.period_half, dut.period_valid,
                  dut.fall_register.line_code, dut.fall_register.crossing,
                  dut.rise_register.line_code, dut.rise_register.crossing};
      if ((^observed) === 1'bx) begin
        $display("FAIL cycle %0d: unknown output", cycle);
        failures++;
      end
      if ({fall_w, fall_tb, fall_ta} !== line_bits(dut.fall_register.line_code,
                                                   dut.fall_register.crossing, tdc_mode) ||
          {rise_w, rise_tb, rise_ta} !== line_bits(dut.rise_register.line_code,
                                                   dut.rise_register.crossing, tdc_mode)) begin
        $display("FAIL cycle %0d: line bits differ from the register's line code", cycle);
        failures++;
      end
      @(negedge clk);
    end
    $fclose(file);

    $display("cycles = %0d", cycle);
    if (cycle == 0) begin
      $display("FAIL no cycles read");
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

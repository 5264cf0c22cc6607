// ============================================================================
// tdc_encode_tb.sv            TDC encoder against an ideal line
// ============================================================================

`timescale 1ps/1ps

module tdc_encode_tb;
  import dcc_bench::*;

  localparam int RECIRC = 7;

  logic [25:0] tq;
  logic [1:0]  pass_far;
  logic [1:0]  pass_mid;
  logic [8:0]  period_half;
  logic        valid;

  dcc_tdc_encode #(.RECIRC_HALF_UNITS(RECIRC)) dut (
    .tq(tq), .pass_far(pass_far), .pass_mid(pass_mid),
    .period_half(period_half), .valid(valid)
  );

  real units[3] = '{8.3, 9.8, 12.1};
  int  failures = 0;
  int  cases = 0;
  int  recirculation_cases = 0;
  int  ambiguous_cases = 0;
  real worst = 0.0;
  real period_ps;
  real expected;
  real error;
  real tolerance;
  logic ambiguous;
  logic recirculating;
  logic [8:0] gapless_half;
  logic       gapless_valid;

  initial begin
    foreach (units[u]) begin
      for (int f = 0; f <= 1600; f++) begin
        period_ps = 1.0e6 / (1600.0 + f);
        for (int pick = 0; pick < 4; pick++) begin
          line_sample(period_ps, units[u], 50.0, 40.0, RECIRC, 2'(pick),
                      tq, pass_far, pass_mid, ambiguous, recirculating);
          if (pick > 0 && !ambiguous) continue;
          #1;
          cases++;
          if (ambiguous) ambiguous_cases++;
          if (recirculating) recirculation_cases++;
          expected = period_ps / (units[u] / 2.0);
          error    = period_half - expected;
          if (error < 0.0) error = -error;
          if (error > worst) worst = error;
          // no sampler sees an edge between the far end and the line input
          tolerance = recirculating ? (RECIRC - 1) / 2.0 : 1.0;
          if (!valid || error > tolerance) begin
            $display("FAIL unit %0.1f ps period %0.2f ps pick %0d: tq %b far %0d mid %0d gives %0d valid %b, expected %0.2f",
                     units[u], period_ps, pick, tq, pass_far, pass_mid, period_half, valid, expected);
            failures++;
          end
        end
      end
    end

    // no pulse
    tq = '0; pass_far = 2'd1; pass_mid = 2'd1;
    #1;
    if (valid) begin $display("FAIL no pulse reads valid"); failures++; end

    // pulse everywhere
    tq = '1;
    #1;
    if (valid) begin $display("FAIL full line reads valid"); failures++; end

    // two pulses
    tq = 26'b0 | (26'b111 << 2) | (26'b111 << 15);
    #1;
    if (valid) begin $display("FAIL two pulses read valid"); failures++; end

    // one-sample gap behind the front, as unit 22's tap against unit 23's node
    tq = 26'b11111 << 19; pass_far = 2'd1; pass_mid = 2'd2;
    #1;
    gapless_half  = period_half;
    gapless_valid = valid;
    tq = (26'b111 << 19) | (26'b1 << 23);
    #1;
    if (!gapless_valid || !valid || period_half != gapless_half) begin
      $display("FAIL gap behind the front at unit 23 gives %0d valid %b, gapless %0d valid %b",
               period_half, valid, gapless_half, gapless_valid);
      failures++;
    end
    tq = 26'b11111 << 6; pass_far = 2'd0; pass_mid = 2'd0;
    #1;
    gapless_half = period_half;
    tq = (26'b111 << 6) | (26'b1 << 10);
    #1;
    if (!valid || period_half != gapless_half) begin
      $display("FAIL gap behind the front at unit 10 gives %0d valid %b, gapless %0d",
               period_half, valid, gapless_half);
      failures++;
    end

    // a two-sample gap is two pulses
    tq = (26'b111 << 6) | (26'b1 << 11);
    #1;
    if (valid) begin $display("FAIL two-sample gap reads valid"); failures++; end

    // counters two apart
    tq = 26'b111 << 6; pass_far = 2'd0; pass_mid = 2'd2;
    #1;
    if (valid) begin $display("FAIL counters two apart read valid"); failures++; end

    // mid behind far after unit 20
    tq = 26'b111 << 21; pass_far = 2'd1; pass_mid = 2'd1;
    #1;
    if (valid) begin $display("FAIL mid equal to far at unit 23 reads valid"); failures++; end

    // far settling just past its clock, mid read
    tq = 26'b11 | (26'b11 << 24); pass_far = 2'd0; pass_mid = 2'd2;
    #1;
    if (!valid || period_half != 9'(2 * (48 + RECIRC) + 5)) begin
      $display("FAIL far settling at unit 1 gives %0d valid %b", period_half, valid);
      failures++;
    end

    $display("cases = %0d", cases);
    $display("recirculation cases = %0d", recirculation_cases);
    $display("ambiguous counter cases = %0d", ambiguous_cases);
    $display("worst error half units = %0.3f", worst);
    if (recirculation_cases == 0 || ambiguous_cases == 0) begin
      $display("FAIL wrap cases not reached");
      failures++;
    end
    if (failures == 0) $display("PASS");
    else               $display("FAIL %0d failures", failures);
    $finish;
  end

endmodule

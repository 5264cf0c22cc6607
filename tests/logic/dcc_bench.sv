// ============================================================================
// dcc_bench.sv                shared line models for the logic testbenches
// ============================================================================

`timescale 1ps/1ps

package dcc_bench;

  localparam int CODE_MAX   = 735;
  localparam int UNIT_CODES = 32;

  // delay position of a code, in fine steps of 1/32 unit
  function automatic int position(input int code);
    return 32 * (code / UNIT_CODES) + code % UNIT_CODES;
  endfunction

  // delay position of turn and weight bits, in fine steps
  // A chain contributes its pairs times the position of its earliest active
  // turn. A chain with no active turn drops out and the weights renormalise
  // over the other. Returns -1 when no pair can reach an active chain. A
  // chain that holds no weight counts for nothing, so the code register's
  // half-done unit crossing decodes at the boundary code it belongs to.
  function automatic real decode(input logic [11:0] turn_a, input logic [11:0] turn_b,
                                 input logic [31:0] weight);
    int  pairs_a;
    int  pairs_b;
    int  unit_a;
    int  unit_b;
    real position_a;
    real position_b;
    pairs_b = $countones(weight);
    pairs_a = 32 - pairs_b;
    unit_a  = -1;
    unit_b  = -1;
    for (int j = 11; j >= 0; j--) begin
      if (turn_a[j]) unit_a = 2 * j;
      if (turn_b[j]) unit_b = 2 * j + 1;
    end
    position_a = 32.0 * unit_a;
    position_b = 32.0 * unit_b;
    if (unit_a >= 0 && unit_b >= 0)
      return (pairs_a * position_a + pairs_b * position_b) / 32.0;
    if (unit_a >= 0 && pairs_a > 0)
      return position_a;
    if (unit_b >= 0 && pairs_b > 0)
      return position_b;
    return -1.0;
  endfunction

  // reference encoder, written from the code definition
  function automatic logic [55:0] encode(input int code);
    logic [11:0] turn_a;
    logic [11:0] turn_b;
    logic [31:0] weight;
    int unit;
    int fine;
    unit   = code / UNIT_CODES;
    fine   = code % UNIT_CODES;
    turn_a = '0;
    turn_b = '0;
    for (int i = 0; i < 32; i++)
      weight[i] = (unit % 2 == 0) ? (i < fine) : !(i < fine);
    if (unit % 2 == 0) begin
      turn_a[unit / 2] = 1'b1;
      turn_b[unit / 2] = 1'b1;
    end else begin
      turn_b[unit / 2] = 1'b1;
      if (unit < 23) turn_a[(unit + 1) / 2] = 1'b1;
    end
    return {weight, turn_b, turn_a};
  endfunction

  // ideal TDC line
  // The edge enters the line input at time 0 and moves one half unit every
  // unit_ps / 2. Sample points sit at half-unit positions on a ring of
  // 48 + recirc half units: the input at 0, unit i at 2 i + 2, the far end
  // at 49. The counters clock at 49 (far) and 27 (mid). A counter clocked
  // less than settle_ps before the strobe reads old or new, by pick.
  task automatic line_sample(input real elapsed_ps, input real unit_ps, input real width_ps,
                             input real settle_ps, input int recirc_half,
                             input logic [1:0] pick,
                             output logic [25:0] tq, output logic [1:0] pass_far,
                             output logic [1:0] pass_mid, output logic ambiguous,
                             output logic recirculating);
    real half_ps;
    real lap_ps;
    real point;
    real crossing;
    int  lap_half;
    int  far_count;
    int  mid_count;
    real far_last;
    real mid_last;
    half_ps   = unit_ps / 2.0;
    lap_half  = 48 + recirc_half;
    lap_ps    = lap_half * half_ps;
    ambiguous = 1'b0;
    for (int s = 0; s < 26; s++) begin
      if (s == 24)      point = 0.0;
      else if (s == 25) point = 49.0;
      else              point = 2.0 * s + 2.0;
      tq[s] = 1'b0;
      for (int m = 0; m < 8; m++) begin
        crossing = m * lap_ps + point * half_ps;
        if (crossing <= elapsed_ps && elapsed_ps < crossing + width_ps) tq[s] = 1'b1;
      end
    end
    far_count = 0;
    mid_count = 0;
    far_last  = -1.0e9;
    mid_last  = -1.0e9;
    for (int m = 0; m < 8; m++) begin
      crossing = m * lap_ps + 49.0 * half_ps;
      if (crossing <= elapsed_ps) begin far_count++; far_last = crossing; end
      crossing = m * lap_ps + 27.0 * half_ps;
      if (crossing <= elapsed_ps) begin mid_count++; mid_last = crossing; end
    end
    if (elapsed_ps - far_last < settle_ps) begin
      ambiguous = 1'b1;
      if (pick[0]) far_count--;
    end
    if (elapsed_ps - mid_last < settle_ps) begin
      ambiguous = 1'b1;
      if (pick[1]) mid_count--;
    end
    pass_far = 2'(far_count);
    pass_mid = 2'(mid_count);
    point = elapsed_ps - lap_ps * $floor(elapsed_ps / lap_ps);
    recirculating = (point > 48.0 * half_ps);
  endtask

endpackage

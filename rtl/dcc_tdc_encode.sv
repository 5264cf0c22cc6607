// ============================================================================
// dcc_tdc_encode.sv           TDC samples and pass counts to period
// ============================================================================

`timescale 1ps/1ps

module dcc_tdc_encode #(
  parameter int RECIRC_HALF_UNITS = 3
) (
  input  logic [25:0] tq,
  input  logic [1:0]  pass_far,
  input  logic [1:0]  pass_mid,
  output logic [8:0]  period_half,
  output logic        valid
);

  localparam int LAP_HALF_UNITS = 48 + RECIRC_HALF_UNITS;
  localparam int FAR_LEAD_HALF  = (97 + RECIRC_HALF_UNITS) / 2;

  // ring order of sample points
  // Index 0 is the line input, 1 to 24 the forward nodes of units 0 to 23,
  // and 25 the far end, whose sample sits in the recirculation path.
  logic [25:0] ring;
  assign ring = {tq[25], tq[23:0], tq[24]};

  logic [25:0] lead_mark;
  logic [4:0]  leading;
  logic [4:0]  lead_count;
  logic [5:0]  position;
  logic [1:0]  difference;
  logic [1:0]  passes;
  logic        use_far;
  logic        consistent;

  always_comb begin
    // leading edge, a sample present whose two successors are empty
    // Unit 22's tap and unit 23's forward node cross within 0.5 ps, so a
    // one-sample gap behind the front is read as part of one edge.
    for (int j = 0; j < 26; j++)
      lead_mark[j] = ring[j] & !ring[(j + 1) % 26] & !ring[(j + 2) % 26];

    leading    = '0;
    lead_count = '0;
    for (int j = 0; j < 26; j++) begin
      if (lead_mark[j]) begin
        leading       = 5'(j);
        lead_count = lead_count + 5'd1;
      end
    end

    // edge position in half units from the line input
    if (leading == 5'd25)
      position = 6'(FAR_LEAD_HALF);
    else
      position = {leading, 1'b1};

    // counter choice
    // Far is read while the edge is 6 to 20 units along, mid otherwise. A
    // ripple count was seen to take over five units to settle at ss, so mid
    // is read from eight units past its clocking point on. Far is read up to
    // three units ahead of its own, which the strobe capture clears.
    use_far    = (leading >= 5'd7) && (leading <= 5'd21);
    difference = pass_mid - pass_far;
    if (use_far)
      passes = pass_far;
    else if (leading >= 5'd22)
      passes = pass_mid - 2'd1;
    else
      passes = pass_mid;

    // mid leads far by one pass from unit 12 to the far end
    // Nothing is checked from the far end to unit 3 and from unit 12 to
    // unit 20, where one count may still be settling. The count that is read
    // there is the other one.
    consistent = 1'b1;
    if ((leading >= 5'd5) && (leading <= 5'd12) && (difference != 2'd0))
      consistent = 1'b0;
    if ((leading >= 5'd22) && (leading <= 5'd24) && (difference != 2'd1))
      consistent = 1'b0;

    valid       = (lead_count == 5'd1) && consistent;
    period_half = 9'(passes) * 9'(LAP_HALF_UNITS) + 9'(position);
  end

endmodule

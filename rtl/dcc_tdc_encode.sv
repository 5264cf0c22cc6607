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
    // leading edge, a sample present whose successor is empty
    for (int j = 0; j < 26; j++)
      lead_mark[j] = ring[j] & !ring[(j + 1) % 26];

    leading       = '0;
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
    // Far is read only while the edge is 6 to 17 units along, mid otherwise,
    // so the counter read was last clocked over a quarter line earlier and
    // will not be clocked for another quarter line.
    use_far    = (leading >= 5'd7) && (leading <= 5'd18);
    difference = pass_mid - pass_far;
    if (use_far)
      passes = pass_far;
    else if (leading >= 5'd19)
      passes = pass_mid - 2'd1;
    else
      passes = pass_mid;

    // mid leads far by one pass from unit 12 to the far end
    // Either count may be settling within two units of its clocking point,
    // so the check is strict only on units 3 to 9 and 15 to 20.
    consistent = (difference == 2'd0) || (difference == 2'd1);
    if ((leading >= 5'd4) && (leading <= 5'd10) && (difference != 2'd0))
      consistent = 1'b0;
    if ((leading >= 5'd16) && (leading <= 5'd21) && (difference != 2'd1))
      consistent = 1'b0;

    valid       = (lead_count == 5'd1) && consistent;
    period_half = 9'(passes) * 9'(LAP_HALF_UNITS) + 9'(position);
  end

endmodule

// ============================================================================
// dcc_track.sv                rise tracking and averaged fall rescaling
// ============================================================================

`timescale 1ps/1ps

module dcc_track #(
  parameter int CODE_MAX          = 735,
  parameter int AVERAGE_DECISIONS = 16
) (
  input  logic              clk,
  input  logic              rst,
  input  logic              load,
  input  logic              run,
  input  logic              pd_early,
  input  logic [9:0]        fall_start,
  input  logic [9:0]        rise_start,
  input  logic signed [6:0] rise_offset,
  output logic [9:0]        fall_next,
  output logic [9:0]        rise_next
);

  localparam int WINDOW_BITS = $clog2(AVERAGE_DECISIONS);
  localparam int ERROR_BITS  = 22;
  localparam int SUM_BITS    = ERROR_BITS + WINDOW_BITS;

  logic [9:0] fall;
  logic [9:0] rise;
  logic [9:0] fall_reference;
  logic [9:0] rise_reference;

  // error of the fall code, fall_reference * rise - rise_reference * fall
  // kept exact by adding a reference on every code step
  logic signed [ERROR_BITS-1:0]  error;
  logic signed [ERROR_BITS-1:0]  error_next;
  logic signed [ERROR_BITS-1:0]  error_stepped;
  logic signed [SUM_BITS-1:0]    window_sum;
  logic signed [SUM_BITS-1:0]    window_sum_next;
  logic signed [SUM_BITS-1:0]    window_total;
  logic signed [SUM_BITS-1:0]    dead_band;
  logic [WINDOW_BITS-1:0]        decisions;
  logic [WINDOW_BITS-1:0]        decisions_next;

  // averaging starts at the second reversal after a load
  // The first decision after a load may be stale, and a rise code loaded
  // away from lock walks back before it dithers. Neither is drift.
  logic                          decided;
  logic                          last_early;
  logic                          reversed;
  logic                          reversed_next;
  logic                          averaging;
  logic                          averaging_next;

  // preset start, a small multiplier used at load only
  logic signed [11:0]            rise_loaded;
  logic [9:0]                    rise_clamped;
  logic signed [7:0]             offset_applied;
  logic signed [ERROR_BITS-1:0]  error_loaded;

  always_comb begin
    rise_loaded = 12'(rise_start) + 12'(rise_offset);
    if (rise_loaded < 0)
      rise_clamped = '0;
    else if (rise_loaded > 12'(CODE_MAX))
      rise_clamped = 10'(CODE_MAX);
    else
      rise_clamped = 10'(rise_loaded);
    offset_applied = 8'(12'(rise_clamped) - 12'(rise_start));
    error_loaded   = ERROR_BITS'($signed({1'b0, fall_start}) * 19'(offset_applied));
  end

  // dead band, the larger reference times the window
  // One rise step is worth fall_reference / rise_reference fall steps, so a
  // band of one fall step alone lets a one-step rise dither move the fall
  // code whenever fall_reference is over twice rise_reference.
  always_comb begin
    if (fall_reference > rise_reference)
      dead_band = SUM_BITS'($signed({1'b0, fall_reference})) <<< WINDOW_BITS;
    else
      dead_band = SUM_BITS'($signed({1'b0, rise_reference})) <<< WINDOW_BITS;
  end

  always_comb begin
    fall_next       = fall;
    rise_next       = rise;
    error_next      = error;
    error_stepped   = error;
    window_sum_next = window_sum;
    window_total    = window_sum;
    decisions_next  = decisions;
    averaging_next  = averaging;
    reversed_next   = reversed;

    if (load) begin
      fall_next       = fall_start;
      rise_next       = rise_clamped;
      error_next      = error_loaded;
      window_sum_next = '0;
      decisions_next  = '0;
      averaging_next  = 1'b0;
      reversed_next   = 1'b0;
    end else if (run) begin
      // rise, one step a decision
      if (pd_early && rise < 10'(CODE_MAX)) begin
        rise_next     = rise + 10'd1;
        error_stepped = error + ERROR_BITS'($signed({1'b0, fall_reference}));
      end else if (!pd_early && rise > 10'd0) begin
        rise_next     = rise - 10'd1;
        error_stepped = error - ERROR_BITS'($signed({1'b0, fall_reference}));
      end
      error_next = error_stepped;
      if (decided && pd_early != last_early) begin
        reversed_next = 1'b1;
        if (reversed)
          averaging_next = 1'b1;
      end

      // window sum of the error after this decision
      if (averaging_next) begin
        window_total    = window_sum + SUM_BITS'(error_stepped);
        window_sum_next = window_total;
        decisions_next  = decisions + 1'b1;
      end

      // fall, one step a window at most
      if (averaging_next && decisions == WINDOW_BITS'(AVERAGE_DECISIONS - 1)) begin
        window_sum_next = '0;
        if (rise_reference != 10'd0) begin
          if (window_total >= dead_band && fall < 10'(CODE_MAX)) begin
            fall_next  = fall + 10'd1;
            error_next = error_stepped - ERROR_BITS'($signed({1'b0, rise_reference}));
          end else if (window_total <= -dead_band && fall > 10'd0) begin
            fall_next  = fall - 10'd1;
            error_next = error_stepped + ERROR_BITS'($signed({1'b0, rise_reference}));
          end
        end
      end
    end
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      fall           <= '0;
      rise           <= '0;
      fall_reference <= '0;
      rise_reference <= '0;
      error          <= '0;
      window_sum     <= '0;
      decisions      <= '0;
      decided        <= 1'b0;
      last_early     <= 1'b0;
      reversed       <= 1'b0;
      averaging      <= 1'b0;
    end else begin
      fall       <= fall_next;
      rise       <= rise_next;
      error      <= error_next;
      window_sum <= window_sum_next;
      decisions  <= decisions_next;
      averaging  <= averaging_next;
      reversed   <= reversed_next;
      if (load) begin
        decided <= 1'b0;
      end else if (run) begin
        decided    <= 1'b1;
        last_early <= pd_early;
      end
      if (load) begin
        fall_reference <= fall_start;
        rise_reference <= rise_start;
      end
    end
  end

endmodule

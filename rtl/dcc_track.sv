// ============================================================================
// dcc_track.sv                rise tracking and fall rescaling in lock
// ============================================================================

`timescale 1ps/1ps

module dcc_track #(
  parameter int CODE_MAX = 758
) (
  input  logic       clk,
  input  logic       rst,
  input  logic       load,
  input  logic       run,
  input  logic       pd_early,
  input  logic [9:0] fall_start,
  input  logic [9:0] rise_start,
  output logic [9:0] fall_next,
  output logic [9:0] rise_next
);

  localparam int ACC_BITS  = 22;
  localparam int ACC_LIMIT = (1 << (ACC_BITS - 2)) - 1;

  logic [9:0] fall;
  logic [9:0] rise;
  logic [9:0] fall_locked;
  logic [9:0] rise_locked;

  // error of the fall code, fall_locked * rise - fall * rise_locked
  logic signed [ACC_BITS-1:0] error;
  logic signed [ACC_BITS-1:0] error_next;
  logic signed [ACC_BITS-1:0] error_sum;
  logic signed [ACC_BITS-1:0] fall_scale;
  logic signed [ACC_BITS-1:0] rise_scale;

  always_comb begin
    fall_next  = fall;
    rise_next  = rise;
    error_next = error;
    fall_scale = ACC_BITS'(fall_locked);
    rise_scale = ACC_BITS'(rise_locked);
    error_sum  = error;

    if (load) begin
      fall_next  = fall_start;
      rise_next  = rise_start;
      error_next = '0;
    end else if (run) begin
      // rise, one step per cycle
      if (pd_early && rise < 10'(CODE_MAX)) begin
        rise_next = rise + 10'd1;
        error_sum = error + fall_scale;
      end else if (!pd_early && rise > 10'd0) begin
        rise_next = rise - 10'd1;
        error_sum = error - fall_scale;
      end

      // fall, one step toward the rounded ratio
      // Rounding is half up, the fall code being right while
      // -rise_locked <= 2 * error < rise_locked.
      if (rise_locked == 10'd0) begin
        error_sum = error;
      end else if ((error_sum <<< 1) >= rise_scale) begin
        if (fall < 10'(CODE_MAX)) begin
          fall_next = fall + 10'd1;
          error_sum = error_sum - rise_scale;
        end
      end else if ((error_sum <<< 1) < -rise_scale) begin
        if (fall > 10'd0) begin
          fall_next = fall - 10'd1;
          error_sum = error_sum + rise_scale;
        end
      end

      // saturate the error when fall is pinned
      if (error_sum > ACC_BITS'(ACC_LIMIT))
        error_next = ACC_BITS'(ACC_LIMIT);
      else if (error_sum < -ACC_BITS'(ACC_LIMIT))
        error_next = -ACC_BITS'(ACC_LIMIT);
      else
        error_next = error_sum;
    end
  end

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      fall        <= '0;
      rise        <= '0;
      fall_locked <= '0;
      rise_locked <= '0;
      error       <= '0;
    end else begin
      fall  <= fall_next;
      rise  <= rise_next;
      error <= error_next;
      if (load) begin
        fall_locked <= fall_start;
        rise_locked <= rise_start;
      end
    end
  end

endmodule

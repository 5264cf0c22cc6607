// ============================================================================
// dcc_lock_detect.sv          lock flag and loss-of-lock detection
// ============================================================================

`timescale 1ps/1ps

module dcc_lock_detect #(
  parameter int EQUAL_LIMIT = 8
) (
  input  logic clk,
  input  logic rst,
  input  logic acquire,
  input  logic release_lock,
  input  logic decide,
  input  logic pd_early,
  output logic lock,
  output logic loss,
  output logic reversal
);

  logic [3:0] equal_count;
  logic       last_decision;
  logic [3:0] equal_count_next;

  // run length of equal decisions, this one included
  always_comb begin
    if (!decide)
      equal_count_next = '0;
    else if (equal_count != 4'd0 && pd_early == last_decision)
      equal_count_next = (equal_count == 4'd15) ? equal_count : equal_count + 4'd1;
    else
      equal_count_next = 4'd1;
  end

  // loss counts outside lock too, for the relock from standby
  assign loss     = decide && (equal_count_next >= 4'(EQUAL_LIMIT));
  assign reversal = decide && (equal_count != 4'd0) && (pd_early != last_decision);

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      lock          <= 1'b0;
      equal_count   <= '0;
      last_decision <= 1'b0;
    end else begin
      equal_count   <= equal_count_next;
      last_decision <= pd_early;
      if (release_lock || loss)
        lock <= 1'b0;
      else if (acquire)
        lock <= 1'b1;
    end
  end

endmodule

// ============================================================================
// dcc_lock_detect.sv          lock flag, loss of lock and reseed counts
// ============================================================================

`timescale 1ps/1ps

module dcc_lock_detect #(
  parameter int EQUAL_LIMIT  = 8,
  parameter int RESEED_LIMIT = 16
) (
  input  logic clk,
  input  logic rst,
  input  logic acquire,
  input  logic release_lock,
  input  logic decide,
  input  logic pd_early,
  output logic lock,
  output logic loss,
  output logic reseed,
  output logic reversal
);

  logic [4:0] equal_count;
  logic       last_decision;
  logic [4:0] equal_count_next;

  // run length of equal decisions, this one included
  always_comb begin
    if (!decide)
      equal_count_next = '0;
    else if (equal_count != 5'd0 && pd_early == last_decision)
      equal_count_next = (equal_count == 5'd31) ? equal_count : equal_count + 5'd1;
    else
      equal_count_next = 5'd1;
  end

  // loss counts in lock only, the reseed count before lock only
  // A tracker started a few codes off walks to lock with equal decisions,
  // which is no loss. Before lock a long walk means the input has moved.
  assign loss     = decide && lock && (equal_count_next >= 5'(EQUAL_LIMIT));
  assign reseed   = decide && !lock && (equal_count_next >= 5'(RESEED_LIMIT));
  assign reversal = decide && (equal_count != 5'd0) && (pd_early != last_decision);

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

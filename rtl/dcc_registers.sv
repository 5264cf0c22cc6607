// ============================================================================
// dcc_registers.sv            configuration registers, parallel write
// ============================================================================

`timescale 1ps/1ps

module dcc_registers (
  input  logic       clk,
  input  logic       rst,
  input  logic [2:0] address,
  input  logic [9:0] data,
  input  logic       write,
  output logic       preset_enable,
  output logic       standby_request,
  output logic       preset_track,
  output logic [9:0] preset_fall,
  output logic [9:0] preset_rise,
  output logic [7:0] start_step,
  output logic [9:0] insertion,
  output logic [6:0] preset_offset
);

  // register map
  localparam logic [2:0] CONTROL     = 3'd0;
  localparam logic [2:0] FALL_PRESET = 3'd1;
  localparam logic [2:0] RISE_PRESET = 3'd2;
  localparam logic [2:0] STEP        = 3'd3;
  localparam logic [2:0] INSERTION   = 3'd4;
  localparam logic [2:0] OFFSET      = 3'd5;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      preset_enable   <= 1'b0;
      standby_request <= 1'b0;
      preset_track    <= 1'b0;
      preset_fall     <= '0;
      preset_rise     <= '0;
      start_step      <= 8'd8;
      insertion       <= '0;
      preset_offset   <= '0;
    end else if (write) begin
      case (address)
        CONTROL: begin
          preset_enable   <= data[0];
          standby_request <= data[1];
          preset_track    <= data[2];
        end
        FALL_PRESET: preset_fall   <= data;
        RISE_PRESET: preset_rise   <= data;
        STEP:        start_step    <= data[7:0];
        INSERTION:   insertion     <= data;
        OFFSET:      preset_offset <= data[6:0];
        default: ;
      endcase
    end
  end

endmodule

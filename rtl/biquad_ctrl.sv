`timescale 1ns/1ps

// Control registers of the programmable biquad. We hold the setting (range and
// fine code) and one signed trim offset per range, add the selected trim to the
// fine code, clip the sum to 0..63 and look up the tail DAC word in the fine law.
// The output flip-flops take their next state from wdata on the write edge itself,
// so a write reaches the analog even when clk stops right after it.
module biquad_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       we,
  input  logic [1:0] addr,
  input  logic [6:0] wdata,
  output logic       rng,
  output logic [7:0] man,
  output logic [2:0] exp,
  output logic       sat
);

  `include "fine_law.svh"

  localparam logic [1:0] ADDR_SETTING   = 2'd0;
  localparam logic [1:0] ADDR_TRIM_LOW  = 2'd1;
  localparam logic [1:0] ADDR_TRIM_HIGH = 2'd2;

  localparam logic [5:0]  RESET_FINE = 6'd32;
  localparam logic [10:0] RESET_WORD = fine_law(RESET_FINE);

  // registers
  logic       range_q;
  logic [5:0] fine_q;
  logic [6:0] trim_low_q;
  logic [6:0] trim_high_q;

  // state after this edge's write
  logic       range_d;
  logic [5:0] fine_d;
  logic [6:0] trim_low_d;
  logic [6:0] trim_high_d;

  always_comb begin
    range_d     = range_q;
    fine_d      = fine_q;
    trim_low_d  = trim_low_q;
    trim_high_d = trim_high_q;
    if (we) begin
      case (addr)
        ADDR_SETTING:   {range_d, fine_d} = wdata;
        ADDR_TRIM_LOW:  trim_low_d = wdata;
        ADDR_TRIM_HIGH: trim_high_d = wdata;
        default: ;
      endcase
    end
  end

  // trimmed code
  logic [6:0]        trim_d;
  logic signed [7:0] sum;
  logic [5:0]        code_d;
  logic              sat_d;

  assign trim_d = range_d ? trim_high_d : trim_low_d;
  assign sum    = $signed({2'b00, fine_d}) + $signed({trim_d[6], trim_d});
  assign sat_d  = (sum < 0) || (sum > 8'sd63);
  assign code_d = (sum < 0) ? 6'd0 : (sum > 8'sd63) ? 6'd63 : sum[5:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_q     <= 1'b0;
      fine_q      <= RESET_FINE;
      trim_low_q  <= 7'd0;
      trim_high_q <= 7'd0;
      rng         <= 1'b0;
      {man, exp}  <= RESET_WORD;
      sat         <= 1'b0;
    end else begin
      range_q     <= range_d;
      fine_q      <= fine_d;
      trim_low_q  <= trim_low_d;
      trim_high_q <= trim_high_d;
      rng         <= range_d;
      {man, exp}  <= fine_law(code_d);
      sat         <= sat_d;
    end
  end

endmodule

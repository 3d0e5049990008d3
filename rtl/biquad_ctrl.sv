`timescale 1ns/1ps

// Control registers of the programmable biquad. We hold the setting (range and
// fine code), one signed code trim and one signed fraction per range, and a
// power-down bit. The selected trim is added to the fine code and clipped to
// 0..63, the fine law gives the tail DAC word, and the selected fraction scales
// that word by (256 + f) / 256. In power-down the word goes to all zeros,
// where the DAC's bit inverters leak least.
// The output flip-flops take their next state from wdata on the write edge itself,
// so a write reaches the analog even when clk stops right after it.
module biquad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [1:0]  addr,
  input  logic [11:0] wdata,
  output logic        rng,
  output logic [7:0]  man,
  output logic [2:0]  exp,
  output logic        sat,
  output logic        pd
);

  `include "fine_law.svh"

  localparam logic [1:0] ADDR_SETTING   = 2'd0;
  localparam logic [1:0] ADDR_TRIM_LOW  = 2'd1;
  localparam logic [1:0] ADDR_TRIM_HIGH = 2'd2;
  localparam logic [1:0] ADDR_POWER     = 2'd3;

  localparam logic [5:0]  RESET_FINE = 6'd32;
  localparam logic [10:0] RESET_WORD = fine_law(RESET_FINE);

  // Law word times (256 + fraction) / 256, rounded half up. The mantissa is
  // brought back to 128..255 by one exponent step, except that it clips to 255
  // at exponent 7 (flagged in bit 0) and may stay below 128 at exponent 0.
  function automatic logic [11:0] scaled_word(input logic [10:0] word, input logic [4:0] fraction);
    logic [7:0]  mantissa;
    logic [2:0]  exponent;
    logic [8:0]  scale;
    logic [16:0] product;
    logic [16:0] rounded;
    {mantissa, exponent} = word;
    scale   = 9'd256 + {{4{fraction[4]}}, fraction};
    product = {9'd0, mantissa} * {8'd0, scale};
    rounded = (product + 17'd128) >> 8;
    if (rounded > 17'd255) begin
      if (exponent == 3'd7)
        scaled_word = {8'd255, 3'd7, 1'b1};
      else
        scaled_word = {8'((product + 17'd256) >> 9), exponent + 3'd1, 1'b0};
    end else if (rounded < 17'd128 && exponent != 3'd0) begin
      scaled_word = {8'((product + 17'd64) >> 7), exponent - 3'd1, 1'b0};
    end else begin
      scaled_word = {rounded[7:0], exponent, 1'b0};
    end
  endfunction

  // registers
  logic       range_q;
  logic [5:0] fine_q;
  logic [6:0] trim_low_q;
  logic [6:0] trim_high_q;
  logic [4:0] fraction_low_q;
  logic [4:0] fraction_high_q;

  // bus fields
  logic [6:0] setting_field;
  logic       pd_field;

  assign setting_field = wdata[6:0];
  assign pd_field      = wdata[0];

  // state after this edge's write
  logic       range_d;
  logic [5:0] fine_d;
  logic [6:0] trim_low_d;
  logic [6:0] trim_high_d;
  logic [4:0] fraction_low_d;
  logic [4:0] fraction_high_d;
  logic       pd_d;

  always_comb begin
    range_d         = range_q;
    fine_d          = fine_q;
    trim_low_d      = trim_low_q;
    trim_high_d     = trim_high_q;
    fraction_low_d  = fraction_low_q;
    fraction_high_d = fraction_high_q;
    pd_d            = pd;
    if (we) begin
      case (addr)
        ADDR_SETTING:   {range_d, fine_d} = setting_field;
        ADDR_TRIM_LOW:  {fraction_low_d, trim_low_d} = wdata;
        ADDR_TRIM_HIGH: {fraction_high_d, trim_high_d} = wdata;
        ADDR_POWER:     pd_d = pd_field;
        default: ;
      endcase
    end
  end

  // trimmed code
  logic [6:0]        trim_d;
  logic [4:0]        fraction_d;
  logic signed [7:0] sum;
  logic [5:0]        code_d;
  logic              code_clipped;

  assign trim_d       = range_d ? trim_high_d : trim_low_d;
  assign fraction_d   = range_d ? fraction_high_d : fraction_low_d;
  assign sum          = $signed({2'b00, fine_d}) + $signed({trim_d[6], trim_d});
  assign code_clipped = (sum < 0) || (sum > 8'sd63);
  assign code_d       = (sum < 0) ? 6'd0 : (sum > 8'sd63) ? 6'd63 : sum[5:0];

  // scaled word
  logic [11:0] scaled_d;
  logic        sat_d;

  assign scaled_d = scaled_word(fine_law(code_d), fraction_d);
  assign sat_d    = code_clipped || scaled_d[0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_q         <= 1'b0;
      fine_q          <= RESET_FINE;
      trim_low_q      <= 7'd0;
      trim_high_q     <= 7'd0;
      fraction_low_q  <= 5'd0;
      fraction_high_q <= 5'd0;
      rng             <= 1'b0;
      {man, exp}      <= RESET_WORD;
      sat             <= 1'b0;
      pd              <= 1'b0;
    end else begin
      range_q         <= range_d;
      fine_q          <= fine_d;
      trim_low_q      <= trim_low_d;
      trim_high_q     <= trim_high_d;
      fraction_low_q  <= fraction_low_d;
      fraction_high_q <= fraction_high_d;
      rng             <= range_d;
      {man, exp}      <= pd_d ? 11'd0 : scaled_d[11:1];
      sat             <= sat_d;
      pd              <= pd_d;
    end
  end

endmodule

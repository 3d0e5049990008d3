`timescale 1ns/1ps

// Control registers and start-up calibration of the programmable biquad. The
// setting's fine code plus the range's trim and calibration codes, clipped to
// 0..63, selects the law word, and the sum of both fractions scales it by
// (256 + f) / 256. In power-down the word goes to zero, where the DAC's bit
// inverters leak least. A calibration runs two successive approximations of the
// DAC word against the replica OTA, corrects the midpoint of the two edges by the
// replica-to-cutoff table and writes the nearest code and fraction into the
// calibration register of the target's range.
// The output flip-flops take their next state from wdata on the write edge itself,
// so a write reaches the analog even when clk stops right after it.
module biquad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [2:0]  addr,
  input  logic [11:0] wdata,
  input  logic        cal_out,
  output logic        rng,
  output logic [7:0]  man,
  output logic [2:0]  exp,
  output logic        sat,
  output logic        pd,
  output logic [11:0] rdata,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic        cal_pd,
  output logic        cal_rng,
  output logic        cal_rst_a,
  output logic        cal_rst_b,
  output logic        cal_int_a,
  output logic        cal_int_b,
  output logic        cal_park,
  output logic        cal_in_a,
  output logic        cal_in_b,
  output logic        cal_swap,
  output logic        cal_clk
);

  `include "fine_law.svh"
  `include "cal_table.svh"

  // Phase lengths in clk cycles, one field by {clock, target}: targets 0 to 3
  // at 10 MHz from the left, then the same at 8 MHz.
  localparam logic [95:0] RESET_CYCLES     = {12'd40,  12'd40,  12'd40,  12'd157,  12'd32, 12'd32,  12'd32, 12'd126};
  localparam logic [95:0] INTEGRATE_CYCLES = {12'd30,  12'd35,  12'd30,  12'd315,  12'd24, 12'd28,  12'd24, 12'd252};
  localparam logic [95:0] HANDOVER_CYCLES  = {12'd30,  12'd30,  12'd30,  12'd30,   12'd24, 12'd24,  12'd24, 12'd24};
  localparam logic [95:0] SETTLE_MANTISSA  = {12'd20,  12'd20,  12'd20,  12'd20,   12'd16, 12'd16,  12'd16, 12'd16};
  localparam logic [95:0] SETTLE_EXPONENT  = {12'd100, 12'd300, 12'd100, 12'd2000, 12'd80, 12'd240, 12'd80, 12'd1600};
  localparam logic [95:0] COMPARE_CYCLES   = {12'd4,   12'd4,   12'd4,   12'd4,    12'd3,  12'd3,   12'd3,  12'd3};
  localparam logic [95:0] CLOCK_CYCLES     = {12'd1,   12'd1,   12'd1,   12'd1,    12'd1,  12'd1,   12'd1,  12'd1};

  function automatic logic [11:0] cycles(input logic [95:0] row, input logic [2:0] index);
    cycles = row[7'd95 - 7'd12 * index -: 12];
  endfunction

  localparam logic [2:0] ADDR_SETTING   = 3'd0;
  localparam logic [2:0] ADDR_TRIM_LOW  = 3'd1;
  localparam logic [2:0] ADDR_TRIM_HIGH = 3'd2;
  localparam logic [2:0] ADDR_CONTROL   = 3'd3;
  localparam logic [2:0] ADDR_CAL_LOW   = 3'd4;
  localparam logic [2:0] ADDR_CAL_HIGH  = 3'd5;
  localparam logic [2:0] ADDR_STATUS    = 3'd6;

  localparam logic [5:0]  RESET_FINE = 6'd32;
  localparam logic [10:0] RESET_WORD = fine_law(RESET_FINE);

  // Law word times (256 + fraction) / 256, rounded half up. The mantissa is
  // brought back to 128..255 by one exponent step, except that it clips to 255
  // at exponent 7 (flagged in bit 0) and may stay below 128 at exponent 0.
  function automatic logic [11:0] scaled_word(input logic [10:0] word, input logic [5:0] fraction);
    logic [7:0]  mantissa;
    logic [2:0]  exponent;
    logic [8:0]  scale;
    logic [16:0] product;
    logic [16:0] rounded;
    {mantissa, exponent} = word;
    scale   = 9'd256 + {{3{fraction[5]}}, fraction};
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

  // tail current of a word, in steps of the mantissa at exponent 0
  function automatic logic [14:0] word_value(input logic [10:0] word);
    word_value = 15'(word[10:3]) << word[2:0];
  endfunction

  // candidate J: exponent J[9:7], mantissa 128 + J[6:0]
  function automatic logic [10:0] index_word(input logic [9:0] index);
    index_word = {1'b1, index[6:0], index[9:7]};
  endfunction

  function automatic logic [5:0] nominal_code(input logic [1:0] target);
    case (target)
      2'd0:    nominal_code = 6'd54;
      2'd1:    nominal_code = 6'd7;
      2'd2:    nominal_code = 6'd55;
      default: nominal_code = 6'd9;
    endcase
  endfunction

  // Targets 0 and 1 calibrate the high range. The replica runs in its high
  // range for target 1 only.
  function automatic logic high_target(input logic [1:0] target);
    high_target = !target[1];
  endfunction

  function automatic logic replica_high(input logic [1:0] target);
    replica_high = target == 2'd1;
  endfunction

  // The words of code 0 at fraction -16 and code 63 at fraction 15 mark the
  // range ends of the conversion. A nearest word equal to either is a range end,
  // whichever setting the tie rule picks for it.
  localparam logic [14:0] END_LOW_VALUE  = word_value(11'(scaled_word(fine_law(6'd0), -6'sd16) >> 1));
  localparam logic [14:0] END_HIGH_VALUE = word_value(11'(scaled_word(fine_law(6'd63), 6'sd15) >> 1));

  // registers
  logic       range_q;
  logic [5:0] fine_q;
  logic [6:0] trim_low_q;
  logic [6:0] trim_high_q;
  logic [4:0] fraction_low_q;
  logic [4:0] fraction_high_q;
  logic [1:0] target_q;
  logic       clock_q;
  logic [6:0] cal_code_low_q;
  logic [6:0] cal_code_high_q;
  logic [4:0] cal_fraction_low_q;
  logic [4:0] cal_fraction_high_q;
  logic       aborted_q;

  // bus fields
  logic [6:0] setting_field;
  logic       pd_field;
  logic       start_field;
  logic [2:0] control_field;

  assign setting_field = wdata[6:0];
  assign pd_field      = wdata[0];
  assign start_field   = wdata[1];
  assign control_field = wdata[4:2];

  // A write while busy aborts the search and is otherwise taken as usual. A
  // start that also sets pd is ignored, because the DAC word is zero in
  // power-down.
  logic abort;
  logic start;

  assign abort = busy && we;
  assign start = !busy && we && addr == ADDR_CONTROL && start_field && !pd_field;

  // engine results for the register file
  logic       cal_write;
  logic       cal_high;
  logic [6:0] cal_write_code;
  logic [4:0] cal_write_fraction;

  // state after this edge's write
  logic       range_d;
  logic [5:0] fine_d;
  logic [6:0] trim_low_d;
  logic [6:0] trim_high_d;
  logic [4:0] fraction_low_d;
  logic [4:0] fraction_high_d;
  logic       pd_d;
  logic [1:0] target_d;
  logic       clock_d;
  logic [6:0] cal_code_low_d;
  logic [6:0] cal_code_high_d;
  logic [4:0] cal_fraction_low_d;
  logic [4:0] cal_fraction_high_d;

  always_comb begin
    range_d             = range_q;
    fine_d              = fine_q;
    trim_low_d          = trim_low_q;
    trim_high_d         = trim_high_q;
    fraction_low_d      = fraction_low_q;
    fraction_high_d     = fraction_high_q;
    pd_d                = pd;
    target_d            = target_q;
    clock_d             = clock_q;
    cal_code_low_d      = cal_code_low_q;
    cal_code_high_d     = cal_code_high_q;
    cal_fraction_low_d  = cal_fraction_low_q;
    cal_fraction_high_d = cal_fraction_high_q;
    if (we) begin
      case (addr)
        ADDR_SETTING:   {range_d, fine_d} = setting_field;
        ADDR_TRIM_LOW:  {fraction_low_d, trim_low_d} = wdata;
        ADDR_TRIM_HIGH: {fraction_high_d, trim_high_d} = wdata;
        ADDR_CONTROL:   {clock_d, target_d, pd_d} = {control_field, pd_field};
        ADDR_CAL_LOW:   {cal_fraction_low_d, cal_code_low_d} = wdata;
        ADDR_CAL_HIGH:  {cal_fraction_high_d, cal_code_high_d} = wdata;
        default: ;
      endcase
    end else if (cal_write) begin
      if (cal_high)
        {cal_fraction_high_d, cal_code_high_d} = {cal_write_fraction, cal_write_code};
      else
        {cal_fraction_low_d, cal_code_low_d} = {cal_write_fraction, cal_write_code};
    end
  end

  // read port
  always_comb begin
    case (addr)
      ADDR_SETTING:   rdata = {5'd0, range_q, fine_q};
      ADDR_TRIM_LOW:  rdata = {fraction_low_q, trim_low_q};
      ADDR_TRIM_HIGH: rdata = {fraction_high_q, trim_high_q};
      ADDR_CONTROL:   rdata = {7'd0, clock_q, target_q, 1'b0, pd};
      ADDR_CAL_LOW:   rdata = {cal_fraction_low_q, cal_code_low_q};
      ADDR_CAL_HIGH:  rdata = {cal_fraction_high_q, cal_code_high_q};
      ADDR_STATUS:    rdata = {8'd0, aborted_q, fail, done, busy};
      default:        rdata = 12'd0;
    endcase
  end

  // trimmed and calibrated code
  logic [6:0]        trim_d;
  logic [4:0]        fraction_d;
  logic [6:0]        cal_code_d;
  logic [4:0]        cal_fraction_d;
  logic signed [8:0] sum;
  logic [5:0]        code_d;
  logic              code_clipped;
  logic [5:0]        total_fraction;

  assign trim_d         = range_d ? trim_high_d : trim_low_d;
  assign fraction_d     = range_d ? fraction_high_d : fraction_low_d;
  assign cal_code_d     = range_d ? cal_code_high_d : cal_code_low_d;
  assign cal_fraction_d = range_d ? cal_fraction_high_d : cal_fraction_low_d;
  assign sum            = $signed({3'b000, fine_d}) + $signed({{2{trim_d[6]}}, trim_d})
                          + $signed({{2{cal_code_d[6]}}, cal_code_d});
  assign code_clipped   = (sum < 0) || (sum > 9'sd63);
  assign code_d         = (sum < 0) ? 6'd0 : (sum > 9'sd63) ? 6'd63 : sum[5:0];
  assign total_fraction = {fraction_d[4], fraction_d} + {cal_fraction_d[4], cal_fraction_d};

  // scaled word
  logic [11:0] scaled_d;
  logic        sat_d;

  assign scaled_d = scaled_word(fine_law(code_d), total_fraction);
  assign sat_d    = code_clipped || scaled_d[0];

  // calibration engine
  typedef enum logic [3:0] {
    IDLE,
    SETTLING,
    RESETTING,
    INTEGRATING_A,
    HANDING_OVER,
    INTEGRATING_B,
    COMPARING,
    CLOCKING,
    BASE_CODE,
    CORRECTING,
    CONVERTING,
    CHOOSING
  } cal_state;

  cal_state    state_q, state_d;
  logic [11:0] timer_q, timer_d;
  logic        swapped_q, swapped_d;
  logic        warm_q, warm_d;
  logic        direct_q, direct_d;
  logic        pass_q, pass_d;
  logic [3:0]  bit_q, bit_d;
  logic [9:0]  result_q, result_d;
  logic        found_q, found_d;
  logic [9:0]  candidate_q, candidate_d;
  logic [9:0]  below_index_q, below_index_d;
  logic [15:0] twice_q, twice_d;
  logic [5:0]  loop_code_q, loop_code_d;
  logic [5:0]  base_q, base_d;
  logic [16:0] corrected_q, corrected_d;
  logic [4:0]  magnitude_q, magnitude_d;
  logic        positive_q, positive_d;
  logic        low_valid_q, low_valid_d;
  logic [14:0] low_value_q, low_value_d;
  logic [5:0]  low_code_q, low_code_d;
  logic [5:0]  low_fraction_q, low_fraction_d;
  logic        high_valid_q, high_valid_d;
  logic [14:0] high_value_q, high_value_d;
  logic [5:0]  high_code_q, high_code_d;
  logic [5:0]  high_fraction_q, high_fraction_d;
  logic        busy_d;
  logic        done_d;
  logic        fail_d;
  logic        aborted_d;

  logic [2:0]  timing;
  logic        expired;

  assign timing  = {clock_d, target_d};
  assign expired = timer_q == 12'd0;

  // decision at the second sample
  logic        predicate;
  logic [9:0]  kept;
  logic        kept_found;
  logic [9:0]  next_candidate;
  logic [9:0]  above_index;

  assign predicate      = pass_q ? (direct_q && !cal_out) : !(!direct_q && cal_out);
  assign kept           = predicate ? result_q : candidate_q;
  assign kept_found     = found_q || !predicate;
  assign next_candidate = kept | (10'd1 << (bit_q - 4'd1));
  assign above_index    = kept_found ? kept + 10'd1 : 10'd0;

  // settling of the next word, and the words at both edges
  logic [11:0] settle_next;
  logic [11:0] settle_pass;
  logic [15:0] twice_sum;

  assign settle_next = (next_candidate[9:7] != candidate_q[9:7] ? cycles(SETTLE_EXPONENT, timing)
                                                                 : cycles(SETTLE_MANTISSA, timing)) - 12'd1;
  assign settle_pass = (candidate_q[9:7] != 3'd4 ? cycles(SETTLE_EXPONENT, timing)
                                                 : cycles(SETTLE_MANTISSA, timing)) - 12'd1;
  assign twice_sum   = 16'(word_value(index_word(below_index_q))) + 16'(word_value(index_word(above_index)));

  // base code
  logic base_fits;

  assign base_fits = {1'b0, word_value(fine_law(loop_code_q)), 1'b0} <= {1'b0, twice_q};

  // conversion candidate
  logic signed [5:0] loop_fraction;
  logic [14:0]       loop_value;
  logic              loop_skip;
  logic              loop_last;
  logic              loop_lower;

  assign loop_fraction = positive_q ? 6'(magnitude_q) : -6'(magnitude_q);
  assign loop_value    = word_value(11'(scaled_word(fine_law(loop_code_q), loop_fraction) >> 1));
  assign loop_skip     = positive_q && magnitude_q == 5'd16;
  assign loop_last     = magnitude_q == 5'd16 && loop_code_q == 6'd63 && positive_q;
  assign loop_lower    = {1'b0, loop_value, 1'b0} <= corrected_q;

  // correction and choice
  logic signed [6:0] correction;
  logic [8:0]        correction_scale;
  logic [24:0]       corrected_product;
  logic [16:0]       corrected_value;
  logic [33:0]       corrected_square;
  logic [33:0]       bracket_product;
  logic              take_low;
  logic [14:0]       chosen_value;
  logic [5:0]        chosen_code;
  logic [5:0]        chosen_fraction;
  logic              range_end;

  assign correction        = cal_correction(target_q, base_q);
  assign correction_scale  = 9'd256 + {{2{correction[6]}}, correction};
  assign corrected_product = {9'd0, twice_q} * {16'd0, correction_scale} + 25'd128;
  assign corrected_value   = corrected_product[24:8];
  assign corrected_square  = {17'd0, corrected_q} * {17'd0, corrected_q};
  assign bracket_product   = {19'd0, low_value_q} * {17'd0, high_value_q, 2'b00};
  assign take_low          = low_valid_q && (!high_valid_q || corrected_square <= bracket_product);
  assign chosen_value      = take_low ? low_value_q : high_value_q;
  assign chosen_code       = take_low ? low_code_q : high_code_q;
  assign chosen_fraction   = take_low ? low_fraction_q : high_fraction_q;

  assign range_end          = chosen_value == END_LOW_VALUE || chosen_value == END_HIGH_VALUE;
  assign cal_write          = state_q == CHOOSING && !we && !range_end;
  assign cal_high           = high_target(target_q);
  assign cal_write_code     = 7'(chosen_code) - 7'(nominal_code(target_q));
  assign cal_write_fraction = chosen_fraction[4:0];

  always_comb begin
    state_d         = state_q;
    timer_d         = expired ? 12'd0 : timer_q - 12'd1;
    swapped_d       = swapped_q;
    warm_d          = warm_q;
    direct_d        = direct_q;
    pass_d          = pass_q;
    bit_d           = bit_q;
    result_d        = result_q;
    found_d         = found_q;
    candidate_d     = candidate_q;
    below_index_d   = below_index_q;
    twice_d         = twice_q;
    loop_code_d     = loop_code_q;
    base_d          = base_q;
    corrected_d     = corrected_q;
    magnitude_d     = magnitude_q;
    positive_d      = positive_q;
    low_valid_d     = low_valid_q;
    low_value_d     = low_value_q;
    low_code_d      = low_code_q;
    low_fraction_d  = low_fraction_q;
    high_valid_d    = high_valid_q;
    high_value_d    = high_value_q;
    high_code_d     = high_code_q;
    high_fraction_d = high_fraction_q;
    busy_d          = busy;
    done_d          = done;
    fail_d          = fail;
    aborted_d       = aborted_q;

    if (abort) begin
      state_d   = IDLE;
      busy_d    = 1'b0;
      aborted_d = 1'b1;
    end else if (start) begin
      // The first decision waits the exponent's settling, since the replica
      // has just been powered up.
      state_d     = SETTLING;
      timer_d     = cycles(SETTLE_EXPONENT, timing) - 12'd1;
      busy_d      = 1'b1;
      done_d      = 1'b0;
      fail_d      = 1'b0;
      aborted_d   = 1'b0;
      pass_d      = 1'b0;
      bit_d       = 4'd9;
      result_d    = 10'd0;
      found_d     = 1'b0;
      candidate_d = 10'd512;
      swapped_d   = 1'b0;
    end else begin
      case (state_q)
        SETTLING: if (expired) begin
          state_d = RESETTING;
          timer_d = cycles(RESET_CYCLES, timing) - 12'd1;
        end
        RESETTING: if (expired) begin
          state_d = INTEGRATING_A;
          timer_d = cycles(INTEGRATE_CYCLES, timing) - 12'd1;
        end
        INTEGRATING_A: if (expired) begin
          state_d = HANDING_OVER;
          timer_d = cycles(HANDOVER_CYCLES, timing) - 12'd1;
        end
        HANDING_OVER: if (expired) begin
          state_d = INTEGRATING_B;
          timer_d = cycles(INTEGRATE_CYCLES, timing) - 12'd1;
        end
        INTEGRATING_B: if (expired) begin
          state_d   = COMPARING;
          timer_d   = cycles(COMPARE_CYCLES, timing) - 12'd1;
          swapped_d = 1'b0;
          warm_d    = 1'b1;
        end
        COMPARING: if (expired) begin
          state_d = CLOCKING;
          timer_d = cycles(CLOCK_CYCLES, timing) - 12'd1;
        end

        // cal_out is sampled on the edge after cal_clk's high cycle
        // The first clock of a decision is thrown away: after a long idle the
        // comparator's first decision came out reversed for inputs under 1 mV.
        CLOCKING: if (expired) begin
          if (warm_q) begin
            state_d = COMPARING;
            timer_d = cycles(COMPARE_CYCLES, timing) - 12'd1;
            warm_d  = 1'b0;
          end else if (!swapped_q) begin
            state_d   = COMPARING;
            timer_d   = cycles(COMPARE_CYCLES, timing) - 12'd1;
            swapped_d = 1'b1;
            direct_d  = cal_out;
          end else if (bit_q != 4'd0) begin
            state_d     = SETTLING;
            timer_d     = settle_next;
            swapped_d   = 1'b0;
            bit_d       = bit_q - 4'd1;
            result_d    = kept;
            found_d     = kept_found;
            candidate_d = next_candidate;
          end else if (!pass_q) begin
            swapped_d = 1'b0;
            if (!kept_found) begin
              // never decided below: the range end of pass L
              state_d = IDLE;
              busy_d  = 1'b0;
              fail_d  = 1'b1;
            end else begin
              state_d       = SETTLING;
              timer_d       = settle_pass;
              below_index_d = kept;
              pass_d        = 1'b1;
              bit_d         = 4'd9;
              result_d      = 10'd0;
              found_d       = 1'b0;
              candidate_d   = 10'd512;
            end
          end else begin
            swapped_d = 1'b0;
            if (kept_found && kept == 10'd1023) begin
              // never decided above: the range end of pass H
              state_d = IDLE;
              busy_d  = 1'b0;
              fail_d  = 1'b1;
            end else begin
              state_d     = BASE_CODE;
              twice_d     = twice_sum;
              loop_code_d = 6'd0;
              base_d      = 6'd0;
            end
          end
        end

        // largest law code at most half of twice
        BASE_CODE: begin
          if (base_fits)
            base_d = loop_code_q;
          loop_code_d = loop_code_q + 6'd1;
          if (loop_code_q == 6'd63)
            state_d = CORRECTING;
        end

        CORRECTING: begin
          state_d      = CONVERTING;
          corrected_d  = corrected_value;
          loop_code_d  = 6'd0;
          magnitude_d  = 5'd0;
          positive_d   = 1'b0;
          low_valid_d  = 1'b0;
          high_valid_d = 1'b0;
        end

        // Candidates run by |fraction|, then code, then sign, and only a strictly
        // nearer value replaces the one held, so equal words keep the preferred setting.
        CONVERTING: begin
          if (!loop_skip) begin
            if (loop_lower) begin
              if (!low_valid_q || loop_value > low_value_q) begin
                low_valid_d    = 1'b1;
                low_value_d    = loop_value;
                low_code_d     = loop_code_q;
                low_fraction_d = loop_fraction;
              end
            end else if (!high_valid_q || loop_value < high_value_q) begin
              high_valid_d    = 1'b1;
              high_value_d    = loop_value;
              high_code_d     = loop_code_q;
              high_fraction_d = loop_fraction;
            end
          end
          positive_d = !positive_q;
          if (positive_q) begin
            loop_code_d = loop_code_q + 6'd1;
            if (loop_code_q == 6'd63)
              magnitude_d = magnitude_q + 5'd1;
          end
          if (loop_last)
            state_d = CHOOSING;
        end

        CHOOSING: begin
          state_d = IDLE;
          busy_d  = 1'b0;
          fail_d  = range_end;
          done_d  = !range_end;
        end

        default: state_d = IDLE;
      endcase
    end
  end

  // analog controls after this edge
  logic measuring_d;
  logic [8:0] switches_d;

  always_comb begin
    case (state_d)
      SETTLING, RESETTING, INTEGRATING_A, HANDING_OVER, INTEGRATING_B, COMPARING, CLOCKING: measuring_d = busy_d;
      default: measuring_d = 1'b0;
    endcase
  end

  // rst_a, rst_b, int_a, int_b, park, in_a, in_b, swap, clk
  always_comb begin
    case (state_d)
      RESETTING:     switches_d = 9'b111000000;
      INTEGRATING_A: switches_d = 9'b011001000;
      HANDING_OVER:  switches_d = 9'b010100000;
      INTEGRATING_B: switches_d = 9'b000100100;
      COMPARING:     switches_d = {7'b0000100, swapped_d, 1'b0};
      CLOCKING:      switches_d = {7'b0000100, swapped_d, 1'b1};
      SETTLING:      switches_d = 9'b110010000;
      default:       switches_d = 9'b000010000;
    endcase
    if (!measuring_d)
      switches_d = 9'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_q             <= 1'b0;
      fine_q              <= RESET_FINE;
      trim_low_q          <= 7'd0;
      trim_high_q         <= 7'd0;
      fraction_low_q      <= 5'd0;
      fraction_high_q     <= 5'd0;
      target_q            <= 2'd0;
      clock_q             <= 1'b0;
      cal_code_low_q      <= 7'd0;
      cal_code_high_q     <= 7'd0;
      cal_fraction_low_q  <= 5'd0;
      cal_fraction_high_q <= 5'd0;
      rng                 <= 1'b0;
      {man, exp}          <= RESET_WORD;
      sat                 <= 1'b0;
      pd                  <= 1'b0;
    end else begin
      range_q             <= range_d;
      fine_q              <= fine_d;
      trim_low_q          <= trim_low_d;
      trim_high_q         <= trim_high_d;
      fraction_low_q      <= fraction_low_d;
      fraction_high_q     <= fraction_high_d;
      target_q            <= target_d;
      clock_q             <= clock_d;
      cal_code_low_q      <= cal_code_low_d;
      cal_code_high_q     <= cal_code_high_d;
      cal_fraction_low_q  <= cal_fraction_low_d;
      cal_fraction_high_q <= cal_fraction_high_d;
      rng                 <= range_d;
      {man, exp}          <= busy_d ? index_word(candidate_d) : pd_d ? 11'd0 : scaled_d[11:1];
      sat                 <= sat_d;
      pd                  <= pd_d;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= IDLE;
      timer_q         <= 12'd0;
      swapped_q       <= 1'b0;
      warm_q          <= 1'b0;
      direct_q        <= 1'b0;
      pass_q          <= 1'b0;
      bit_q           <= 4'd0;
      result_q        <= 10'd0;
      found_q         <= 1'b0;
      candidate_q     <= 10'd0;
      below_index_q   <= 10'd0;
      twice_q         <= 16'd0;
      loop_code_q     <= 6'd0;
      base_q          <= 6'd0;
      corrected_q     <= 17'd0;
      magnitude_q     <= 5'd0;
      positive_q      <= 1'b0;
      low_valid_q     <= 1'b0;
      low_value_q     <= 15'd0;
      low_code_q      <= 6'd0;
      low_fraction_q  <= 6'd0;
      high_valid_q    <= 1'b0;
      high_value_q    <= 15'd0;
      high_code_q     <= 6'd0;
      high_fraction_q <= 6'd0;
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      aborted_q       <= 1'b0;
      cal_pd          <= 1'b1;
      cal_rng         <= 1'b0;
      {cal_rst_a, cal_rst_b, cal_int_a, cal_int_b, cal_park, cal_in_a, cal_in_b, cal_swap, cal_clk} <= 9'd0;
    end else begin
      state_q         <= state_d;
      timer_q         <= timer_d;
      swapped_q       <= swapped_d;
      warm_q          <= warm_d;
      direct_q        <= direct_d;
      pass_q          <= pass_d;
      bit_q           <= bit_d;
      result_q        <= result_d;
      found_q         <= found_d;
      candidate_q     <= candidate_d;
      below_index_q   <= below_index_d;
      twice_q         <= twice_d;
      loop_code_q     <= loop_code_d;
      base_q          <= base_d;
      corrected_q     <= corrected_d;
      magnitude_q     <= magnitude_d;
      positive_q      <= positive_d;
      low_valid_q     <= low_valid_d;
      low_value_q     <= low_value_d;
      low_code_q      <= low_code_d;
      low_fraction_q  <= low_fraction_d;
      high_valid_q    <= high_valid_d;
      high_value_q    <= high_value_d;
      high_code_q     <= high_code_d;
      high_fraction_q <= high_fraction_d;
      busy            <= busy_d;
      done            <= done_d;
      fail            <= fail_d;
      aborted_q       <= aborted_d;
      cal_pd          <= !measuring_d;
      cal_rng         <= measuring_d && replica_high(target_d);
      {cal_rst_a, cal_rst_b, cal_int_a, cal_int_b, cal_park, cal_in_a, cal_in_b, cal_swap, cal_clk} <= switches_d;
    end
  end

endmodule

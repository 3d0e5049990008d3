`timescale 1ns/1ps

// Self-checking testbench of biquad_ctrl's calibration against a behavioural comparator and a reference search.
module biquad_cal_tb;

  `include "cal_table.svh"

  localparam int TIMEOUT_CYCLES = 200000;
  localparam logic [10:0] IDLE_LINES = 11'b100_0000_0000;

  // A clock of either rate runs throughout, and the bus is driven on its falling edge.
  real period = 100.0;
  logic clk = 1'b0;

  always begin
    #(period / 2) clk = 1'b1;
    #(period / 2) clk = 1'b0;
  end

  logic        rst_n = 1'b0;
  logic        we = 1'b0;
  logic [2:0]  addr = 3'd0;
  logic [11:0] wdata = 12'd0;
  logic        cal_out = 1'b0;
  logic        rng;
  logic [7:0]  man;
  logic [2:0]  exp;
  logic        sat;
  logic        pd;
  logic [11:0] rdata;
  logic        busy;
  logic        done;
  logic        fail;
  logic        cal_pd;
  logic        cal_rng;
  logic        cal_rst_a;
  logic        cal_rst_b;
  logic        cal_int_a;
  logic        cal_int_b;
  logic        cal_park;
  logic        cal_in_a;
  logic        cal_in_b;
  logic        cal_swap;
  logic        cal_clk;

  biquad_ctrl dut (.*);

  int checks = 0;
  int failures = 0;

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // law from the CSV
  int law_man [64];
  int law_exp [64];

  task automatic load_law();
    string path;
    string line;
    int file;
    int code;
    int mantissa;
    int exponent;
    int loaded = 0;
    if (!$value$plusargs("law=%s", path)) path = "rtl/fine_law.csv";
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL cannot open the law %s", path);
      failures++;
      return;
    end
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "c") continue;
      if ($sscanf(line, "%d,%d,%d", code, mantissa, exponent) != 3 || code < 0 || code > 63) begin
        $display("FAIL unreadable law line: %s", line);
        failures++;
        continue;
      end
      law_man[code] = mantissa;
      law_exp[code] = exponent;
      loaded++;
    end
    $fclose(file);
    if (loaded != 64) begin
      $display("FAIL the law %s holds %0d codes, expected 64", path, loaded);
      failures++;
    end
  endtask

  // reference arithmetic, written from the rules and not from the RTL
  function automatic int signed7(input logic [6:0] value);
    return value[6] ? int'(value) - 128 : int'(value);
  endfunction

  function automatic int signed5(input logic [4:0] value);
    return value[4] ? int'(value) - 32 : int'(value);
  endfunction

  // scaled word as {man, exp, clipped}
  function automatic logic [11:0] reference_scale(input int mantissa, input int exponent, input int fraction);
    int product;
    int rounded;
    product = mantissa * (256 + fraction);
    rounded = (product + 128) / 256;
    if (rounded > 255 && exponent == 7) return {8'd255, 3'd7, 1'b1};
    if (rounded > 255) return {8'((product + 256) / 512), 3'(exponent + 1), 1'b0};
    if (rounded < 128 && exponent > 0) return {8'((product + 64) / 128), 3'(exponent - 1), 1'b0};
    return {8'(rounded), 3'(exponent), 1'b0};
  endfunction

  function automatic int setting_value(input int code, input int fraction);
    logic [11:0] scaled;
    scaled = reference_scale(law_man[code], law_exp[code], fraction);
    return int'(scaled[11:4]) << scaled[3:1];
  endfunction

  function automatic int index_value(input int index);
    return (128 + index % 128) << (index / 128);
  endfunction

  function automatic logic [10:0] index_word(input int index);
    return {8'(128 + index % 128), 3'(index / 128)};
  endfunction

  function automatic int nominal(input int target);
    case (target)
      0: return 54;
      1: return 7;
      2: return 55;
      default: return 9;
    endcase
  endfunction

  // expected phase lengths in cycles: 10 MHz values, and 4/5 of them rounded at 8 MHz
  typedef enum {SETTLE_MANTISSA, SETTLE_EXPONENT, RESET, INTEGRATE, HANDOVER, COMPARE, CLOCK} phase_kind;

  function automatic int phase_cycles(input phase_kind kind, input int target, input int clock);
    int integrate;
    int cycles;
    integrate = target == 3 ? 315 : target == 1 ? 35 : 30;
    case (kind)
      SETTLE_MANTISSA: cycles = 20;
      SETTLE_EXPONENT: cycles = target == 3 ? 2000 : target == 1 ? 300 : 100;
      RESET:           cycles = integrate / 2 > 40 ? integrate / 2 : 40;
      INTEGRATE:       cycles = integrate;
      HANDOVER:        cycles = 30;
      COMPARE:         cycles = 4;
      default:         cycles = 1;
    endcase
    return clock ? (4 * cycles + 2) / 5 : cycles;
  endfunction

  // behavioural comparator
  typedef enum {DECIDING, STUCK_LOW, STUCK_HIGH, TIED} comparator_mode;
  comparator_mode mode = DECIDING;
  real threshold = 1000.5;
  real offset = 0.0;
  bit tie_level;

  // Inside |offset| both decisions take the offset's sign, which is a tie.
  function automatic bit decision(input real value, input bit swap);
    real difference;
    difference = value - threshold;
    return (swap ? -difference : difference) + offset > 0.0;
  endfunction

  always @(posedge cal_clk) begin
    checks++;
    if (cal_pd || !cal_park || cal_int_a || cal_int_b || cal_in_a || cal_in_b) begin
      failures++;
      $display("FAIL comparator clocked with the replica not parked at %0t", $time);
    end
    case (mode)
      DECIDING:   cal_out <= #1 decision(real'(int'(man) << exp), cal_swap);
      STUCK_LOW:  cal_out <= #1 1'b0;
      STUCK_HIGH: cal_out <= #1 1'b1;
      default: begin
        if (!cal_swap) tie_level = 1'($urandom);
        cal_out <= #1 tie_level;
      end
    endcase
  end

  // reference search of the comparator mode in force
  int trials [$];

  function automatic bit [1:0] reference_decision(input int index);
    case (mode)
      DECIDING:   return {decision(real'(index_value(index)), 1'b0), decision(real'(index_value(index)), 1'b1)};
      STUCK_LOW:  return 2'b00;
      default:    return 2'b11;
    endcase
  endfunction

  task automatic reference(input int target, output bit ok, output int code, output int fraction);
    int result;
    bit found;
    int trial;
    bit [1:0] decided;
    bit predicate;
    int below_index;
    int above_index;
    int twice;
    int base;
    int correction;
    longint corrected;
    int value;
    int low_value;
    int low_code;
    int low_fraction;
    int high_value;
    int high_code;
    int high_fraction;
    bit better;
    trials.delete();
    ok = 0;
    code = 0;
    fraction = 0;

    // two passes: the first edge not below, then the first edge above
    for (int pass = 0; pass < 2; pass++) begin
      result = 0;
      found = 0;
      for (int bit_index = 9; bit_index >= 0; bit_index--) begin
        trial = result | (1 << bit_index);
        trials.push_back(trial);
        decided = reference_decision(trial);
        predicate = pass ? (decided == 2'b10) : (decided != 2'b01);
        if (!predicate) begin
          result = trial;
          found = 1;
        end
      end
      if (pass == 0) begin
        if (!found) return;
        below_index = result;
      end else begin
        if (found && result == 1023) return;
        above_index = found ? result + 1 : 0;
      end
    end
    twice = index_value(below_index) + index_value(above_index);

    base = 0;
    for (int c = 0; c < 64; c++)
      if (2 * ((law_man[c]) << law_exp[c]) <= twice) base = c;
    correction = cal_correction(2'(target), 6'(base));
    corrected = (longint'(twice) * (256 + correction) + 128) / 256;

    // nearest setting, equal words to the smaller |fraction|, the lower code, the lower fraction
    low_value = -1;
    high_value = -1;
    for (int c = 0; c < 64; c++)
      for (int f = -16; f < 16; f++) begin
        value = setting_value(c, f);
        if (2 * value <= corrected) begin
          better = low_value < 0 || value > low_value
                   || (value == low_value && (abs(f) < abs(low_fraction)
                       || (abs(f) == abs(low_fraction) && (c < low_code || (c == low_code && f < low_fraction)))));
          if (better) begin
            low_value = value;
            low_code = c;
            low_fraction = f;
          end
        end else begin
          better = high_value < 0 || value < high_value
                   || (value == high_value && (abs(f) < abs(high_fraction)
                       || (abs(f) == abs(high_fraction) && (c < high_code || (c == high_code && f < high_fraction)))));
          if (better) begin
            high_value = value;
            high_code = c;
            high_fraction = f;
          end
        end
      end
    if (low_value >= 0 && (high_value < 0 || corrected * corrected <= 4 * longint'(low_value) * high_value)) begin
      value = low_value;
      code = low_code;
      fraction = low_fraction;
    end else begin
      value = high_value;
      code = high_code;
      fraction = high_fraction;
    end
    ok = value != setting_value(0, -16) && value != setting_value(63, 15);
  endtask

  function automatic int abs(input int value);
    return value < 0 ? -value : value;
  endfunction

  // register model
  int model_setting;
  int model_trim [2];
  int model_trim_fraction [2];
  int model_cal [2];
  int model_cal_fraction [2];
  int model_control;

  task automatic model_reset();
    model_setting = 32;
    model_trim = '{0, 0};
    model_trim_fraction = '{0, 0};
    model_cal = '{0, 0};
    model_cal_fraction = '{0, 0};
    model_control = 0;
  endtask

  task automatic model_write(input int where, input logic [11:0] data);
    case (where)
      0: model_setting = data[6:0];
      1, 2: begin
        model_trim[where - 1] = signed7(data[6:0]);
        model_trim_fraction[where - 1] = signed5(data[11:7]);
      end
      3: model_control = {data[4:2], 1'b0, data[0]};
      4, 5: begin
        model_cal[where - 4] = signed7(data[6:0]);
        model_cal_fraction[where - 4] = signed5(data[11:7]);
      end
      default: ;
    endcase
  endtask

  function automatic logic [11:0] model_read(input int where);
    case (where)
      0: return 12'(model_setting);
      1, 2: return {5'(model_trim_fraction[where - 1]), 7'(model_trim[where - 1])};
      3: return 12'(model_control);
      4, 5: return {5'(model_cal_fraction[where - 4]), 7'(model_cal[where - 4])};
      default: return 12'd0;
    endcase
  endfunction

  // the word of normal operation: scaled_word(law(clip(fine + trim + cal)), trim fraction + cal fraction)
  task automatic model_word(output logic [10:0] word, output bit saturated);
    int high;
    int sum;
    int code;
    logic [11:0] scaled;
    high = model_setting >> 6 & 1;
    sum = (model_setting & 63) + model_trim[high] + model_cal[high];
    code = sum < 0 ? 0 : sum > 63 ? 63 : sum;
    scaled = reference_scale(law_man[code], law_exp[code], model_trim_fraction[high] + model_cal_fraction[high]);
    word = (model_control & 1) ? 11'd0 : scaled[11:1];
    saturated = code != sum || scaled[0];
  endtask

  task automatic check_registers(input string what);
    logic [10:0] word;
    bit saturated;
    logic [2:0] held;
    held = addr;
    for (int where = 0; where < 6; where++) begin
      addr = 3'(where);
      #1;
      checks++;
      if (rdata !== model_read(where)) begin
        failures++;
        $display("FAIL %s: address %0d reads %h, expected %h", what, where, rdata, model_read(where));
      end
    end
    addr = held;
    model_word(word, saturated);
    checks++;
    if (!busy && ({man, exp} !== word || sat !== saturated || rng !== 1'(model_setting >> 6)
                  || pd !== 1'(model_control))) begin
      failures++;
      $display("FAIL %s: word man %0d exp %0d sat %b rng %b pd %b, expected man %0d exp %0d sat %0d",
               what, man, exp, sat, rng, pd, word[10:3], word[2:0], saturated);
    end
  endtask

  function automatic logic [3:0] status();
    return {dut.aborted_q, fail, done, busy};
  endfunction

  task automatic read_status(output logic [3:0] value);
    logic [2:0] held;
    held = addr;
    addr = 3'd6;
    #1 value = rdata[3:0];
    checks++;
    if (rdata[11:4] !== 8'd0 || rdata[3:0] !== {status()}) begin
      failures++;
      $display("FAIL status register reads %h at %0t", rdata, $time);
    end
    addr = held;
  endtask

  // bus
  task automatic write(input int where, input logic [11:0] data);
    @(negedge clk);
    we = 1'b1;
    addr = 3'(where);
    wdata = data;
    @(posedge clk);
    model_write(where, data);
    #1;
    @(negedge clk);
    we = 1'b0;
    wdata = ~data;
  endtask

  function automatic logic [11:0] control(input int target, input int clock, input bit start, input bit power_down);
    return {7'd0, 1'(clock), 2'(target), start, power_down};
  endfunction

  // analog lines {cal_pd, cal_rng, rst_a, rst_b, int_a, int_b, park, in_a, in_b, swap, clk}
  logic [10:0] analog_lines;

  assign analog_lines = {cal_pd, cal_rng, cal_rst_a, cal_rst_b, cal_int_a, cal_int_b, cal_park, cal_in_a, cal_in_b,
                         cal_swap, cal_clk};

  function automatic logic [10:0] lines();
    return analog_lines;
  endfunction

  // Runs of constant lines while recording, each with its length and word.
  bit recording = 0;
  logic [10:0] run_lines [$];
  int run_length [$];
  logic [10:0] run_word [$];
  bit run_steady [$];
  int idle_failures = 0;
  realtime last_edge = 0;

  always @(posedge clk) begin
    last_edge = $realtime;
    #1;
    if (recording && busy) begin
      if (run_lines.size() == 0 || lines() !== run_lines[$]) begin
        run_lines.push_back(lines());
        run_length.push_back(1);
        run_word.push_back({man, exp});
        run_steady.push_back(1);
      end else begin
        run_length[run_length.size() - 1] = run_length[$] + 1;
        if ({man, exp} !== run_word[$]) run_steady[run_steady.size() - 1] = 0;
      end
    end
    if (!busy && lines() !== IDLE_LINES) begin
      idle_failures++;
      if (idle_failures <= 5) $display("FAIL analog lines %b outside a search at %0t", lines(), $time);
    end
  end

  // registered lines change only on a clock edge or in reset
  always @(analog_lines) begin
    checks++;
    if (rst_n && $realtime != last_edge) begin
      failures++;
      $display("FAIL analog lines changed at %0t, away from a clock edge", $time);
    end
  end

  // the run sequence of every decision against the reference trials
  task automatic check_phases(input int target, input int clock, input bit print);
    logic [10:0] replica;
    logic [10:0] pattern [11];
    int length [11];
    int run;
    int settle;
    int decisions;
    int arithmetic;
    int total;
    int wrong;
    logic [10:0] word;
    replica = target == 1 ? 11'b010_0000_0000 : 11'd0;
    // settle with both capacitors precharged, reset, integrate, hand over, integrate, then
    // a thrown-away comparator clock, the direct one and the swapped one
    pattern = '{11'b001_1001_0000, 11'b001_1100_0000, 11'b000_1100_1000, 11'b000_1010_0000,
                11'b000_0010_0100, 11'b000_0001_0000, 11'b000_0001_0001, 11'b000_0001_0000,
                11'b000_0001_0001, 11'b000_0001_0010, 11'b000_0001_0011};
    length = '{0, phase_cycles(RESET, target, clock), phase_cycles(INTEGRATE, target, clock),
               phase_cycles(HANDOVER, target, clock), phase_cycles(INTEGRATE, target, clock),
               phase_cycles(COMPARE, target, clock), phase_cycles(CLOCK, target, clock),
               phase_cycles(COMPARE, target, clock), phase_cycles(CLOCK, target, clock),
               phase_cycles(COMPARE, target, clock), phase_cycles(CLOCK, target, clock)};
    run = 0;
    wrong = 0;
    decisions = trials.size();
    foreach (trials[k]) begin
      settle = k == 0 || trials[k] / 128 != trials[k - 1] / 128 ? phase_cycles(SETTLE_EXPONENT, target, clock)
                                                               : phase_cycles(SETTLE_MANTISSA, target, clock);
      for (int step = 0; step < 11; step++) begin
        if (run >= run_lines.size()) begin
          wrong++;
          break;
        end
        word = run_word[run];
        if (run_lines[run] !== (pattern[step] | replica) || run_length[run] != (step == 0 ? settle : length[step])
            || run_word[run] !== index_word(trials[k]) || !run_steady[run]) begin
          wrong++;
          if (wrong <= 3)
            $display("FAIL decision %0d step %0d: lines %b for %0d cycles at word man %0d exp %0d%s, expected %b for %0d at man %0d exp %0d",
                     k, step, run_lines[run], run_length[run], word[10:3], word[2:0],
                     run_steady[run] ? "" : " (word moved)", pattern[step] | replica,
                     step == 0 ? settle : length[step], index_word(trials[k]) >> 3, index_word(trials[k]) & 7);
        end
        run++;
      end
    end

    // after the decisions the replica is off while the arithmetic runs
    arithmetic = 0;
    if (run < run_lines.size()) begin
      if (run_lines[run] !== IDLE_LINES) wrong++;
      arithmetic = run_length[run];
      run++;
    end
    if (run != run_lines.size()) wrong++;
    checks++;
    if (wrong != 0) begin
      failures++;
      $display("FAIL target %0d at %0s MHz: %0d runs of the analog lines out of sequence (%0d runs, %0d decisions)",
               target, clock ? "8" : "10", wrong, run_lines.size(), decisions);
    end
    total = 0;
    foreach (run_length[index]) total += run_length[index];
    if (print)
      $display("phases of target %0d at %0s MHz in cycles: settle %0d after an exponent and %0d after a mantissa change, reset %0d, integrate %0d, hand-over %0d, integrate %0d, compare %0d + clock %0d, twice",
               target, clock ? "8" : "10", phase_cycles(SETTLE_EXPONENT, target, clock),
               phase_cycles(SETTLE_MANTISSA, target, clock), length[1], length[2], length[3], length[4],
               length[5], length[6]);
  endtask

  // search times by target and clock, for the summary
  int shortest [2][4];
  int longest [2][4];

  // One search from the start write to busy falling, checked against the reference.
  task automatic run_search(input int target, input int clock, input string what, input bit print = 0);
    bit ok;
    int code;
    int fraction;
    int cycles;
    int range_index;
    int other;
    logic [3:0] flags;
    logic [11:0] untouched;
    logic [11:0] stored;
    range_index = target < 2 ? 1 : 0;
    other = 5 - range_index;
    untouched = model_read(other);
    reference(target, ok, code, fraction);

    run_lines.delete();
    run_length.delete();
    run_word.delete();
    run_steady.delete();
    recording = 1;
    write(3, control(target, clock, 1'b1, 1'b0));
    expect_true(busy === 1'b1 && done === 1'b0 && fail === 1'b0 && dut.aborted_q === 1'b0,
                {what, ": busy after the start"});
    cycles = 1;
    while (busy === 1'b1 && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      cycles++;
      #1;
    end
    recording = 0;
    cycles--;
    expect_true(busy === 1'b0, {what, ": the search ends"});

    read_status(flags);
    checks++;
    if (flags !== (ok ? 4'b0010 : 4'b0100)) begin
      failures++;
      $display("FAIL %s: status %b, expected %s", what, flags, ok ? "done" : "fail");
    end
    if (ok) begin
      model_cal[range_index] = code - nominal(target);
      model_cal_fraction[range_index] = fraction;
    end
    check_registers(what);
    expect_true(model_read(other) === untouched, {what, ": the other range's calibration is untouched"});
    check_phases(target, clock, print);

    // the logic's own outcome, for the Python reference
    addr = 3'(4 + range_index);
    #1 stored = rdata;
    $display("case target %0d clock %0d threshold %0.4f offset %0.4f mode %0d: %s code %0d fraction %0d, %0d cycles (%0.1f us)",
             target, clock, threshold, offset, mode, flags[1] ? "done" : "fail",
             flags[1] ? signed7(stored[6:0]) + nominal(target) : 0, flags[1] ? signed5(stored[11:7]) : 0,
             cycles, cycles * period / 1000.0);
    if (mode == DECIDING && ok) begin
      if (shortest[clock][target] == 0 || cycles < shortest[clock][target]) shortest[clock][target] = cycles;
      if (cycles > longest[clock][target]) longest[clock][target] = cycles;
    end
  endtask

  task automatic set_clock(input int clock);
    @(negedge clk);
    period = clock ? 125.0 : 100.0;
  endtask

  task automatic set_comparator(input comparator_mode kind, input real level, input real band);
    mode = kind;
    threshold = level;
    offset = band;
  endtask

  // A search broken off by a bus write: busy falls on its edge, the lines go idle, and only the write lands.
  task automatic abort_with(input int where, input logic [11:0] data, input int after, input string what);
    logic [3:0] flags;
    write(3, control(0, 0, 1'b1, 1'b0));
    repeat (after) @(posedge clk);
    write(where, data);
    expect_true(busy === 1'b0 && dut.aborted_q === 1'b1 && done === 1'b0 && fail === 1'b0,
                {what, ": aborted on the write's edge"});
    expect_true(lines() === IDLE_LINES, {what, ": analog lines idle on the write's edge"});
    check_registers(what);
    repeat (30) @(posedge clk);
    #1;
    read_status(flags);
    expect_true(flags === 4'b1000, {what, ": stays aborted and idle"});
    check_registers({what, ", later"});
  endtask

  real thresholds [4][6];
  int stop_at;

  initial begin : timeout
    #2s;
    $display("FAIL time-out");
    $display("cal_failures = %0d", failures + 1);
    $finish(0);
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    load_law();
    model_reset();
    #130 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 check_registers("after reset");

    // Thresholds per target: near its nominal code's word, at exponent boundaries
    // (255/256, 1023/1024), on the word grid itself (a tie with no offset) and off it.
    thresholds = '{'{real'(law_man[54] << law_exp[54]) + 0.3, 255.5, 256.0, 1023.9, 1000.0, 9000.7},
                   '{real'(law_man[7] << law_exp[7]) - 0.4, 256.5, 512.0, 2047.6, 4100.2, 700.3},
                   '{real'(law_man[55] << law_exp[55]) + 0.6, 255.9, 4096.0, 8190.5, 300.1, 16001.4},
                   '{real'(law_man[9] << law_exp[9]) - 0.2, 256.0, 1024.2, 2000.0, 5000.5, 12345.6}};

    // every target at both clocks
    for (int clock = 0; clock < 2; clock++) begin
      set_clock(clock);
      for (int target = 0; target < 4; target++) begin
        for (int index = 0; index < 6; index++) begin
          set_comparator(DECIDING, thresholds[target][index], 0.0);
          run_search(target, clock, $sformatf("target %0d clock %0d threshold %0.1f", target, clock,
                                              thresholds[target][index]), index == 0);
        end
        // an offset band of either sign, which ties the words inside it
        set_comparator(DECIDING, thresholds[target][0], 0.004 * thresholds[target][0]);
        run_search(target, clock, "offset band, positive");
        set_comparator(DECIDING, thresholds[target][0], -0.004 * thresholds[target][0]);
        run_search(target, clock, "offset band, negative");
      end
    end

    // range ends of the search and of the conversion
    set_clock(0);
    set_comparator(DECIDING, 100.0, 0.0);
    run_search(0, 0, "threshold under every word");
    set_comparator(DECIDING, 40000.0, 0.0);
    run_search(2, 0, "threshold over every word");
    set_comparator(DECIDING, real'(setting_value(0, -16)) - 0.4, 0.0);
    run_search(3, 0, "threshold at the lowest setting");
    set_comparator(DECIDING, real'(setting_value(63, 15)) - 0.2, 0.0);
    run_search(1, 0, "threshold at the highest setting");

    // comparators that never decide leave the registers alone
    write(4, {5'd3, 7'h7b});
    write(5, {5'h1d, 7'd6});
    for (int target = 0; target < 4; target++) begin
      set_comparator(STUCK_LOW, 1000.0, 0.0);
      run_search(target, target % 2, "comparator stuck low");
      set_comparator(STUCK_HIGH, 1000.0, 0.0);
      run_search(target, target % 2, "comparator stuck high");
      set_comparator(TIED, 1000.0, 0.0);
      run_search(target, 1 - target % 2, "comparator always tied");
    end

    // both ranges, in either order, each leaving the other's register alone
    set_comparator(DECIDING, 13000.3, 0.0);
    run_search(0, 0, "high range first");
    set_comparator(DECIDING, 700.7, 0.0);
    run_search(3, 1, "then low range");
    set_comparator(DECIDING, 9100.1, 0.0);
    run_search(2, 1, "low range first");
    set_comparator(DECIDING, 1400.9, 0.0);
    run_search(1, 0, "then high range");

    // a user trim on top of the calibration
    for (int setting = 0; setting < 128; setting += 9) begin
      write(0, 12'(setting));
      write(1, {5'(setting % 32 - 16), 7'(setting % 13 - 6)});
      write(2, {5'(15 - setting % 32), 7'(4 - setting % 11)});
      check_registers($sformatf("setting %0d with trim and calibration", setting));
    end
    write(0, {6'd0, 1'b1, 6'd63});
    write(2, {5'd15, 7'd40});
    check_registers("high 63 with trim and calibration, saturated");
    write(0, 12'd0);
    write(1, {5'h10, 7'h40});
    check_registers("low 0 with trim and calibration, saturated");

    // every address aborts, and so do pd and reset
    write(1, 12'd0);
    write(2, 12'd0);
    set_comparator(DECIDING, 5000.5, 0.0);
    for (int where = 0; where < 8; where++)
      abort_with(where, where == 3 ? control(2, 1, 1'b1, 1'b0) : 12'(12'h5a3 + 97 * where), 40 + 61 * where,
                 $sformatf("write to address %0d", where));
    write(3, control(0, 0, 1'b0, 1'b0));
    abort_with(3, control(0, 0, 1'b0, 1'b1), 333, "pd written");
    write(3, control(0, 0, 1'b0, 1'b0));

    // a write on the very edge that would have stored the result
    set_comparator(DECIDING, 5000.5, 0.0);
    run_search(0, 0, "search to be aborted at its end");
    stop_at = 0;
    foreach (run_length[index]) stop_at += run_length[index];
    write(5, 12'h2a5);
    write(3, control(0, 0, 1'b1, 1'b0));
    repeat (stop_at - 1) @(posedge clk);
    expect_true(busy === 1'b1, "busy up to the last cycle");
    write(7, 12'hfff);
    expect_true(busy === 1'b0 && dut.aborted_q === 1'b1 && done === 1'b0, "aborted on the last edge");
    check_registers("aborted on the last edge");

    // reset in the middle of a search
    write(3, control(3, 1, 1'b1, 1'b0));
    repeat (1234) @(posedge clk);
    #7 rst_n = 1'b0;
    model_reset();
    #1 expect_true(status() === 4'b0000 && lines() === IDLE_LINES, "reset in a search clears it");
    check_registers("reset in a search");
    #200 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 check_registers("after reset in a search");

    // a start that also sets pd is ignored
    write(3, control(1, 0, 1'b1, 1'b1));
    expect_true(busy === 1'b0 && status() === 4'b0000, "start with pd ignored");
    check_registers("start with pd");
    write(3, control(1, 0, 1'b0, 1'b0));

    for (int clock = 0; clock < 2; clock++)
      for (int target = 0; target < 4; target++)
        $display("search time of target %0d at %0s MHz: %0d to %0d cycles, %0.1f to %0.1f us",
                 target, clock ? "8" : "10", shortest[clock][target], longest[clock][target],
                 shortest[clock][target] * (clock ? 0.125 : 0.1), longest[clock][target] * (clock ? 0.125 : 0.1));
    failures += idle_failures;
    $display("cal_checks = %0d", checks);
    $display("cal_failures = %0d", failures);
    $finish(0);
  end

endmodule

`timescale 1ns/1ps

// Self-checking testbench of biquad_ctrl against a reference model, with the law read from its CSV.
module biquad_ctrl_tb;

  localparam real HALF_PERIOD = 50.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        we = 1'b0;
  logic [1:0]  addr = 2'd0;
  logic [11:0] wdata = 12'd0;
  logic        rng;
  logic [7:0]  man;
  logic [2:0]  exp;
  logic        sat;
  logic        pd;

  biquad_ctrl dut (.clk, .rst_n, .we, .addr, .wdata, .rng, .man, .exp, .sat, .pd);

  // law from the CSV
  int law_man [64];
  int law_exp [64];
  bit law_seen [64];

  // reference model
  int model_range;
  int model_fine;
  int model_trim [2];
  int model_fraction [2];
  int model_pd;

  int trims [7] = '{0, 1, -1, 6, -6, 63, -64};
  int fractions [5] = '{-16, -1, 0, 1, 15};

  // words seen by path of the scaling
  int raised = 0;
  int lowered = 0;

  int checks = 0;
  int failures = 0;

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
      if ($sscanf(line, "%d,%d,%d", code, mantissa, exponent) != 3 || code < 0 || code > 63
          || law_seen[code]) begin
        $display("FAIL unreadable law line: %s", line);
        failures++;
        continue;
      end
      law_man[code] = mantissa;
      law_exp[code] = exponent;
      law_seen[code] = 1'b1;
      loaded++;
    end
    $fclose(file);
    if (loaded != 64) begin
      $display("FAIL the law %s holds %0d codes, expected 64", path, loaded);
      failures++;
    end
  endtask

  // model
  function automatic int signed7(input logic [6:0] value);
    return value[6] ? int'(value) - 128 : int'(value);
  endfunction

  function automatic int signed5(input logic [4:0] value);
    return value[4] ? int'(value) - 32 : int'(value);
  endfunction

  // scaled word as {man, exp, clipped}, written from the rule and not from the RTL
  task automatic reference_scale(input int mantissa, input int exponent, input int fraction,
                                 output int scaled, output int scaled_exponent, output int shifted,
                                 output int clipped);
    int product;
    int rounded;
    product = mantissa * (256 + fraction);
    rounded = (product + 128) / 256;
    shifted = 0;
    clipped = 0;
    if (rounded > 255 && exponent == 7) begin
      scaled = 255;
      clipped = 1;
    end else if (rounded > 255) begin
      scaled = (product + 256) / 512;
      shifted = 1;
    end else if (rounded < 128 && exponent > 0) begin
      scaled = (product + 64) / 128;
      shifted = -1;
    end else begin
      scaled = rounded;
    end
    scaled_exponent = exponent + shifted;
  endtask

  task automatic model_reset();
    model_range = 0;
    model_fine = 32;
    model_trim = '{0, 0};
    model_fraction = '{0, 0};
    model_pd = 0;
  endtask

  task automatic model_write(input logic [1:0] where, input logic [11:0] data);
    case (where)
      2'd0: begin
        model_range = data[6];
        model_fine = data[5:0];
      end
      2'd1, 2'd2: begin
        model_trim[where - 1] = signed7(data[6:0]);
        model_fraction[where - 1] = signed5(data[11:7]);
      end
      2'd3: model_pd = data[0];
    endcase
  endtask

  task automatic check(input string what);
    int sum;
    int code;
    int fraction;
    int shifted;
    int clipped;
    int expected_man;
    int expected_exp;
    int expected_sat;
    sum = model_fine + model_trim[model_range];
    code = sum < 0 ? 0 : (sum > 63 ? 63 : sum);
    fraction = model_fraction[model_range];
    reference_scale(law_man[code], law_exp[code], fraction, expected_man, expected_exp, shifted, clipped);
    expected_sat = (code != sum) || clipped;
    if (model_pd) begin
      expected_man = 0;
      expected_exp = 0;
    end else begin
      raised += shifted > 0;
      lowered += shifted < 0;
    end
    checks++;
    if (rng !== 1'(model_range) || man !== 8'(expected_man) || exp !== 3'(expected_exp)
        || sat !== 1'(expected_sat) || pd !== 1'(model_pd)) begin
      failures++;
      $display("FAIL %s at %0t: got rng %b man %0d exp %0d sat %b pd %b, expected rng %0d man %0d exp %0d sat %0d pd %0d (code %0d fraction %0d)",
               what, $time, rng, man, exp, sat, pd, model_range, expected_man, expected_exp, expected_sat,
               model_pd, code, fraction);
    end
  endtask

  // The law never reaches the clip at exponent 7 or a low mantissa at exponent 0,
  // so the scaling function itself is compared with the reference on every word.
  task automatic check_scaling();
    int scaled;
    int shifted;
    int clipped;
    int exponent;
    int wrong = 0;
    int clips = 0;
    logic [11:0] got;
    for (int mantissa = 0; mantissa < 256; mantissa++)
      for (int start = 0; start < 8; start++)
        for (int fraction = -16; fraction < 16; fraction++) begin
          reference_scale(mantissa, start, fraction, scaled, exponent, shifted, clipped);
          got = dut.scaled_word({8'(mantissa), 3'(start)}, 5'(fraction));
          clips += clipped;
          if (got !== {8'(scaled), 3'(exponent), 1'(clipped)}) begin
            wrong++;
            if (wrong <= 5)
              $display("FAIL scaling of man %0d exp %0d by fraction %0d: got man %0d exp %0d clip %b, expected man %0d exp %0d clip %0d",
                       mantissa, start, fraction, got[11:4], got[3:1], got[0], scaled, exponent, clipped);
          end
        end
    checks += 256 * 8 * 32;
    failures += wrong;
    if (clips == 0) begin
      $display("FAIL the scaling check reached no clip at exponent 7");
      failures++;
    end
  endtask

  // bus cycles
  task automatic edge_with(input logic write, input logic [1:0] where, input logic [11:0] data);
    we = write;
    addr = where;
    wdata = data;
    #(HALF_PERIOD - 10);
    clk = 1'b1;
    if (write) model_write(where, data);
    #10;
    we = 1'b0;
    addr = ~where;
    wdata = ~data;
    #(HALF_PERIOD - 10);
    clk = 1'b0;
    #10;
  endtask

  // one write, then the clock stops for 5 us
  task automatic write_and_stop(input logic [1:0] where, input logic [11:0] data, input string what);
    edge_with(1'b1, where, data);
    check({what, ", first edge"});
    #5000;
    check({what, ", clock stopped"});
  endtask

  task automatic idle(input int cycles, input string what);
    repeat (cycles) begin
      edge_with(1'b0, 2'($urandom), 12'($urandom));
      check(what);
    end
  endtask

  function automatic logic [11:0] trim_data(input int trim, input int fraction);
    return {5'(fraction), 7'(trim)};
  endfunction

  initial begin : timeout
    #50ms;
    $display("FAIL time-out");
    $display("word_failures = %0d", failures + 1);
    $finish(0);
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    load_law();
    if (failures != 0) begin
      $display("word_failures = %0d", failures);
      $finish(0);
    end
    model_reset();
    check_scaling();

    // reset, asserted after time 0 so that the flip-flops see the edge
    #1 rst_n = 1'b0;
    #20;
    check("in reset");
    #100 rst_n = 1'b1;
    #100;
    check("after reset, no clock");
    idle(4, "idle after reset");

    // each kind of write, clock stopped after it
    write_and_stop(2'd0, {5'd0, 1'b1, 6'd54}, "setting high 54");
    write_and_stop(2'd2, trim_data(3, 0), "high trim +3");
    write_and_stop(2'd1, trim_data(5, 0), "low trim +5 while high");
    write_and_stop(2'd0, {5'd0, 1'b0, 6'd9}, "range change to low 9");
    write_and_stop(2'd1, trim_data(-3, 0), "low trim -3");
    write_and_stop(2'd0, {5'd0, 1'b1, 6'd9}, "range change to high 9");
    write_and_stop(2'd2, trim_data(-1, 0), "high trim -1");
    write_and_stop(2'd2, trim_data(-1, -16), "high fraction -16");
    write_and_stop(2'd1, trim_data(-3, 15), "low fraction +15 while high");
    write_and_stop(2'd0, {5'd0, 1'b0, 6'd9}, "range change to low 9 with fraction");
    write_and_stop(2'd1, trim_data(-3, -1), "low fraction -1");
    write_and_stop(2'd3, 12'h001, "power down");
    write_and_stop(2'd0, {5'd0, 1'b1, 6'd54}, "setting high 54 in power-down");
    write_and_stop(2'd2, trim_data(0, 15), "high fraction +15 in power-down");
    write_and_stop(2'd3, 12'h000, "power up");
    write_and_stop(2'd3, 12'hffe, "reserved power bits set");
    write_and_stop(2'd3, 12'hfff, "power down with reserved bits");
    write_and_stop(2'd3, 12'h800, "power up with a reserved bit");
    write_and_stop(2'd0, {5'h1f, 1'b0, 6'd9}, "setting low 9 with the unused bits set");
    idle(3, "idle after writes");

    // trim of +6 clips codes 58 to 63, -6 clips 0 to 5, at both ends of the fraction
    for (int range = 0; range < 2; range++) begin
      foreach (fractions[index]) begin
        write_and_stop(2'(range + 1), trim_data(6, fractions[index]), "trim +6");
        for (int fine = 55; fine < 64; fine++)
          write_and_stop(2'd0, 12'({range[0], 6'(fine)}),
                         $sformatf("range %0d fine %0d trim +6 fraction %0d", range, fine, fractions[index]));
        write_and_stop(2'(range + 1), trim_data(-6, fractions[index]), "trim -6");
        for (int fine = 8; fine >= 0; fine--)
          write_and_stop(2'd0, 12'({range[0], 6'(fine)}),
                         $sformatf("range %0d fine %0d trim -6 fraction %0d", range, fine, fractions[index]));
      end
    end

    // every code at every fraction in both ranges, running clock
    for (int fraction = -16; fraction < 16; fraction++) begin
      edge_with(1'b1, 2'd1, trim_data(0, fraction));
      check("low fraction");
      edge_with(1'b1, 2'd2, trim_data(0, -1 - fraction));
      check("high fraction");
      for (int setting = 0; setting < 128; setting++) begin
        edge_with(1'b1, 2'd0, 12'(setting));
        check($sformatf("setting %0d, fractions %0d and %0d", setting, fraction, -1 - fraction));
      end
    end
    if (raised == 0 || lowered == 0) begin
      $display("FAIL the law words raised the exponent %0d times and lowered it %0d times", raised, lowered);
      failures++;
    end

    // every setting against a set of trims, running clock
    foreach (trims[index]) begin
      edge_with(1'b1, 2'd1, trim_data(trims[index], fractions[index % 5]));
      check("low trim");
      edge_with(1'b1, 2'd2, trim_data(-trims[index], fractions[4 - index % 5]));
      check("high trim");
      for (int setting = 0; setting < 128; setting++) begin
        edge_with(1'b1, 2'd0, 12'(setting));
        check($sformatf("setting %0d, trims %0d and %0d", setting, trims[index], -trims[index]));
      end
    end

    // random writes and pauses
    repeat (3000) begin
      edge_with(1'($urandom_range(0, 3) != 0), 2'($urandom), 12'($urandom));
      check("random sequence");
      if ($urandom_range(0, 20) == 0) begin
        #2000;
        check("random sequence, clock stopped");
      end
    end

    // reset in the middle of operation, powered down
    edge_with(1'b1, 2'd0, {5'd0, 1'b1, 6'd60});
    edge_with(1'b1, 2'd2, trim_data(10, -7));
    edge_with(1'b1, 2'd3, 12'h001);
    check("before mid-operation reset");
    #17 rst_n = 1'b0;
    model_reset();
    #1 check("mid-operation reset, asserted");
    #200 rst_n = 1'b1;
    #100 check("mid-operation reset, released");
    idle(2, "idle after mid-operation reset");

    $display("word_checks = %0d", checks);
    $display("word_failures = %0d", failures);
    $finish(0);
  end

endmodule

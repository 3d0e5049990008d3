`timescale 1ns/1ps

// Self-checking testbench of biquad_ctrl against a reference model, with the law read from its CSV.
module biquad_ctrl_tb;

  localparam real HALF_PERIOD = 50.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       we = 1'b0;
  logic [1:0] addr = 2'd0;
  logic [6:0] wdata = 7'd0;
  logic       rng;
  logic [7:0] man;
  logic [2:0] exp;
  logic       sat;

  biquad_ctrl dut (.clk, .rst_n, .we, .addr, .wdata, .rng, .man, .exp, .sat);

  // law from the CSV
  int law_man [64];
  int law_exp [64];
  bit law_seen [64];

  // reference model
  int model_range;
  int model_fine;
  int model_trim [2];

  int trims [7] = '{0, 1, -1, 6, -6, 63, -64};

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

  task automatic model_reset();
    model_range = 0;
    model_fine = 32;
    model_trim[0] = 0;
    model_trim[1] = 0;
  endtask

  task automatic model_write(input logic [1:0] where, input logic [6:0] data);
    case (where)
      2'd0: begin
        model_range = data[6];
        model_fine = data[5:0];
      end
      2'd1: model_trim[0] = signed7(data);
      2'd2: model_trim[1] = signed7(data);
      default: ;
    endcase
  endtask

  task automatic check(input string what);
    int sum;
    int code;
    int expected_sat;
    sum = model_fine + model_trim[model_range];
    code = sum < 0 ? 0 : (sum > 63 ? 63 : sum);
    expected_sat = (code != sum);
    checks++;
    if (rng !== 1'(model_range) || man !== 8'(law_man[code]) || exp !== 3'(law_exp[code])
        || sat !== 1'(expected_sat)) begin
      failures++;
      $display("FAIL %s at %0t: got rng %b man %0d exp %0d sat %b, expected rng %0d man %0d exp %0d sat %0d (code %0d)",
               what, $time, rng, man, exp, sat, model_range, law_man[code], law_exp[code], expected_sat, code);
    end
  endtask

  // bus cycles
  task automatic edge_with(input logic write, input logic [1:0] where, input logic [6:0] data);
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
  task automatic write_and_stop(input logic [1:0] where, input logic [6:0] data, input string what);
    edge_with(1'b1, where, data);
    check({what, ", first edge"});
    #5000;
    check({what, ", clock stopped"});
  endtask

  task automatic idle(input int cycles, input string what);
    repeat (cycles) begin
      edge_with(1'b0, 2'($urandom), 7'($urandom));
      check(what);
    end
  endtask

  initial begin : timeout
    #50ms;
    $display("FAIL time-out");
    $display("word_failures = %0d", failures + 1);
    $finish(0);
  end

  initial begin
    int writes;

    $timeformat(-9, 1, " ns", 0);
    load_law();
    if (failures != 0) begin
      $display("word_failures = %0d", failures);
      $finish(0);
    end
    model_reset();

    // reset, asserted after time 0 so that the flip-flops see the edge
    #1 rst_n = 1'b0;
    #20;
    check("in reset");
    #100 rst_n = 1'b1;
    #100;
    check("after reset, no clock");
    idle(4, "idle after reset");

    // each kind of write, clock stopped after it
    write_and_stop(2'd0, {1'b1, 6'd54}, "setting high 54");
    write_and_stop(2'd2, 7'd3, "high trim +3");
    write_and_stop(2'd1, 7'd5, "low trim +5 while high");
    write_and_stop(2'd0, {1'b0, 6'd9}, "range change to low 9");
    write_and_stop(2'd1, 7'h7d, "low trim -3");
    write_and_stop(2'd0, {1'b1, 6'd9}, "range change to high 9");
    write_and_stop(2'd2, 7'h7f, "high trim -1");
    write_and_stop(2'd3, 7'h55, "write to unused address");
    idle(3, "idle after writes");

    // trim of +6 clips codes 58 to 63, -6 clips 0 to 5
    for (int range = 0; range < 2; range++) begin
      write_and_stop(2'(range + 1), 7'd6, "trim +6");
      for (int fine = 55; fine < 64; fine++)
        write_and_stop(2'd0, {1'(range), 6'(fine)}, $sformatf("range %0d fine %0d trim +6", range, fine));
      write_and_stop(2'(range + 1), 7'h7a, "trim -6");
      for (int fine = 8; fine >= 0; fine--)
        write_and_stop(2'd0, {1'(range), 6'(fine)}, $sformatf("range %0d fine %0d trim -6", range, fine));
    end

    // every setting against a set of trims, running clock
    foreach (trims[index]) begin
      edge_with(1'b1, 2'd1, 7'(trims[index]));
      check("low trim");
      edge_with(1'b1, 2'd2, 7'(-trims[index]));
      check("high trim");
      for (int setting = 0; setting < 128; setting++) begin
        edge_with(1'b1, 2'd0, 7'(setting));
        check($sformatf("setting %0d, trims %0d and %0d", setting, trims[index], -trims[index]));
      end
    end

    // random writes and pauses
    writes = 0;
    repeat (3000) begin
      edge_with(1'($urandom_range(0, 3) != 0), 2'($urandom), 7'($urandom));
      check("random sequence");
      if ($urandom_range(0, 20) == 0) begin
        #2000;
        check("random sequence, clock stopped");
      end
      writes++;
    end

    // reset in the middle of operation
    edge_with(1'b1, 2'd0, {1'b1, 6'd60});
    edge_with(1'b1, 2'd2, 7'd10);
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

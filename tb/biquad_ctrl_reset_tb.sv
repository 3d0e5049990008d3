`timescale 1ns/1ps

// Reset test of biquad_ctrl: counts output bits that are X or Z after each reset.
module biquad_ctrl_reset_tb;

  logic        clk;
  logic        rst_n;
  logic        we;
  logic [2:0]  addr;
  logic [11:0] wdata;
  logic        cal_out;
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

  int unknown = 0;
  int samples = 0;

  task automatic count(input string what);
    logic [39:0] outputs;
    int bits;
    outputs = {rng, man, exp, sat, pd, rdata, busy, done, fail, cal_pd, cal_rng, cal_rst_a, cal_rst_b, cal_int_a,
               cal_int_b, cal_park, cal_in_a, cal_in_b, cal_swap, cal_clk};
    bits = 0;
    // rdata follows addr, so it counts only while addr is known
    if ($isunknown(addr)) outputs[26:15] = 12'd0;
    foreach (outputs[index])
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) bits++;
    samples++;
    unknown += bits;
    if (bits != 0) $display("unknown outputs %s at %0t: %b", what, $time, outputs);
  endtask

  // every register through the read port, then addr as it was
  task automatic count_reads(input string what);
    logic [2:0] held;
    held = addr;
    for (int where = 0; where < 8; where++) begin
      addr = 3'(where);
      #1 count($sformatf("%s, address %0d read", what, where));
    end
    addr = held;
  endtask

  task automatic pulse();
    #40 clk = 1'b1;
    #50 clk = 1'b0;
    #10;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // inputs unknown, reset just after time 0, no clock edge yet
    clk = 1'b0;
    #1 rst_n = 1'b0;
    #10 count("in reset before any clock edge");
    count_reads("in reset before any clock edge");

    // clock running in reset with unknown inputs
    repeat (3) pulse();
    count("in reset with the clock running");
    count_reads("in reset with the clock running");

    // released, idle
    we = 1'b0;
    addr = 3'd0;
    wdata = 12'd0;
    #20 rst_n = 1'b1;
    #10 count("after release, before any clock edge");
    repeat (3) pulse();
    count("after release, clocked");

    // reset in the middle of a search, with the comparator's output unknown
    cal_out = 1'bx;
    we = 1'b1;
    addr = 3'd3;
    wdata = 12'b0_0010;
    pulse();
    we = 1'b0;
    repeat (150) pulse();
    count("in a search");
    rst_n = 1'b0;
    #5 count("reset in a search");
    count_reads("reset in a search");
    #20 rst_n = 1'b1;
    repeat (3) pulse();
    count("after the reset in a search");
    cal_out = 1'b0;

    // reset in mid-operation, powered down, clock high
    we = 1'b1;
    addr = 3'd0;
    wdata = {5'd0, 1'b1, 6'd63};
    pulse();
    addr = 3'd3;
    wdata = 12'd1;
    pulse();
    addr = 3'd2;
    wdata = {5'd15, 7'd5};
    #40 clk = 1'b1;
    #20 rst_n = 1'b0;
    #5 count("mid-operation reset, clock high");
    #25 clk = 1'b0;
    we = 1'bx;
    addr = 3'bx;
    wdata = 12'bx;
    cal_out = 1'bx;
    repeat (2) pulse();
    count("mid-operation reset, clocked with unknown inputs");
    count_reads("mid-operation reset, clocked with unknown inputs");
    cal_out = 1'b0;

    // reset with the clock stopped low
    we = 1'b0;
    rst_n = 1'b1;
    repeat (2) pulse();
    #30 rst_n = 1'b0;
    #5 count("reset with the clock stopped");
    count_reads("reset with the clock stopped");

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

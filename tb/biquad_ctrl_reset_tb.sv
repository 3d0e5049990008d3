`timescale 1ns/1ps

// Reset test of biquad_ctrl: counts output bits that are X or Z after each reset.
module biquad_ctrl_reset_tb;

  logic        clk;
  logic        rst_n;
  logic        we;
  logic [1:0]  addr;
  logic [11:0] wdata;
  logic        rng;
  logic [7:0]  man;
  logic [2:0]  exp;
  logic        sat;
  logic        pd;

  biquad_ctrl dut (.clk, .rst_n, .we, .addr, .wdata, .rng, .man, .exp, .sat, .pd);

  int unknown = 0;
  int samples = 0;

  task automatic count(input string what);
    logic [13:0] outputs;
    int bits;
    outputs = {rng, man, exp, sat, pd};
    bits = 0;
    foreach (outputs[index])
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) bits++;
    samples++;
    unknown += bits;
    if (bits != 0) $display("unknown outputs %s at %0t: rng %b man %b exp %b sat %b pd %b", what, $time, rng, man, exp, sat, pd);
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

    // clock running in reset with unknown inputs
    repeat (3) pulse();
    count("in reset with the clock running");

    // released, idle
    we = 1'b0;
    addr = 2'd0;
    wdata = 12'd0;
    #20 rst_n = 1'b1;
    #10 count("after release, before any clock edge");
    repeat (3) pulse();
    count("after release, clocked");

    // reset in mid-operation, powered down, clock high
    we = 1'b1;
    addr = 2'd0;
    wdata = {5'd0, 1'b1, 6'd63};
    pulse();
    addr = 2'd3;
    wdata = 12'd1;
    pulse();
    addr = 2'd2;
    wdata = {5'd15, 7'd5};
    #40 clk = 1'b1;
    #20 rst_n = 1'b0;
    #5 count("mid-operation reset, clock high");
    #25 clk = 1'b0;
    we = 1'bx;
    addr = 2'bx;
    wdata = 12'bx;
    repeat (2) pulse();
    count("mid-operation reset, clocked with unknown inputs");

    // reset with the clock stopped low
    we = 1'b0;
    rst_n = 1'b1;
    repeat (2) pulse();
    #30 rst_n = 1'b0;
    #5 count("reset with the clock stopped");

    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

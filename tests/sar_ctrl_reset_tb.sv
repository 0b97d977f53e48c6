//------------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv    Reset test of sar_ctrl from unknown state
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam real HALF = 100.0;

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       pd;
  logic       cmp;
  logic       trk;
  logic       smp;
  logic       sleep;
  logic       drv_en;
  logic       cmp_clk;
  logic [7:0] dac;
  logic [7:0] code;
  logic       done;

  sar_ctrl dut (.*);

  // Bit order: trk, smp, sleep, drv_en, cmp_clk, dac[7:0], code[7:0], done.
  // Reset puts the converter to sleep, with the top switch closed.
  localparam int WIDTH = 22;
  localparam logic [WIDTH-1:0] ASLEEP        = 22'h280000;
  localparam logic [WIDTH-1:0] IDLE_TRACKING = 22'h300000;

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int               wrong   = 0;
  int               unknown_count;

  assign outputs = {trk, smp, sleep, drv_en, cmp_clk, dac, code, done};

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  function automatic string bit_name(int index);
    if (index == 21) return "trk";
    if (index == 20) return "smp";
    if (index == 19) return "sleep";
    if (index == 18) return "drv_en";
    if (index == 17) return "cmp_clk";
    if (index >= 9)  return $sformatf("dac[%0d]", index - 9);
    if (index >= 1)  return $sformatf("code[%0d]", index - 1);
    return "done";
  endfunction

  // Unknown bits are collected over every check. With known_only set, only
  // unknowns count, since the conversion itself belongs to the functional test.
  task automatic check(input string moment, input logic [WIDTH-1:0] expected, input bit known_only);
    for (int index = 0; index < WIDTH; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index])
          $display("%s is %b %s", bit_name(index), outputs[index], moment);
        unknown[index] = 1'b1;
      end else if (!known_only && outputs[index] !== expected[index]) begin
        $display("%s is %b %s, expected %b", bit_name(index), outputs[index], moment, expected[index]);
        wrong++;
      end
  endtask

  task automatic half_cycle(input logic level);
    clk = level;
    #(HALF);
  endtask

  //----------------------------------------------------------------------------
  // Sequence
  //----------------------------------------------------------------------------

  initial begin
    // Every input and register starts unknown
    #(37);
    rst_n = 1'b0;
    #(1);
    check("with reset asserted and clk unknown", ASLEEP, 0);

    clk = 1'b1;
    #(50);
    check("in reset with clk high", ASLEEP, 0);

    // Clock runs in reset while start and cmp stay unknown
    repeat (3) begin
      half_cycle(1'b0);
      check("in reset after a falling edge", ASLEEP, 0);
      half_cycle(1'b1);
      check("in reset after a rising edge", ASLEEP, 0);
    end

    // Release in the low phase with start held through reset
    clk   = 1'b0;
    start = 1'b1;
    pd    = 1'b0;
    cmp   = 1'b0;
    #(HALF / 2);
    rst_n = 1'b1;
    #(HALF / 2);
    check("after reset release", ASLEEP, 0);

    // The first rising edge wakes the converter, the second starts c0
    half_cycle(1'b1);
    check("after the first rising edge", IDLE_TRACKING, 0);
    half_cycle(1'b0);
    check("after the first falling edge", IDLE_TRACKING, 0);
    half_cycle(1'b1);
    check("at c0", IDLE_TRACKING, 0);
    half_cycle(1'b0);
    check("at c0.5", IDLE_TRACKING, 0);

    // One conversion with a known comparator pattern
    for (int step = 1; step < 10; step++) begin
      half_cycle(1'b1);
      check("during the first conversion", '0, 1);
      cmp = step[0];
      half_cycle(1'b0);
      check("during the first conversion", '0, 1);
    end

    // Reset during a conversion, with cmp_clk high
    for (int step = 0; step < 14; step++) begin
      half_cycle(1'b1);
      half_cycle(1'b0);
    end
    clk = 1'b1;
    #(HALF / 2);
    rst_n = 1'b0;
    cmp   = 1'bx;
    start = 1'bx;
    #(1);
    check("after reset during a conversion", ASLEEP, 0);
    #(HALF / 2);
    half_cycle(1'b0);
    half_cycle(1'b1);
    check("in the second reset", ASLEEP, 0);

    // Release just after a rising edge, start low
    start = 1'b0;
    cmp   = 1'b1;
    #(1);
    rst_n = 1'b1;
    #(HALF - 1);
    check("after the second release", ASLEEP, 0);
    half_cycle(1'b0);
    half_cycle(1'b1);
    check("after the first rising edge of the second release", IDLE_TRACKING, 0);
    half_cycle(1'b0);
    half_cycle(1'b1);
    check("idle with start low", IDLE_TRACKING, 0);

    unknown_count = $countones(unknown);
    $display("reset_unknowns = %0d", unknown_count);
    if (wrong != 0) begin
      $display("%0d output values differ from reset or idle", wrong);
      $stop;
    end
    $finish(0);
  end

endmodule

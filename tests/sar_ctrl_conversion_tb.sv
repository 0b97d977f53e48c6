//------------------------------------------------------------------------------
// sar_ctrl_conversion_tb.sv    Conversions of sar_ctrl with an ideal comparator
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_conversion_tb;

  localparam real PERIOD = 200.0;
  localparam int  SEED   = 20240;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       pd = 1'b0;
  logic       cmp = 1'b0;
  logic       trk;
  logic       smp;
  logic       sleep;
  logic       drv_en;
  logic       cmp_clk;
  logic [7:0] dac;
  logic [7:0] code;
  logic       done;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // Ideal comparator: keeps the trial bit while the DAC word is at or below the input
  logic [7:0] target;
  always @(posedge cmp_clk)
    cmp <= #(20) (dac <= target);

  int failures = 0;

  task automatic fail(input string text);
    $display("%0.1f ns: %s", $realtime, text);
    failures++;
  endtask

  //----------------------------------------------------------------------------
  // Monitors
  //----------------------------------------------------------------------------

  realtime done_rise = 0, trk_rise = 0, drv_rise = 0;
  int      cmp_edges = 0, conversions = 0;
  logic    check_period = 1'b0;

  always @(posedge done) begin
    if (check_period && $realtime - done_rise != 10 * PERIOD)
      fail($sformatf("done came %0.1f ns after the previous one", $realtime - done_rise));
    if (cmp_edges != 8)
      fail($sformatf("%0d comparator edges in a conversion", cmp_edges));
    done_rise = $realtime;
    cmp_edges = 0;
    conversions++;
  end

  always @(negedge done)
    if (rst_n && $realtime - done_rise != PERIOD)
      fail($sformatf("done was high for %0.1f ns", $realtime - done_rise));

  always @(posedge cmp_clk) begin
    cmp_edges++;
    if (!clk || !drv_en)
      fail("cmp_clk rose outside a comparator cycle");
  end

  always @(code)
    if (rst_n && !done)
      fail("code changed without done");

  // trk clears the word at a rising edge, with the drivers already off
  always @(dac)
    if (clk && drv_en)
      fail("dac changed while clk was high and the drivers were on");

  always @(trk, smp)
    if (rst_n && !sleep && smp !== trk)
      fail("the sampling switches do not follow trk");

  always @(posedge trk) begin
    trk_rise = $realtime;
    if (drv_en)
      fail("trk rose while the drivers were on");
  end

  always @(negedge trk)
    if (!clk)
      fail("trk fell away from a rising clk edge");

  // Sampled 1 ns late, so a gate-level netlist with cell delays passes too
  always @(posedge drv_en) begin
    drv_rise = $realtime;
    #(1);
    if (trk)
      fail("drivers came on while tracking");
    if (dac != 8'h80)
      fail($sformatf("first trial word %h", dac));
  end

  always @(negedge drv_en)
    if (rst_n && $realtime - drv_rise != 8 * PERIOD)
      fail($sformatf("drivers were on for %0.1f ns", $realtime - drv_rise));

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------

  task automatic convert_back_to_back(input logic [7:0] value);
    target = value;
    @(posedge done);
    #(1);
    if (code !== value)
      fail($sformatf("code %h for input %h", code, value));
  endtask

  logic [7:0] corner_values [0:7];
  int         previous;
  int         seed = SEED;

  initial begin
    rst_n = 1'b0;
    corner_values = '{8'h00, 8'h01, 8'h7f, 8'h80, 8'hfe, 8'hff, 8'h55, 8'haa};
    target = $urandom(seed);
    target = 8'h00;
    #(PERIOD * 2.25);
    rst_n = 1'b1;
    #(PERIOD * 2);

    // Back-to-back conversions with start held high
    @(negedge clk);
    start = 1'b1;
    foreach (corner_values[index]) begin
      convert_back_to_back(corner_values[index]);
      check_period = 1'b1;
    end
    repeat (24)
      convert_back_to_back($urandom % 256);
    @(negedge clk);
    start = 1'b0;
    check_period = 1'b0;
    #(PERIOD * 12);

    // One-cycle pulse gives exactly one conversion
    previous = conversions;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    #(PERIOD * 25);
    if (conversions != previous + 1)
      fail($sformatf("a one-cycle start pulse gave %0d conversions", conversions - previous));

    // A pulse during a conversion is ignored
    previous = conversions;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    #(PERIOD * 3);
    start = 1'b1;
    #(PERIOD * 2);
    start = 1'b0;
    #(PERIOD * 25);
    if (conversions != previous + 1)
      fail($sformatf("a start pulse inside a conversion gave %0d conversions", conversions - previous));

    if (!trk)
      fail("idle does not track");

    $display("%0d conversions, %0d failed checks", conversions, failures);
    if (failures != 0)
      $stop;
    $finish(0);
  end

endmodule

//------------------------------------------------------------------------------
// sar_ctrl_model_tb.sv    Self-checking sar_ctrl bench around the ricsar model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_model_tb;

  localparam real     PERIOD        = 200.0;
  localparam real     VREFL         = 0.4;
  localparam real     VREFH         = 1.4;
  localparam real     LSB           = (VREFH - VREFL) / 256;
  localparam int      INPUT_SEED    = 4099;
  localparam int      RANDOM_INPUTS = 48;
  localparam realtime TIME_LIMIT    = 4.0e6;
  localparam int      SHOWN         = 20;

  // Trim code 3 brings the 3 mV vos0 of the typical parameter file to 0.17 mV,
  // so the check against the ideal code can hold to one code.
  localparam int TRIM_CODE = 3;

  real               vin = 0.9;
  logic              clk = 1'b0;
  logic              rst_n;
  logic              start = 1'b0;
  logic              pd = 1'b0;
  logic signed [6:0] trim = TRIM_CODE;
  logic [7:0]        code;
  logic              done;

  ricsar_model dut (.*);

  // A stopped clock stays low
  bit clock_running = 1'b1;

  always #(PERIOD / 2) clk = clock_running ? ~clk : 1'b0;

  logic       trk, smp, sleep, drv_en, cmp_clk, decision;
  logic [7:0] dac;

  assign trk      = dut.trk;
  assign smp      = dut.smp;
  assign sleep    = dut.sleep;
  assign drv_en   = dut.drv_en;
  assign cmp_clk  = dut.cmp_clk;
  assign dac      = dut.dac;
  assign decision = dut.decision;

  // Bit order: trk, smp, sleep, drv_en, cmp_clk, dac[7:0], code[7:0], done.
  // Asleep, only the top switch is closed.
  localparam logic [21:0] ASLEEP        = 22'h280000;
  localparam logic [21:0] IDLE_TRACKING = 22'h300000;

  logic [21:0] outputs;
  assign outputs = {trk, smp, sleep, drv_en, cmp_clk, dac, code, done};

  //----------------------------------------------------------------------------
  // Checks
  //----------------------------------------------------------------------------

  int failures = 0, checks = 0, conversions = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= SHOWN)
      $display("%0.1f ns: %s", $realtime, text);
  endtask

  // An unknown condition reads as 0, so it fails
  task automatic check(input bit holds, input string text);
    checks++;
    if (!holds)
      fail(text);
  endtask

  task automatic check_outputs(input logic [21:0] expected, input string moment);
    check(outputs === expected, $sformatf("outputs %b %s, expected %b", outputs, moment, expected));
  endtask

  function automatic int ideal_code(input real volts);
    real steps = $floor((volts - VREFL) / LSB);
    if (steps < 0)
      return 0;
    if (steps > 255)
      return 255;
    return int'(steps);
  endfunction

  //----------------------------------------------------------------------------
  // Conversion monitor
  //----------------------------------------------------------------------------
  // The expected code is built from the model's own decisions, bit 7 first,
  // and every trial word is checked at its comparator edge.

  logic       converting = 1'b0;
  logic [7:0] trial_word;
  int         cmp_edges;
  realtime    sampled_at, done_rise;
  real        vin_sampled;

  always @(negedge trk) if (rst_n) begin
    check(!converting, "sampled again before done");
    converting  = 1'b1;
    sampled_at  = $realtime;
    vin_sampled = vin;
    trial_word  = 8'h80;
    cmp_edges   = 0;
  end

  always @(negedge rst_n)
    converting = 1'b0;

  // sleep rising during a conversion aborts it. The comparator may still fire
  // at that edge, drv_en falls half a cycle later and done never follows.
  int      aborts = 0;
  realtime aborted_at = -1.0;

  always @(posedge sleep) if (rst_n && converting) begin
    converting = 1'b0;
    aborted_at = $realtime;
    aborts++;
  end

  always @(posedge cmp_clk) begin
    check(converting && cmp_edges < 8, "comparator edge outside a conversion");
    check($realtime - sampled_at == (cmp_edges + 1) * PERIOD,
          $sformatf("comparator edge %0d came %0.1f ns after sampling", cmp_edges + 1, $realtime - sampled_at));
    check(drv_en === 1'b1, "comparator edge with the drivers off");
    check(dac === trial_word, $sformatf("trial word %b, expected %b", dac, trial_word));

    // The model decides in the same time step
    #(1);
    if (cmp_edges < 8) begin
      trial_word[7 - cmp_edges] = decision;
      if (cmp_edges < 7)
        trial_word[6 - cmp_edges] = 1'b1;
    end
    cmp_edges++;
  end

  always @(posedge drv_en)
    check(converting && $realtime - sampled_at == PERIOD / 2,
          $sformatf("drivers came on %0.1f ns after sampling", $realtime - sampled_at));

  always @(negedge drv_en) if (rst_n)
    if (converting)
      check($realtime - sampled_at == 8.5 * PERIOD,
            $sformatf("drivers went off %0.1f ns after sampling", $realtime - sampled_at));
    else
      check($realtime == aborted_at + PERIOD / 2,
            $sformatf("drivers went off %0.1f ns after an abort", $realtime - aborted_at));

  always @(posedge done) begin
    int ideal, error;
    done_rise = $realtime;
    #(1);
    ideal = ideal_code(vin_sampled);
    error = int'(code) - ideal;
    check(converting, "done without a conversion");
    check(done_rise - sampled_at == 8.5 * PERIOD, $sformatf("done came %0.1f ns after sampling", done_rise - sampled_at));
    check(cmp_edges == 8, $sformatf("%0d comparator edges in a conversion", cmp_edges));
    check(code === trial_word, $sformatf("code %0d, the decisions give %0d", code, trial_word));
    check(error >= -1 && error <= 1, $sformatf("code %0d for %0.4f V, ideal %0d", code, vin_sampled, ideal));
    converting = 1'b0;
    conversions++;
  end

  always @(negedge done) if (rst_n)
    check($realtime - done_rise == PERIOD, $sformatf("done was high for %0.1f ns", $realtime - done_rise));

  // A conversion that stops before done
  always @(posedge clk)
    if (converting && $realtime - sampled_at > 9 * PERIOD) begin
      fail("a conversion never finished");
      converting = 1'b0;
    end

  always @(code) if (rst_n) begin
    #(1);
    check(done === 1'b1, "code changed without done");
  end

  // Unknowns after the first reset, just after every clock edge
  logic reset_seen = 1'b0;

  always @(clk) if (reset_seen) begin
    #(1);
    check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
  end

  // Asleep from the falling edge after sleep rose: only the top switch closed,
  // the drivers and the comparator off, no done
  realtime sleep_rose = 0;

  always @(posedge sleep)
    sleep_rose = $realtime;

  task automatic check_asleep(input string moment);
    check(trk === 1'b1 && smp === 1'b0 && drv_en === 1'b0 && cmp_clk === 1'b0 && done === 1'b0,
          $sformatf("outputs %b %s", outputs, moment));
  endtask

  always @(clk) if (reset_seen) begin
    #(1);
    if (rst_n && sleep && $realtime - 1 >= sleep_rose + PERIOD / 2)
      check_asleep("asleep");
  end

  //----------------------------------------------------------------------------
  // Stimulus
  //----------------------------------------------------------------------------

  // Starts at a falling edge, so the pulse covers exactly that many rising edges
  task automatic pulse_start(input int cycles);
    @(negedge clk);
    start = 1'b1;
    repeat (cycles) @(negedge clk);
    start = 1'b0;
  endtask

  // A pulse on start, or on pd, in the high phase and one in the low phase,
  // each covering no edge
  task automatic pulses_between_edges(input bit on_pd);
    repeat (2) begin
      if (clk)
        @(negedge clk);
      else
        @(posedge clk);
      #(PERIOD / 10);
      if (on_pd)
        pd = 1'b1;
      else
        start = 1'b1;
      #(PERIOD * 3 / 10);
      pd    = 1'b0;
      start = 1'b0;
    end
  endtask

  // A conversion started, pd taken at the edge after the given number of
  // falling edges, and the clock stopped low for 2 us, with pd taken low in
  // the middle of that if asked
  task automatic stop_clock_in_conversion(input int falling_edges, input bit pd_falls);
    pulse_start(1);
    repeat (falling_edges) @(negedge clk);
    pd = 1'b1;
    @(posedge clk);
    clock_running = 1'b0;
    #(1000);
    if (pd_falls)
      pd = 1'b0;
    #(1000);
    check_asleep("with the clock stopped");
    check(clk === 1'b0, "the clock did not stop low");
  endtask

  task automatic expect_conversions(input int baseline, input int count, input string what);
    check(conversions - baseline == count, $sformatf("%s gave %0d conversions", what, conversions - baseline));
  endtask

  task automatic report;
    check(conversions > 0, "no conversion was checked");
    $display("%0d conversions, %0d checks", conversions, checks);
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  initial begin
    #(TIME_LIMIT);
    $display("%0.1f ns: time-out, the sequence did not finish", $realtime);
    failures++;
    report();
  end

  real     inputs [$];
  int      seed = INPUT_SEED;
  int      baseline;
  realtime previous_done, release_edge;

  initial begin
    inputs = '{0.4, 1.4, 0.3, 1.5, 0.5, 0.65, 0.9, 1.1234, 1.35};
    repeat (RANDOM_INPUTS)
      inputs.push_back(VREFL + $dist_uniform(seed, 0, 99_999) * 1.0e-5);

    // Reset from unknown state, released in the low phase
    #(PERIOD / 4);
    rst_n      = 1'b0;
    reset_seen = 1'b1;
    #(1);
    check_outputs(ASLEEP, "with reset asserted");
    repeat (3) @(negedge clk);
    check_outputs(ASLEEP, "in reset");
    #(PERIOD / 4);
    rst_n = 1'b1;
    @(posedge clk);
    #(1);
    check_outputs(IDLE_TRACKING, "after the first rising edge");
    repeat (2) @(posedge clk);

    // Start held high, vin moves while c9 is low
    baseline = conversions;
    vin = inputs[0];
    @(negedge clk);
    start = 1'b1;
    foreach (inputs[index]) begin
      @(posedge done);
      if (index > 0)
        check($realtime - previous_done == 10 * PERIOD,
              $sformatf("done came %0.1f ns after the previous one", $realtime - previous_done));
      previous_done = $realtime;
      #(2);
      if (inputs[index] <= VREFL)
        check(code === 8'd0, $sformatf("code %0d for %0.3f V", code, inputs[index]));
      if (inputs[index] >= VREFH)
        check(code === 8'd255, $sformatf("code %0d for %0.3f V", code, inputs[index]));
      if (index + 1 < inputs.size())
        vin = inputs[index + 1];
      else
        start = 1'b0;
    end
    repeat (12) @(negedge clk);
    expect_conversions(baseline, inputs.size(), "start held high");

    // One-cycle pulse
    baseline = conversions;
    vin = 0.777;
    pulse_start(1);
    repeat (20) @(negedge clk);
    expect_conversions(baseline, 1, "a one-cycle start pulse");

    // Pulses between edges, one in each phase
    baseline = conversions;
    pulses_between_edges(1'b0);
    repeat (15) @(negedge clk);
    expect_conversions(baseline, 0, "start pulses between edges");

    // Start during a conversion, over the edges that begin c3, c4 and c9
    baseline = conversions;
    vin = 1.05;
    pulse_start(1);
    @(negedge clk);
    pulse_start(2);
    repeat (3) @(negedge clk);
    pulse_start(1);
    repeat (20) @(negedge clk);
    expect_conversions(baseline, 1, "start pulses during a conversion");

    // Reset in c5 with cmp_clk high
    vin = 1.0;
    pulse_start(1);
    repeat (5) @(posedge clk);
    #(PERIOD / 4);
    check(cmp_clk === 1'b1, "reset test missed the comparator phase");
    rst_n = 1'b0;
    #(1);
    check_outputs(ASLEEP, "just after reset in c5");
    repeat (2) @(negedge clk);
    #(1);
    check_outputs(ASLEEP, "in reset");
    #(PERIOD / 4);
    rst_n = 1'b1;
    @(posedge clk);
    #(1);
    check_outputs(IDLE_TRACKING, "after the first rising edge");

    baseline = conversions;
    vin = 0.55;
    pulse_start(1);
    repeat (20) @(negedge clk);
    expect_conversions(baseline, 1, "the first start after reset");

    // Reset in c7 of the second of two back-to-back conversions, start still high
    baseline = conversions;
    vin = 1.2;
    @(negedge clk);
    start = 1'b1;
    @(posedge done);
    #(2);
    vin = 0.42;
    repeat (8) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(1);
    check_outputs(ASLEEP, "just after reset in c7");
    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    @(posedge clk);
    release_edge = $realtime;
    #(1);
    check_outputs(IDLE_TRACKING, "after the first rising edge with start high");
    vin = 0.95;
    @(negedge trk);
    check($realtime - release_edge == 2 * PERIOD,
          $sformatf("sampling came %0.1f ns after the first edge out of reset", $realtime - release_edge));
    @(posedge done);
    #(2);
    start = 1'b0;
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 2, "start held through reset");

    // pd taken at the edge that begins each cycle of a conversion, c0 to c9,
    // and at the edge after c9, then a conversion after pd falls. Only the
    // conversion that had finished raises done.
    for (int cycle = 0; cycle <= 10; cycle++) begin
      baseline = conversions;
      vin = 0.43 + 0.09 * cycle;
      @(negedge clk);
      start = 1'b1;
      for (int step = 0; step < cycle; step++) begin
        @(negedge clk);
        start = 1'b0;
      end
      pd = 1'b1;
      @(negedge clk);
      start = 1'b0;
      repeat (3) @(negedge clk);
      pd = 1'b0;
      repeat (3) @(negedge clk);
      expect_conversions(baseline, cycle == 10 ? 1 : 0, $sformatf("pd taken at the edge that begins c%0d", cycle));

      baseline = conversions;
      vin = 1.37 - 0.09 * cycle;
      pulse_start(1);
      repeat (12) @(negedge clk);
      expect_conversions(baseline, 1, $sformatf("the first start after pd in c%0d", cycle));
    end

    // Sampling comes two cycles after the edge that takes pd low, with start
    // already high
    baseline = conversions;
    vin = 0.66;
    @(negedge clk);
    pd = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b1;
    pd    = 1'b0;
    @(posedge clk);
    release_edge = $realtime;
    @(negedge trk);
    check($realtime - release_edge == 2 * PERIOD,
          $sformatf("sampling came %0.1f ns after the edge that took pd low", $realtime - release_edge));
    @(negedge clk);
    start = 1'b0;
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "a start held while pd falls");

    // pd held for one edge in c3 of back-to-back conversions: the conversion
    // is lost, the next one follows when the converter has woken
    baseline = conversions;
    vin = 1.11;
    @(negedge clk);
    start = 1'b1;
    repeat (3) @(negedge clk);
    pd = 1'b1;
    @(negedge clk);
    pd = 1'b0;
    @(posedge done);
    #(2);
    start = 1'b0;
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "a one-edge pd in c3 with start held");

    // pd pulses between edges, one in each phase, during a conversion
    baseline = conversions;
    vin = 0.88;
    pulse_start(1);
    pulses_between_edges(1'b1);
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "pd pulses between edges");

    // pd taken in c4, the clock stopped low for 2 us, then started again with
    // pd high for two cycles before it falls
    baseline = conversions;
    vin = 0.61;
    stop_clock_in_conversion(3, 1'b0);
    clock_running = 1'b1;
    repeat (2) @(negedge clk);
    pd = 1'b0;
    repeat (3) @(negedge clk);
    expect_conversions(baseline, 0, "pd in c4 with the clock stopped");
    vin = 1.29;
    pulse_start(1);
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "the first start after the clock stopped in pd");

    // The same in c6, with pd taken low while the clock is stopped
    baseline = conversions;
    vin = 0.97;
    stop_clock_in_conversion(5, 1'b1);
    // The converter wakes one edge later than with the clock running, and a
    // start held high is taken as soon as it is awake
    clock_running = 1'b1;
    vin = 0.71;
    @(posedge clk);
    release_edge = $realtime;
    @(negedge clk);
    start = 1'b1;
    @(negedge trk);
    check($realtime - release_edge == 3 * PERIOD,
          $sformatf("sampling came %0.1f ns after the clock restarted", $realtime - release_edge));
    @(negedge clk);
    start = 1'b0;
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "a start held as the clock restarts after pd fell");

    // Reset with pd high, released and held asleep, then woken
    @(negedge clk);
    pd = 1'b1;
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(1);
    check_outputs(ASLEEP, "in reset with pd high");
    repeat (2) @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #(1);
    check_outputs(ASLEEP, "after reset with pd high");
    baseline = conversions;
    @(negedge clk);
    pd = 1'b0;
    vin = 1.02;
    repeat (2) @(negedge clk);
    pulse_start(1);
    repeat (12) @(negedge clk);
    expect_conversions(baseline, 1, "the first start after reset with pd high");

    // pd taken at the edges that begin c0 and c1 keeps the top switch closed,
    // so those conversions never sample and are not counted as aborted
    check(aborts == 11, $sformatf("%0d sampled conversions were aborted, not 11", aborts));
    check(trk === 1'b1, "idle does not track");
    report();
  end

endmodule

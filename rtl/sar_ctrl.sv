//------------------------------------------------------------------------------
// sar_ctrl.sv    Successive-approximation controller of ricsar
//------------------------------------------------------------------------------

// The sequencer (busy, phase) runs on rising clk and reads only itself, start
// and sleep. The datapath (dac, code, done, drv_en) runs on falling clk and
// decodes the sequencer half a cycle after it moved, so every path between the
// two halves has 100 ns.
//
// Start handling:
//   - start is sampled on rising clk in idle and in the last cycle c9 only, and
//     it reaches only the busy flip-flop, so a late start edge delays a
//     conversion by one cycle instead of corrupting the sequence.
//   - A one-cycle pulse seen at one rising edge in idle gives one conversion.
//     A pulse that covers no rising edge is missed, and so is a start while
//     the converter sleeps.
//   - start rising during a conversion is not stored. If it is still high at
//     the last rising edge of c9 the next conversion follows at once.
//
// Power-down:
//   - pd reaches only the sleep flip-flop, like start. sleep turns the
//     comparator's bias off, holds the top switch closed and the sampling
//     switches open, and blocks the datapath at the next falling edge, so an
//     aborted conversion never raises done or loads code. The sequencer aborts
//     at the next rising edge.
//   - Reset puts the converter to sleep. sleep falls only while tracking, and
//     tracking never moves at that edge, so the top and sampling switch
//     controls, tracking | sleep and tracking & ~sleep, cannot glitch then.
//     sleep rises at clk, before the sequencer's gated clock can move
//     tracking, so they cannot glitch when it rises either.
//   - After reset with start held, sleep falls at the first edge and c0 begins
//     at the second, as after pd is taken low, so the comparator's bias has
//     three cycles to restart before its first decision.
//
// Clocks:
//   - The kit's integrated clock gates stop every clock but the sleep
//     flip-flop's while asleep, and clock each half of the SAR register only
//     in the cycles that set or decide its bits and the code register only
//     when it loads. Tracking clears the SAR register asynchronously, so it
//     needs no clock to return to zero.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       pd,
  input  logic       cmp,
  output logic       trk,
  output logic       smp,
  output logic       sleep,
  output logic       drv_en,
  output logic       cmp_clk,
  output logic [7:0] dac,
  output logic [7:0] code,
  output logic       done
);

  logic       clk_seq, clk_data;
  logic       tracking, busy, sleep_seen;
  logic [4:0] phase;
  logic [9:0] cycle;

  //----------------------------------------------------------------------------
  // Clock tree
  //----------------------------------------------------------------------------
  // Asleep, with the sequencer settled, only the sleep flip-flop and the
  // sequencer's clock gate see clk. They take it straight from the pin, about
  // 6 fF, because a buffer would draw more than it saves. The sequencer's
  // clock runs in reset, so that the datapath's clock gates, whose latches
  // have no reset, take their enable before reset ends.

  logic seq_enable;

  assign seq_enable = !rst_n || !sleep || !tracking || busy;

  sky130_fd_sc_hd__dlclkp_1  seq_gate    (.CLK(clk), .GATE(seq_enable), .GCLK(clk_seq));
  sky130_fd_sc_hd__clkinv_1  data_invert (.A(clk_seq), .Y(clk_data));

  //----------------------------------------------------------------------------
  // Sleep
  //----------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sleep <= 1'b1;
    else
      sleep <= pd || (sleep && !tracking);

  // The sequencer's clock comes through the gate, later than clk, so the
  // sleep flip-flop reaches it through a buffer to hold its old value at the
  // edge that changes it. The kit's delay cells are not used, because with
  // their input high they draw about 47 nA at ss_cold in ngspice, as much as
  // the whole standby budget.
  sky130_fd_sc_hd__buf_1 sleep_delay (.A(sleep), .X(sleep_seen));

  assign trk = tracking || sleep;
  assign smp = tracking && !sleep;

  //----------------------------------------------------------------------------
  // Sequencer, rising clk
  //----------------------------------------------------------------------------
  // The cycle count is a five-bit Johnson counter, c0 to c9 as 00000, 00001,
  // 00011 to 11111, then 11110 to 10000, so one bit moves a cycle and every
  // cycle decodes from two bits without glitches.
  //
  // The count rests at c0 in reset, sleep and idle, where busy is low, so
  // tracking is the decode of c0, free of glitches like every other.

  assign cycle[0] = !phase[0] && !phase[4];
  assign cycle[5] = phase[4] && phase[0];
  for (genvar index = 1; index < 5; index++) begin : johnson_decode
    assign cycle[index]     = phase[index - 1] && !phase[index];
    assign cycle[index + 5] = !phase[index - 1] && phase[index];
  end

  assign tracking = cycle[0];

  always_ff @(posedge clk_seq or negedge rst_n)
    if (!rst_n) begin
      busy  <= 1'b0;
      phase <= '0;
    end else if (sleep_seen) begin
      busy  <= 1'b0;
      phase <= '0;
    end else if (!busy) begin
      busy <= start;
    end else begin
      phase <= {phase[3:0], !phase[4]};
      if (cycle[9])
        busy <= start;
    end

  //----------------------------------------------------------------------------
  // Datapath, falling clk
  //----------------------------------------------------------------------------
  // In cycle ck the falling edge registers the decision on bit 9-k and sets
  // the trial bit 8-k. The word is held through c9, so the code flip-flops'
  // D inputs are still just after the edge that loads them, and tracking
  // clears it, so only dac7 and drv_en rise together at 1.5T.
  //
  // The upper half of the word is clocked only in c1 to c5 (phase[0] high)
  // and the lower half only in c5 to c9 (phase[4] high). A clock gate for
  // each bit would cost more than the flip-flop it stops: the kit's gate
  // takes a 4.15 fF clock pin and its latch toggles with every clock.

  logic       awake, trial, last;
  logic       upper_clk, lower_clk, code_clk;
  logic       clear_n;
  logic [7:0] dac_next;

  assign awake = busy && !sleep;
  assign trial = awake && !cycle[0] && !cycle[9];
  assign last  = awake && cycle[9];

  sky130_fd_sc_hd__dlclkp_1 upper_gate (.CLK(clk_data), .GATE(awake && phase[0]), .GCLK(upper_clk));
  sky130_fd_sc_hd__dlclkp_1 lower_gate (.CLK(clk_data), .GATE(awake && phase[4]), .GCLK(lower_clk));

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (cycle[8 - bit_index])
        dac_next[bit_index] = 1'b1;
      else if (cycle[9 - bit_index])
        dac_next[bit_index] = cmp;
      else
        dac_next[bit_index] = dac[bit_index];

  assign clear_n = rst_n && !tracking;

  always_ff @(posedge upper_clk or negedge clear_n)
    if (!clear_n)
      dac[7:4] <= '0;
    else
      dac[7:4] <= dac_next[7:4];

  always_ff @(posedge lower_clk or negedge clear_n)
    if (!clear_n)
      dac[3:0] <= '0;
    else
      dac[3:0] <= dac_next[3:0];

  always_ff @(posedge clk_data or negedge rst_n)
    if (!rst_n)
      done <= 1'b0;
    else
      done <= last;

  // The code register is clocked only when it loads
  sky130_fd_sc_hd__dlclkp_1 code_gate (.CLK(clk_data), .GATE(last), .GCLK(code_clk));

  always_ff @(posedge code_clk or negedge rst_n)
    if (!rst_n)
      code <= '0;
    else
      code <= {dac[7:1], cmp};

  //----------------------------------------------------------------------------
  // Comparator clock
  //----------------------------------------------------------------------------
  // The drivers and the comparator are enabled together. drv_en is a latch
  // open while clk is low: trial is steady then, so it moves once, at the
  // falling edge, as a flip-flop would, and it rises only after the gated
  // clock has fallen, so the AND gate cannot leave a runt pulse on cmp_clk at
  // 1.5T. The kit's latch with reset keeps cmp_clk low in reset whatever clk
  // does, which the kit's clock gate, without a reset, would not.

  sky130_fd_sc_hd__dlrtp_1 drive_latch (.D(trial), .GATE(clk_data), .RESET_B(rst_n), .Q(drv_en));

  assign cmp_clk = clk_seq & drv_en;

endmodule

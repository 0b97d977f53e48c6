//------------------------------------------------------------------------------
// sar_ctrl.sv    Successive-approximation controller of ricsar
//------------------------------------------------------------------------------

// The sequencer (trk, busy, count) runs on rising clk and reads only itself
// and start. The datapath (dac, code, done, drv_en) runs on falling clk and
// decodes the sequencer half a cycle after it moved, so every path between the
// two halves has 100 ns.
//
// Start handling:
//   - start is sampled on rising clk in idle and in the last cycle c9 only, and
//     it reaches only the busy flip-flop, so a late start edge delays a
//     conversion by one cycle instead of corrupting the sequence.
//   - A one-cycle pulse seen at one rising edge in idle gives one conversion.
//     A pulse that covers no rising edge is missed.
//   - start rising during a conversion is not stored. If it is still high at
//     the last rising edge of c9 the next conversion follows at once.
//   - After reset the first rising edge only moves trk to 1 (idle), whatever
//     start is, so start held through reset begins c0 on the second edge. That
//     edge changes a single flip-flop, so a reset release close to a rising
//     edge only delays idle by one cycle.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic       trk,
  output logic       drv_en,
  output logic       cmp_clk,
  output logic [7:0] dac,
  output logic [7:0] code,
  output logic       done
);

  localparam logic [3:0] LAST = 4'd9;

  logic       busy;
  logic [3:0] count;
  logic       cmp_gate;

  //----------------------------------------------------------------------------
  // Sequencer, rising clk
  //----------------------------------------------------------------------------
  // Reset state: trk = 0, busy = 0. Idle: trk = 1, busy = 0.
  // Conversion: busy = 1, count = 0 to 9 for c0 to c9, trk = 1 in c0 only.

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trk   <= 1'b0;
      busy  <= 1'b0;
      count <= 4'd0;
    end else if (!busy) begin
      trk  <= 1'b1;
      busy <= trk & start;
    end else if (count == LAST) begin
      trk   <= 1'b1;
      busy  <= start;
      count <= 4'd0;
    end else begin
      trk   <= 1'b0;
      count <= count + 4'd1;
    end

  //----------------------------------------------------------------------------
  // Datapath, falling clk
  //----------------------------------------------------------------------------
  // In cycle ck the falling edge registers the decision on bit 9-k and sets
  // the trial bit 8-k. The word is held through c9 and cleared in idle and c0,
  // so only dac7 and drv_en rise together at 1.5T. Holding it at 9.5T keeps
  // the code flip-flops' D inputs still just after the edge that loads them.

  logic       trial;
  logic       last;
  logic [7:0] dac_next;

  assign trial = busy && count != 4'd0 && count < LAST;
  assign last  = busy && count == LAST;

  always_comb begin
    dac_next = last ? dac : '0;
    if (trial)
      for (int bit_index = 0; bit_index < 8; bit_index++) begin
        if (bit_index > 8 - count)
          dac_next[bit_index] = dac[bit_index];
        if (bit_index == 9 - count)
          dac_next[bit_index] = cmp;
        if (bit_index == 8 - count)
          dac_next[bit_index] = 1'b1;
      end
  end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      dac    <= '0;
      code   <= '0;
      done   <= 1'b0;
      drv_en <= 1'b0;
    end else begin
      dac    <= dac_next;
      drv_en <= trial;
      done   <= last;
      if (last)
        code <= {dac[7:1], cmp};
    end

  //----------------------------------------------------------------------------
  // Comparator clock gate
  //----------------------------------------------------------------------------
  // The comparator is enabled exactly while the drivers are. The enable passes
  // a latch that is open only while clk is low, because a flip-flop output fed
  // straight into the AND gate rises while a 1 ns clock edge is still falling
  // and could leave a runt pulse on cmp_clk at 1.5T.

  always_latch
    if (!rst_n)
      cmp_gate = 1'b0;
    else if (!clk)
      cmp_gate = drv_en;

  assign cmp_clk = clk & cmp_gate;

endmodule

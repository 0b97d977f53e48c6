Total power, attempt 2: Johnson count and gated halves
======================================================

Row total_power (at most 11 uW at tt from vdd and the references in the
converter run at 500 kS/s).

Change
   The cycle count became a five-bit Johnson counter, which moves one bit a
   cycle and decodes every cycle from two bits. Each half of the SAR register
   is clocked only in the five cycles that set or decide its bits, the code
   register only when it loads, tracking is decoded from the count, and clk
   goes straight to the sleep flip-flop and the sequencer's clock gate.

Run
   ``signoff sim signoff/ricsar.toml converter --corner tt``, the converter
   with a supply source for each block.

Result
   12.16 uW in all: controller 4.007 uW, comparator 5.987 uW, vrefh
   1.629 uW, sampling switch 0.339 uW, drivers 0.191 uW and top switch
   0.008 uW. Missed.

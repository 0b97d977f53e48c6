Total power, attempt 3: drv_en from the comparator's enable latch
=================================================================

Row total_power (at most 11 uW at tt from vdd and the references in the
converter run at 500 kS/s).

Change
   On top of attempt 2, drv_en is the latch that enables the comparator's
   clock, open while clk is low, instead of a flip-flop of its own, which
   takes one more element off the clock.

Run
   ``signoff sim signoff/ricsar.toml converter --corner tt``.

Result
   12.02 uW in all: controller 3.852 uW, comparator 5.994 uW, vrefh
   1.639 uW, sampling switch 0.339 uW, drivers 0.189 uW and top switch
   0.008 uW. Missed.

Analysis
   Without the controller the converter draws 8.17 uW, so 11 uW leaves
   2.83 uW for it. In the gate-level bench at tt (design note 39), the
   flip-flops, latches and clock gates of attempt 2 drew 2.97 uW of its
   4.17 uW, most of it in the elements that see every clock. The
   comparator's 1.55 pJ a decision is the other large part, and its own row
   of 1.3 pJ is already out of reach after three attempts; scaled to 1.3 pJ
   its 5.99 uW would be about 5.04 uW, and the total about 11.1 uW with this
   controller. The row stays open until the comparator is redrawn compactly,
   with its wiring and trim units shortened together.

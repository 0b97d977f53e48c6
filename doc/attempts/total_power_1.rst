Total power, attempt 1: a clock gate for each SAR bit
=====================================================

Row total_power (at most 11 uW at tt from vdd and the references in the
converter run at 500 kS/s). Before this issue's controller the converter
drew 14.76 uW at tt, 5.69 uW of it in the controller and 5.90 uW in the
comparator.

Change
   Each SAR register bit clocked through a kit clock gate of its own, only
   in its trial and decision cycles, and the code register through one more,
   with the controller's binary cycle count kept.

Run
   The gate-level controller alone in benches/sar_ctrl_gates.sp at tt, each
   cell class on a supply of its own (run outside CI, outputs not kept).

Result
   5.77 uW for the controller, against 5.89 uW for the ungated one in the
   same bench: a gate costs more than the bit it stops (design note 39). The
   converter was not run with it, since the controller alone saved 0.12 uW.
   Missed, and replaced by attempt 2.

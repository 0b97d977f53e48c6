Comparator energy, attempt 3: bias source halved
================================================

Row comparator_energy (at most 1.3 pJ a decision at tt, from the comparator's
own supply over eight alternating decisions).

Change
   The bias source's pfet replaced by two 20 um long
   pfets in series, which halves the bias branch's current, on a scratch copy
   of the comparator's netlist.

Run
   The comparator_energy deck at tt on that copy (outputs not kept).

Result
   1.617 pJ, higher than either shorter unit gave, for a reason not
   analysed: missed, and undone.

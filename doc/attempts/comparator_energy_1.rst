Comparator energy, attempt 1: trim units 0.30 um long
=====================================================

Row comparator_energy (at most 1.3 pJ a decision at tt, from the comparator's
own supply over eight alternating decisions).

Change
   The trim bank's units and edge dummies shortened from 0.35 to 0.30 um, on
   the schematic comparator, which lowers the off and on capacitance on dp and
   dn and with it Csum.

Run
   The comparator_energy deck at tt on a scratch copy of the comparator's
   netlist with the shorter units (outputs not kept).

Result
   1.587 pJ, from 1.665 pJ with 0.35 um units: missed. The reach at ss_cold
   fell to 45.06 mV in the trim deck's run of the same copy.

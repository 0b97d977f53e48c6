Comparator energy, attempt 2: trim units 0.28 um long, comparator redrawn
=========================================================================

Row comparator_energy (at most 1.3 pJ a decision at tt, from the comparator's
own supply over eight alternating decisions).

Change
   The trim bank's units and edge dummies 0.28 um long (cells/trim_bank.spice),
   and the comparator redrawn for them (layout/comparator.tcl).

Run
   ``signoff sim signoff/ricsar.toml comparator_energy --corner tt`` on the
   extracted comparator of commit e44994f, and the comparator_energy bench in
   the CI run of that commit.

Result
   1.545 pJ (1.555 pJ on the schematic): missed. The reach at ss_cold fell to
   43.56 mV, against the specification's 40 mV, so the units cannot shrink much
   further.

..
   ---------------------------------------------------------------------------
   design_notes.rst    Design failures met on the way, with cause and fix
   ---------------------------------------------------------------------------

=====================
ricsar design notes
=====================

Each note is a failure that a simulation or a test showed while the converter
was built, its cause and the fix. Notes 1 to 11 come from the first cut, and
every figure in them is from a simulation of the schematic at the corner
named. Notes 1 to 9 come from single-bench runs made while designing
(``signoff sim signoff/ricsar.toml BENCH --corner C``, or a bench's deck run
by hand in ngspice), whose outputs are not kept; notes 10 and 11 name the CI
run that showed the failure, and say which runs outside CI found the cause.
From note 12 on, each note names the runs it quotes and whether they
simulated the schematic or the extracted comparator. Notes 24 to 26 come from
the model bench, whose DNL figures are the model's, with parameters measured
on the extracted comparator and the schematics.

1 Sampling switch dead zone at ss_cold
======================================

Failure
   The sampling switch's on-resistance, run at ss_cold (bench
   sampling_switch_ron), rose steeply for inputs near the middle of the
   range: with standard-threshold devices at 1.7 V and -40 C neither the nfet
   nor the pfet was well on there.

Cause
   At mid-range both devices see a gate drive of about vdd/2 against a
   body-affected threshold close to it.

Fix
   Both devices of each gate are the low-threshold kind, nfet_01v8_lvt and
   pfet_01v8_lvt. The lvt pfet exists only from 0.35 um of length, so its
   width is scaled up (0.6 um a capacitor unit) to hold the array's Ron and its
   spread over vin within the limits at ss_cold.

2 Bit-7 bottom-plate driver too slow at minimum size
====================================================

Failure
   The bottom-plate driver of bit 7, at minimum size, did not settle its 128
   units to within the bench's bound in 60 ns at ss_cold (bench
   bp_driver_settling).

Cause
   The minimum output devices drive 128 x 2 x 2 um of MIM capacitance, a time
   constant far above 60 ns / ln(1000).

Fix
   Output devices sized per bit: wn = 1 um and wp = 2.4 um for bit 7,
   wn = 0.5 um and wp = 1.6 um for bit 6, minimum below (cells/bp_driver.spice
   header).

3 Converter run far over its CPU budget at a 0.5 ns maximum step
================================================================

Failure
   The converter bench's transient (ten conversions, about 20.7 us) took
   88 s of CPU for its first 1.5 us at a 0.5 ns maximum step, about 20 min
   for the whole run, twice the budget of 10 min a corner.

Cause
   The whole top with the gate-level controller takes a few milliseconds a
   time point, and a 0.5 ns cap forces some 41 000 points.

Fix
   The converter's maximum step is 2 ns (37 s for the same 1.5 us). Every
   edge of the clock, reset and input sources is a breakpoint, so the edges
   are still resolved. No run of all ten conversions at 0.5 ns stands beside
   it: the one that was made used the trapezoidal rule and lost the
   controller's state (note 8). The first microsecond with Gear at 2 ns and
   with the trapezoidal rule at 0.5 ns gave the same counter sequence.

4 Trim sweep stopped on a "falling" decision
============================================

Failure
   The trim bench at tt stopped at code -48 with "decision falls from
   38.686 mV to 38.766 mV: not a comparator".

Cause
   The sweep brackets each code's offset within +-40 uV of a guess from the
   code before. A simulated StrongARM's decision is not a clean step: within
   a band of some tens of microvolts it depends on the solver's time points
   (a bisection at 0.5 ns and at 2 ns maximum step gives offsets 0.1 mV
   apart at the same code, with the same step between codes). A bracket
   inside that band can read high at its low end and low at its high end.

Fix
   The search widens such a bracket on both sides until its ends are clear,
   and reports a comparator that works the wrong way round only when the
   decision still falls at the search limit (tests/test_offset_search.py,
   test_threshold_widens_past_a_fuzzy_band). The band's effect on a step
   is well below the 1.4 mV limit and the 0 mV floor.

5 Trim bench over its CPU budget
================================

Failure
   With a forced decision before every measured one, each bisection point was
   a two-cycle transient of about 256 ns and 1.1 s of CPU; 128 codes at four
   to five decisions each came to about 10 min a corner, against 6 min.

Cause
   The forced cycle and the 100 ns reset phase are most of each run.

Fix
   The trim bench measures each point as a one-cycle transient from the
   operating point (about 0.5 s), which is what its rows need: steps and
   reach are differences between codes. The offset bench keeps the forced
   previous decisions of both polarities, where history matters. The
   measured CPU time is in the README.

6 Converter bench lacked the comparator's load cell
===================================================

Failure
   The converter bench's trim search stopped with "unknown subckt ...
   sky130_fd_sc_hd__dfxtp_1".

Cause
   The comparator bench loads its output with a kit flip-flop, and the
   converter bench's cell list named only the converter's own blocks.

Fix
   The converter bench lists sky130_fd_sc_hd__dfxtp_1 among its cells.

7 Offset drift printed the same offset at every temperature
===========================================================

Failure
   The offset bench at tt, nominal, printed drift_cold_mv and drift_hot_mv
   both equal to the 27 C offset (-0.0391 mV), to the last digit.

Cause
   The bench changed the temperature with ngspice's "option temp" followed
   by "reset". The reset parses the deck again, and the corner's ".temp 27"
   put the circuit back at 27 C, so both drift points ran at 27 C.

Fix
   No reset follows the option; an operating point applies it, and the bench
   reads the circuit's temperature back and stops with an error when it
   differs. A bisection at code 40 then gave -39.54 mV at 27 C, -32.34 mV at
   -40 C and -44.27 mV at 85 C.

8 Controller lost a count in the converter run
==============================================

Failure
   The first converter run at tt gave eleven sampling instants against ten
   done pulses, and some conversions lasted nine clock cycles instead of ten.
   A rerun with the controller's counter probed showed count going from 1 to 3
   at the first comparator clock edge of the first and third conversions.
   The controller alone on transistors, with an ideal cmp, counted correctly.

Cause
   Numerical, not logical: the converter deck used ngspice's default
   trapezoidal rule at a 2 ns maximum step, which rang on the logic nodes
   (cmp alternated by +-0.1 V from one time point to the next) and upset a
   counter flip-flop at the busiest edge. The same first microsecond with
   Gear at 2 ns, and with the trapezoidal rule at 0.5 ns, counted 0, 1, 2 as
   it should.

Fix
   The converter deck integrates with Gear, as the comparator benches already
   did. The bench also drops a sampling instant that falls after the last done
   pulse (the eleventh conversion starts before the run ends with start held
   high) and still stops with an error when a done does not follow its
   sampling instant by 8 to 9 periods.

9 Trim reach short at ss_cold
=============================

Failure
   With 4.5 x 4.5 um fixed pfet capacitors on dp and dn, the trim bench gave a
   reach of 39.05 mV at ss_cold (limit at least 40 mV), with the largest step
   1.31 mV at ff_hot (limit at most 1.4 mV) and 1.115 mV at tt.

Cause
   The step is not symmetric about code 0. It rises steadily from 0.91 mV at
   code -64 to 1.31 mV at code 62 at ff_hot, and the same rise was seen with
   inn driven from 50 Ohm instead of the CDAC, so it belongs to the comparator.
   Because inp stays at vcm and inn moves by the offset, the pair's common
   mode falls by half the offset at negative codes and rises at positive ones.
   The tail is a switch in triode, so the pair's current and Id/gm follow the
   common mode, and the negative side, which sets the reach, has the smaller
   steps. The reach at ss_cold and the end step at ff_hot therefore pull in
   opposite directions as the fixed capacitance changes.

Fix
   The fixed pfet capacitors are 4.3 x 4.3 um. Bisections at the end codes
   gave reach and end step for 4.0, 4.2, 4.3 and 4.5 um, and 4.3 um is the
   size that meets both. The trim bench then gave 40.305 mV of reach at
   ss_cold and a largest step of 1.345 mV at ff_hot. Both margins are small
   (0.3 mV and 0.055 mV). A longer tail (0.3 and 0.5 um) was also tried and
   moved the asymmetry by only a few percent, so it was not kept. A tail that
   saturates, as the plan intends, is the lasting fix and is listed as open
   work on the comparator.

10 Best trim code one code off at one tt sample
===============================================

Failure
   In the CI run of commit fcdff77 the offset bench left 0.9547 mV after trim
   at tt sample 16 (limit at most 1 mV, stretch limit 0.5 mV), with a middle
   step of 0.91 mV at tt, where the best code should leave about half a step.
   Both forced histories gave the same 0.9547 mV at the chosen code 5.

Cause
   The search found the sign change of the offset with one-cycle decisions
   (from the operating point, no previous decision) and then measured only
   the two codes beside it after forced decisions. At this sample the
   one-cycle offset sits about one step away from the offset after a forced
   decision of either polarity, so both codes of the pair had the same sign
   after forced decisions and the true best code (6) was never measured.

Fix
   The search (best_code in the offset search module) now checks that the
   history-averaged offsets of the pair have opposite signs and, where they
   do not, walks one code at a time towards the sign change, at most eight
   codes, and stops with an error beyond that. Tests give a comparator whose
   one-cycle offset is 1.5 and 3.4 codes off the forced-history offset, in
   both directions, and one 12.5 codes off, which must fail.

11 Controller raced through at ff_hot
=====================================

Failure
   In the CI run of commit fcdff77 the converter bench stopped with an error
   at ff_hot: 7 sampling instants and 7 done pulses in a run long enough for
   10 conversions, with conversions of 8 to 22 clock cycles. The same run
   converted correctly at tt and ss_cold.

Cause
   Numerical. The controller alone at ff_hot (copies of the sar_ctrl_gates
   deck, then trapezoidal rule at a 0.5 ns maximum step, run by hand in
   ngspice with the counter probed, and copies of the CI run's converter
   deck for the fix) showed busy following the
   clock like a latch and the counter stuck at 0, and with Gear at the
   converter's 2 ns step it ended a conversion two cycles early. The same
   deck counted correctly at ff with 27 C, at tt with 85 C, at ff_hot with a
   0.05 ns maximum step, and at ff_hot with Gear at 2 ns and a truncation
   error tolerance (trtol) of 1, 2, 3 or 4 instead of ngspice's default of 7,
   or a reltol of 1e-4. A single flip-flop of the kit at ff_hot worked at a
   0.1 ns step. With the fast devices of ff_hot, the default tolerance lets
   the time step stay long while a flip-flop's master and slave switch, and
   the solver passes the edge straight through.

Fix
   The converter deck and the sar_ctrl_gates deck integrate with Gear at
   trtol 1. The converter deck at ff_hot then gave the codes
   13, 38, 64, 90, 115, 141, 166, 192, 218, 243 (a 2 ns and a 10 ns maximum
   step gave the same codes), and at tt the same codes as before. At ff_hot
   the run takes about 65 % more time points (28,400 against 17,100), and
   the converter's CPU time in CI roughly doubled (1357 s at tt against
   693 s before); the CPU times of the CI run are in the README. Gear at
   trtol 2 to 4 also counted right on the controller alone, but was not
   tried on the whole converter.

12 Comparator benches held inn through 5 kOhm
=============================================

Failure
   The comparator benches set inn through 5 kOhm on 2.4 pF (12 ns), while
   the top plate floats in the converter. The hold drains about half of the
   comparator's own evaluation kick on inn before the latch decides, so the
   benches measured an offset that the converter does not see. With the
   offset bench at tt, samples 1 and 2, schematic, Gear at trtol 1
   (``signoff sim signoff/ricsar.toml offset --corner tt --samples 2``), the
   5 kOhm hold gave 5.205 and 1.279 mV before trim and codes -6 and -2,
   where a floating inn gives 6.006 and 2.100 mV and codes -7 and -3. The
   code found with the hold is one step off in the converter.

Cause
   A bench that holds a node which floats in use.

Fix
   Every comparator bench (trim, offset, decision and the noise bench's bias
   transient) sets inn's DC level through 1 GOhm on 2.4 pF, a time constant
   of milliseconds, so the kick and a previous decision's residual stay on
   it. The converter's ten codes at tt then all came out ideal (trim code
   -3, largest error 0, the run of note 13), where the CI run of commit
   e9b771e had code -2 and an error of 1 at 0.45 and 0.95 V.

13 Converter run over its CPU budget at trtol 1
===============================================

Failure
   The converter bench took 1281 to 1436 s of CPU a corner in the CI run of
   commit e9b771e, against the plan's 15 min, after the deck moved to trtol 1
   (note 11).

Cause
   trtol 1 makes the solver take about 65 % more time points at ff_hot, and
   the direct solver spends most of the time on the large sparse matrix of
   the CDAC, drivers and the gate-level controller.

Fix
   The converter deck runs Gear at trtol 3 with the KLU solver. On the whole
   converter, schematic, at ff_hot and tt
   (``signoff sim signoff/ricsar.toml converter --corner ff_hot,tt``) it
   counted all ten conversions at both corners and took 705 s at ff_hot and
   646 s at tt. The codes at ff_hot were 13, 38, 64, 89, 115, 140, 166, 192,
   217, 243 (trim code -3, largest error 1 at 0.45 V) and at tt every code
   was ideal. The race of note 11 did not return. The same comparator and
   fixture at trtol 1 without KLU gave the same ten codes at ff_hot in
   1330 s. Both runs used the first cut's comparator; the saturating tail
   came after them.

14 Comparator benches at the default truncation tolerance
=========================================================

Failure
   One offset sample at ff_hot run at trtol 7 and at trtol 1 disagreed
   (``signoff sim signoff/ricsar.toml offset --corner ff_hot --samples 2``,
   schematic, inn floating). Sample 1 gave code -8, 0.627 mV after trim and
   0.488 mV between the two forced histories at trtol 7, against code -7,
   0.411 mV and -0.050 mV at trtol 1. Sample 2 gave code -3 at both, with
   0.014 and 0.052 mV after trim. The offsets before trim agreed within
   0.16 mV (7.705 against 7.861 mV, and 2.783 against 2.803 mV).

Cause
   At the default tolerance the solver takes long steps through the latch's
   regeneration, which moves the threshold after a forced decision by a few
   tenths of a millivolt: the same kind of error as the controller's race
   in note 11, smaller.

Fix
   The comparator and kickback decks integrate with Gear at trtol 1. An
   offset sample then took 109 to 111 s of CPU at ff_hot, against 83 to
   95 s at trtol 7.

15 No room for a saturated tail at ss_cold
==========================================

Failure
   With a tail current source below the 1.4 x 2 um input pair, the pair at
   ss_cold and code -64 needed a gate-source voltage close to inn itself for a
   few microamperes a side, and the tail left saturation. Reshaping the pair
   to a lower overdrive then cut the trim step to 0.34 mV at ss_cold, because
   the first cut's fixed capacitance held x(63) near 0.16, and minimum trim
   units (0.42 x 0.15 um) could not reach about 0.27 even with no fixed
   capacitance. Single-bench runs of the trim bench on the schematic
   (``signoff sim signoff/ricsar.toml trim --corner tt,ss_cold,ff_hot``),
   whose outputs are not kept.

Cause
   At ss_cold the pair's overdrive and the tail's vds share about 0.2 V, and
   the step follows the pair's Id/gm, so lowering the overdrive lowers the
   step unless x(63) rises.

Fix
   The pair keeps its 2.8 um2 of gate but is 2.8 x 1 um, four times the W/L,
   so its overdrive is low and the tail (nfet 10 x 0.5 um) keeps a low vdsat.
   The trim units are 0.42 x 0.3 um (0.75 fF on minus off), and the fixed
   capacitance is one inverted nfet of 1.33 x 1.33 um a side (14.3 fF at
   every corner, under 3 % change over the dp swing), which puts x(63) near
   0.34. The first cut's depletion pfet (4.3 x 4.3 um) is gone: over a 0.6 V
   fall of dp from vdd it went from 83 to 32 fF at ss_cold, 59 to 35 fF at tt
   and 50 to 36 fF at ff_hot (small-signal sweep on the schematic), largest
   at ss_cold, which widened the step's spread over the corners.

16 Tail bias pulled down by the switched node
=============================================

Failure
   With the clock switch below the current source, the bias gate fell by
   90 mV at each clock edge, the tail was starved to 1.2 uA and cmp was still
   between the rails at the read instant. With the switch above it and a
   2 x 2 um bias capacitor, the tail's margin at ss_cold and code -64 fell to
   14 mV. Single-bench runs of the trim bench on the schematic, not kept.

Cause
   Below the current source, the switched node is the current source's
   source, so its 0.4 V swing couples through the whole Cgs. Above it, only
   Cgd couples, which the bias capacitor must still absorb.

Fix
   The clock switch (nfet 2 x 0.15 um) sits between the pair's common source
   and the current source's drain, and the bias node carries a 4 x 4 um nfet
   capacitor. The bias is a pfet of 0.42 x 20 um with its gate on vss feeding
   a diode nfet of 0.5 x 0.5 um, 0.40 to 0.74 uA from ss_cold to ff_hot. It
   is no self-biased loop, so it needs no start-up circuit.

17 Carry step low with minimum bit drivers
==========================================

Failure
   The first cut's carry step at codes -1 to 0 was 22 % under the middle step
   at tt (0.710 against 0.912 mV, CI run of commit e9b771e, schematic).

Cause
   Each bit's channel is pulled along with dp through its driver's
   on-resistance, in proportion to the bit's capacitance. With every driver
   at minimum size, the 64-unit bit lags most and counts about 0.3 % light,
   which shows at the carry from 63 units to 64.

Fix
   Driver W/L is scaled with the bit's weight (0.42 x 0.6 um for bit 0 up to
   6.72 x 0.15 um for bit 6), so every bit has the same time constant. On the
   schematic the carry step then equals the middle step at every corner; the
   trim bench's figures from CI are in the README.

18 Offset search stopped on a slow decision
===========================================

Failure
   The offset bench at ss_cold, sample 3, schematic, with the saturating tail
   (``signoff sim signoff/ricsar.toml offset --corner ss_cold --samples 3``)
   stopped with "cmp is 1.074 V at the read instant, not a logic level"
   during a bisection after a forced decision.

Cause
   A bisection point lay within microvolts of the threshold, and the latch
   was still regenerating 50 ns after the clock edge, where the bench reads
   cmp. The converter reads it only at the falling edge, 100 ns after.

Fix
   A decision that is between the rails at 50 ns is run again up to 95 ns and
   read there, and only one still unresolved then fails. The benches print
   how many runs needed the late read (late_runs). The same sample then
   finished with one late run.

19 Systematic offset from the clock in the first drawing
========================================================

Failure
   The first extracted comparator (C-only extraction by
   ``signoff extract signoff/ricsar.toml comparator``, simulated by hand in
   ngspice with the decision bench's fixture) showed about 20 mV of
   systematic offset, against a fraction of a millivolt on the schematic.

Cause
   outn ran beside clkb over a long stretch (1.64 fF against 0.14 fF on
   outp), and outp beside decp, so the clock edge kicked one side of the
   latch.

Fix
   The output inverters sit beside the latch, and the outp, outn and clki
   tracks are balanced about the axis. The extracted offset came back within
   the schematic's (-0.4 to -0.2 mV at tt on that drawing).

20 Trim reach lost to the drawn dp and dn wiring
================================================

Failure
   The first complete drawing put 57.8 fF of wiring on each discharge node,
   and 34.9 and 34.4 fF after the trim rows shared their gate strips. On the
   schematic, 35 fF added to dp and dn (with the 14.3 fF fixed capacitor and
   0.42 x 0.3 um units) took the reach at ss_cold from 53.1 to 40.8 mV and the
   tt middle step from 0.95 to 0.74 mV (``signoff sim signoff/ricsar.toml
   trim --corner tt,ss_cold,ff_hot`` on copies of the schematic with the
   loads added, not kept).

Cause
   The wiring is balanced fixed capacitance, so it lowers x(63) and with it
   every step.

Fix
   The wiring takes the fixed capacitor's place, which is gone, and the trim
   units are 0.42 x 0.35 um. The same schematic experiment then gave a reach
   of 58.4, 49.5 and 65.5 mV and a largest step of 1.00, 0.85 and 1.12 mV at
   tt, ss_cold and ff_hot. The drawing for this netlist carries 34.5 and
   34.6 fF on dp and dn; the figures on it are in the README.

21 Layout script failures
=========================

Failure
   Three runs of ``make layout`` drew wrong or no cells: device generation
   broke, cells of an earlier run were read back instead of drawn, and a row
   was drawn before the channel it connects to existed ("no track for
   trim6").

Cause
   A helper procedure named snap replaced Magic's own snap command, which the
   kit's generators call; Magic reads a cell that already exists on disk
   before it draws one; and the row and channel order in the script was
   wrong.

Fix
   The helper is named on_grid, the script deletes the cells in
   build/layout before it draws, and each row's channels are defined before
   the row. The script also checks its own m2 to m4 wiring for shorts and
   spacing, because Magic's DRC cannot see a short between two nets.

22 dp and dn wiring unequal
===========================

Failure
   After the redraw for the saturating tail, the extraction gave dp 0.77 fF
   more wiring than dn, where the plan wants them equal.

Cause
   dp's line in the pair's channel lay next to more vss metal than dn's.

Fix
   dp and dn swapped lines, which left 34.53 against 34.63 fF (0.10 fF
   apart) without moving anything else.

23 Stale decision read on a slow mismatch sample
================================================

Failure
   In a CI run of commit f0b35e2 (extracted comparator, stopped before the
   converter ran) the offset bench ran out of its 20 minutes at tt and
   ss_cold, sample 4. Its log showed a one-cycle threshold of +0.41 mV at
   code -33 but +45 mV after a forced 0, and the search walked code after
   code.

Cause
   At that sample and code the comparator took 55 to 65 ns to decide, while
   the bench read cmp 50 ns after the clock edge. The SR latch still held the
   previous decision, a clean logic level, so the bench took the stale state
   for the answer: high from the operating point, low after a forced 0.

Fix
   The bench also reads the StrongARM's outputs (found by name in the
   schematic or the extracted netlist) and takes a decision only where one
   output is past the inverters' threshold, the other high, and cmp agrees;
   otherwise the run is repeated up to the controller's own read, 95 ns after
   the edge. With the fix the same sample gave +21.27, +21.38 and +21.15 mV
   at code -32 from the operating point, after a forced 0 and after a forced
   1 (a script on that run's netlist, not kept). In the CI run of commit
   03a24e8 the same sample found code -4 and left 0.305 mV after trim at
   tt, and code -5 and 0.373 mV at ss_cold; its offset before trim is
   3.19 mV, not the 23.6 mV that the stale reads suggested. Its decisions
   near the threshold take over 50 ns, which the decision_time row, judged
   at code 0 without mismatch, does not see.

24 Kick residuals summed over a conversion
==========================================

Failure
   The model bench run without mismatch at tt (``signoff sim
   signoff/ricsar.toml model --corner tt --samples 0``, extracted comparator)
   gave a largest DNL of 0.36 LSB, at code 127, and the same run at ff_hot
   0.42 LSB, against the limit of 0.5 LSB.

Cause
   The model added the kickback bench's residual (-0.16 to -0.18 mV at tt)
   after each decision, as the plan's DAC equation has it ("kick residuals
   so far"), so the last decision saw seven of them (1.2 mV, 0.3 LSB) and the
   first, which alone sets the 127/128 transition, none. The transistors do
   not add up. vtop floats, its charge is conserved, and the comparator moves
   it only through the voltages of its own nodes, which return to the same
   state before every clock edge after the first. The kickback fixture run
   to its fourth edge at tt (a script on the bench's deck, not kept) showed
   -0.1799 mV at the second edge after a 0 and -0.1626 mV after a 1, and the
   third and fourth edges within 0.3 uV of the second.

Fix
   The model holds the residual of the last decision only
   (rtl/ricsar_model.sv), and a model test checks that a residual moves every
   transition but the 127/128 one by exactly one residual. The nominal run at
   tt then gave a largest DNL of 0.078 LSB.

25 Trim law through three middle codes
======================================

Failure
   The model bench's first runs bisected codes 0, 31 and -32, fitted the
   artanh law through them to predict the end codes, and stopped at tt with
   "the trim law fit failed: The maximum number of function evaluations is
   exceeded".

Cause
   Between codes -32 and 31 the law is nearly a straight line, so three
   points there fix Vos(0) and the product of Id/gm and a but hardly a.

Fix
   The end codes are predicted with the nominal a (x(63) = 0.25) and the two
   parameters that the three points do fix, and bisected in a 1 mV bracket
   around that; the fit of all three parameters uses all five codes. The
   five-code fit at tt left at most 0.22 mV between the law and the
   bisections.

26 Noise density plot in a shared session
=========================================

Failure
   The model bench, which runs the noise bench's decks in its own ngspice
   session after other analyses, stopped at tt with "no such plot named
   noise1".

Cause
   The noise bench selected its density plot by the name that a fresh
   session gives it. ngspice numbers plots through a session, so after other
   analyses the plot has another number.

Fix
   The bench selects the newest plot titled "Noise Spectral Density Curves"
   from ngspice's list of plots, in its own runs and in the model bench's.

27 History from the bench's operating point
===========================================

Failure
   The offset bench printed a history (offset after a forced 1 minus the
   offset after a forced 0) of 0.21 to 0.25 mV on the extracted comparator,
   against a budget of 0.15 mV; half of it adds to the residual after trim.

Cause
   The bench forced the previous decision by holding inp 0.2 V away from
   vcm from the start, so the operating point was taken there: inn, which
   floats on its 2.4 pF capacitor, took its charge with the tail at 0.629 or
   0.787 V, states that the converter never has. Before the measured edge
   every node agreed between the two histories but inn, which differed by
   0.227 mV: that was the history. Found with scratch runs of the offset
   bench's deck on the extracted comparator at tt, whose outputs are not
   kept.

Fix
   The forced decision now comes from the DAC, as in the converter: the far
   plate of the 2.4 pF capacitor steps 0.2 V 1 ns after the operating point
   and returns at that cycle's falling edge, and inp stays at vcm. The same
   scratch runs then gave 0.016 mV at tt, ss_cold and ff_hot, one search
   resolution. The offset bench (``signoff sim signoff/ricsar.toml offset
   --corner C --samples N``, extracted comparator) printed -0.002 to
   0.017 mV at tt (2 samples), 0.009 to 0.037 mV at ss_cold (4) and 0.009 to
   0.025 mV at ff_hot (4).

28 Trim step too large for the stretch row
==========================================

Failure
   Offset after trim reached 0.648 mV at ff_hot, 11 of 72 samples over the
   stretch limit of 0.5 mV, in the last CI run before this change.

Cause
   The residual after trim is half a step plus half the history. With trim
   units 0.35 um long the middle step was 1.039 mV at ff_hot, so half of it
   alone was 0.52 mV.

Fix
   With the history gone (note 27), the units were shortened, which lowers
   the step and the reach together. Scratch runs of the trim bench's deck
   with the DAC-forced bench (extracted comparator, outputs not kept): at
   0.30 um the step at ff_hot was 0.953 mV and the reach at ss_cold
   45.06 mV; at 0.28 um, with the comparator redrawn, 0.922 mV and
   43.56 mV, with 0.81 mV and 52.6 mV at tt. 0.28 um was kept: the reach
   limit is 40 mV. The offset bench then gave at most 0.467 mV after trim
   at ff_hot (4 samples) and 0.312 mV at ss_cold (4). Still over their
   budgets: the step at ff_hot (0.85 mV within codes -18 to 18), the spread
   of the middle step from ss_cold to ff_hot (about 1.37 against 1.24) and
   the reach at ss_cold (43.56 against 44 mV), since the fixed tail current
   leaves Id/gm following temperature (note 29).

29 Constant-overdrive bias out of headroom
==========================================

Failure
   A tail bias that follows mu Cox, from a replica held at a fixed Vgs - Vth
   (an nfet in triode as the resistor, a pfet mirror and an inverter to
   start it), stuck in its zero-current state or ran out of headroom at
   ss_cold in scratch operating-point runs (not kept).

Cause
   Gate-source voltages from those runs at ss_cold, tt and ff_hot: nfet
   0.5/0.5 um at 0.7 uA 0.750, 0.673 and 0.606 V; pfet 4/1 um at 1 uA
   1.167, 1.046 and 0.937 V. A branch needs Vsg of the pfet, the drain
   headroom and Vgs of the nfet within 1.7 V at ss_cold, which the
   standard-threshold devices of the comparator do not leave. The kit's
   nfet_01v8 also fails model binning above about 20 um of length, and the
   pfet above 20 um.

Fix
   None in this change: the tail keeps its fixed current. The spread of the
   step and the drift with the 27 C code held (row offset_drift_held) stay
   over their budgets and on the pending list.

30 Comparator energy over its budget
====================================

Failure
   Row comparator_energy measured 1.665 pJ a decision at tt with the
   0.35 um trim units, against 1.3 pJ.

Cause
   About 1.02 pJ of it resets dp, dn, outp and outn each cycle, Csum vdd^2
   with about 35 fF of drawn wiring and the trim bank on each discharge
   node; about 0.65 pJ is the evaluation and 0.2 pJ the bias (a split of
   the comparator_energy deck's supply current by phase, not kept).

Fix
   Three attempts, each a single run of the comparator_energy bench at tt:
   units 0.30 um long, 1.587 pJ; units 0.28 um, 1.555 pJ on the schematic
   and 1.545 pJ drawn; the bias source halved with two 20 um pfets in
   series, 1.617 pJ, higher, for a reason not analysed (undone). The row stays pending: a lower Csum shrinks the reach, which at
   ss_cold is 43.56 mV against a limit of 40.

31 Offset searches over their CPU budget
========================================

Failure
   In the CI runs of commits 511945a and 9b46fcc the offset bench took 98 to
   304 s of CPU a sample against 60 s, the trim bench 397 to 445 s a corner
   against 6 min, and the model bench's mismatch part 25 to 98 s a run
   against 30 s; the whole of CI took 44.5 and 48.0 minutes.

Cause
   Every threshold was a bisection of about ten one-cycle transients of the
   extracted comparator, each about 1 s of CPU.

Fix
   Each search now reads, besides the decision, the StrongARM's outp - outn
   at the instant when their common mode has fallen by 5 % of vdd, early in
   regeneration, where it is close to linear in the input. Secant steps on
   it land near the offset in one or two runs; one decision half a
   resolution to each side confirms it, and where both agree single
   decisions walk a resolution at a time toward the offset. The gap between
   the zero of the voltage and the decision threshold (the latch's own
   mismatch acts after the reading) is learnt from the last searches, and
   a search that still fails falls back to the bisection, so no offset is
   less exact than before (tests/test_secant_search.py). Single-bench runs
   on the drawn comparator: trim at tt 194.5 s in 316 runs (40 searches
   not confirmed at once), offset 43 to 48 s a sample at tt, 52 to 68 s at
   ss_cold and 65 to 79 s at ff_hot, with four samples at once.

32 Drift with the 27 C code held over its budget
================================================

Failure
   Own row offset_drift_held, the largest offset at -40 and 85 C with the
   code found at 27 C held, reached 1.61, 1.65 and 2.01 mV at tt, ss_cold
   and ff_hot in the CI run of commit e44994f (limit 1.5 mV; 10 of 72
   samples over), on the drawn comparator.

Cause
   Found by fitting each corner's 24 offsets at -40 C and at 85 C to a
   line in the 27 C code (figures of that CI run). At -40 C the offset
   follows the code (correlation 0.46 to 0.77, 0.05 to 0.07 mV a code):
   that is the trim's shift, code times the step, with the step 15 %
   smaller at -40 C than at 27 C (tt, below). At 85 C it hardly does
   (slope -0.006 to -0.029 mV a code): the lines cross code 0 at 0.17,
   0.52 and 0.95 mV at ss_cold, tt and ff_hot, and a spread of 0.34 to
   0.74 mV rms about them remains, which follows the sample, not the code; ff_hot sample 4, at code -2, reached 2.01 mV. Which
   devices' mismatch moves the offset at 85 C was not separated: with the
   latch's nfets four times larger (w 4, l 1) four schematic samples at tt
   moved both ways by up to 0.5 mV, no clear change. Trim sweeps of the
   extracted comparator without mismatch at tt, -40, 27 and 85 C
   (single-bench runs with --at temp, outputs not kept) put the offset at
   code 0 at -2.87, -3.14 and -3.00 mV, nearly flat, while the middle step
   went 0.693, 0.811 and 0.892 mV; about half of that offset (1.5 mV) is
   the kick on inn, which floats on 2.4 pF while inp is held through
   50 Ohm: giving inp the same floating 2.4 pF in a scratch copy of the
   bench moved it to -1.52, -1.67 and -1.45 mV.

Fix
   None yet; the row stands on the pending list with its figures. A bias
   that holds the step over temperature (note 29) would take the cold
   part; the hot part needs its devices found first.

33 Own rows judged short of what they claim
===========================================

Failure
   In the CI run of commit e44994f the own row offset_drift_held was judged
   at tt alone, over 24 samples, although the plan budgets the drift at
   every corner, and the row comparator_energy was listed as an error.

Cause
   A row with samples and no corners list is judged at the typical corner
   only; and the row's out_of_reach list named its three attempts in words,
   where signoff reads each entry as the path of a record.

Fix
   offset_drift_held names tt, ss_cold and ff_hot (72 values from the CI
   run of commit be15b03 on), and each attempt is a record in
   doc/attempts/ that the row names.

34 Energy bench driven from inp
===============================

Failure
   A reading of the comparator_energy deck after the CI runs found it
   moving inp 20 mV about vcm through 50 Ohm, while in the converter inp
   stays at vcm and inn, the floating top plate, is moved by the DAC
   through the 2.4 pF capacitor: the bench drove the comparator as the
   converter does not (the same kind of difference as note 27).

Cause
   The deck was written before the offset benches moved their forced
   decisions to the DAC side.

Fix
   inp is held at vcm and the far plate of the 2.4 pF capacitor on inn
   steps 20 mV after the operating point and at each falling edge. At tt
   the energy went from 1.5450 to 1.5459 pJ (single-bench run,
   ``signoff sim signoff/ricsar.toml comparator_energy --corner tt``):
   the figure holds, since most of it is the reset.

35 CDAC carry at the array's edge
=================================

Failure
   The first drawn CDAC, with bit 7 alone in both outer columns of the
   16 x 16 array, read a carry error of -0.19 unit at bit 7 in the .ac
   of its extraction (bench cdac_carry at tt, single-bench run), against
   the own row's 0.1 unit. With that array the converter's own row
   top_switch_injection read 0.565 mV at ss_cold against 0.5 mV in a
   single-bench run, all of it at code 0x80: the deck returns vtop through
   bit 7 alone, so it reads bit 7's weight error as injection (0.21 and
   0.28 mV at the other codes).

Cause
   Each unit's bottom plate picks up about 0.14 fF from the top plate of
   its neighbour in the row. A unit of the outer column has a dummy,
   whose plates sit on vss, on one side instead, so bit 7 lost that
   share on 32 of its units. The 0.14 fF is fitted from the bits' totals,
   not read unit by unit.

Fix
   The outer columns hold bits 7, 6, 5 and 4 in proportion to their
   units (8, 4, 2 and 2 units a column), so every bit has the same share
   of edge units. The largest carry error is then 0.0375 unit at tt
   (bit 4), 0.031 at ss_cold and 0.045 at ff_hot (single-bench runs), and
   top_switch_injection 0.298 mV at ss_cold (CI run of commit 6c87b3b).

36 CDAC carry row judged at one corner
======================================

Failure
   The CDAC's carry row was first set to tt alone, on the ground that a
   capacitor-only MIM ratio does not move with the corner's capacitance
   setting. The single-bench runs of note 35 showed it does: 0.031,
   0.0375 and 0.045 unit at ss_cold, tt and ff_hot.

Cause
   The corner's setting scales the MIM units by about -18 % and +22 %
   but leaves the extracted wiring, about 0.14 fF a unit from its
   neighbour, as it is, so the wiring's share of each bit moves.

Fix
   The row is judged at every corner. Each corner's .ac takes about a
   second. Since the deck uses no supply, signoff asks the row for its
   reason, which says so (the first CI try of the change stopped on that).

37 Top-switch fault not seen by the switch's own row
====================================================

Failure
   With the top switch's pfet gate planted on trk, the switch's own row
   on the block alone (switch_injection, bench top_switch_injection)
   read 0.0018, 0.019 and 0.0005 mV at tt, ss_cold and ff_hot, all met.

Cause
   The planted pfet turns on as trk falls, so vtop stays tied to vcm and
   nothing is injected. The fault shows only once the DAC moves vtop
   away from vcm, which the block's bench does not do.

Fix
   The fault stays with row top_switch_hold of the converter's
   configuration, whose deck moves bit 7 with the switch open (100.5 %
   at tt on the drawn switch, single-bench run on a patched copy). The
   top switch's own configuration carries no planted fault.

38 Figures moved by the drawn CDAC and top switch
=================================================

Failure
   None of the converter's rows failed, but its figures moved once the
   CDAC and the top switch were simulated as their extractions, and the
   CDAC holds more capacitance than its estimate.

Cause
   The schematic CDAC had 256 units of 9.245 fF (2366.7 fF) and estimated
   wire loads, 68.6 fF of them on the top plate, so Cp was 81 fF (3.4 % of
   Ctot) at tt as the model bench measured it with the comparator and the
   top switch. The extracted array adds about 0.78 fF a unit between each
   unit's plates, from the metal 4 strap over the bottom plate's edge;
   whether part of it repeats the fringe that the kit's MIM model already
   holds was not checked. The model bench at tt (single-bench run) read the
   following C_k, in fF.

   ======  ======  ======  ======  ======  ======  ======  =======  ======
   C_0     C_1     C_2     C_3     C_4     C_5     C_6     C_7      C_d
   ======  ======  ======  ======  ======  ======  ======  =======  ======
   10.07   20.12   40.18   80.25   160.26  320.94  641.51  1283.54  10.09
   ======  ======  ======  ======  ======  ======  ======  =======  ======

   Ctot is 2566.9 fF and Cp 53.2 fF (2.07 %), of which 40.9 fF is the
   CDAC's own top plate to vss and 12.3 fF the comparator's input and the
   top switch.

Fix
   None needed for the rows. The trim procedure's nominal attenuation is
   now 1/1.0207 from these figures (1/1.07 before). In single-bench runs at
   tt the converter's power went from 14.38 to 14.76 uW, with the larger
   array to charge, and the worst DNL of the 24 samples from 0.156 to
   0.203 LSB; the extracted netlist lists the units in another order, so
   each sample's fixed seed draws a different mismatch for each unit. The
   kickback residual on the drawn CDAC and top switch was 0.170 mV at tt,
   against 0.187 mV on the schematic CDAC.

39 Clock gates that cost more than they save
============================================

Failure
   The first clock-gated controller clocked each SAR register bit through
   a kit clock gate of its own, only in its trial and decision cycles, and
   the code register through one more. In the gate-level bench at tt
   (benches/sar_ctrl_gates.sp with each cell class on a supply of its own,
   run outside CI) it drew 5.77 uW over a conversion, against 5.89 uW for
   the ungated controller it replaced and the own row's 4 uW.

Cause
   A disabled sky130_fd_sc_hd__dlclkp_1 still toggles its latch with every
   clock and loads the clock with a 4.15 fF pin: 26.7 fJ a cycle, measured
   on the cell alone at tt with 1 ns edges, against 22.4 fJ for a
   dfrtp_1 clocked with its D input held (1.79 fF pin). A gate for each
   bit costs more than the bit it stops. The kit's Liberty gives the
   flip-flop 47 fJ a clock, about twice what ngspice measures, which is
   why the plan expected the gates to pay.

Fix
   Four attempts, each measured in the same bench at tt.

   ==============================================================  ========
   Controller                                                      Power
   ==============================================================  ========
   Ungated, binary count (the previous controller)                 5.89 uW
   A gate for each SAR bit and one for code, binary count          5.77 uW
   Five-bit Johnson count, SAR register ungated, code gated        4.43 uW
   The same with each half of the SAR register behind one gate     4.36 uW
   Tracking decoded from the count, clk straight to its two loads  4.17 uW
   ==============================================================  ========

   The Johnson count moves one bit a cycle and every cycle decodes from
   two bits, which removed most of the decode logic's toggling. Each
   half of the SAR register is clocked in five cycles of ten (bits 7 to
   4 in c1 to c5, bits 3 to 0 in c5 to c9), the code register only when it
   loads, and tracking clears the word asynchronously. The half gates
   only break even against ungated bits; they stay because they also stop
   the register in idle. The sequencer's own gate is kept for the
   clocked standby current.

40 Comparator clock unknown in reset
====================================

Failure
   With the comparator clock taken from a kit clock gate, the reset test
   (``make logic-reset``) read cmp_clk as unknown while reset was asserted
   and clk was unknown, and the conversion bench counted a ninth comparator
   edge in the first conversion, from the gate's unknown latch before the
   first clock.

Cause
   The kit's clock gate has no reset, so its latch holds whatever its
   enable was when clk was last low.

Fix
   The enable passes the kit's latch with reset (dlrtp_1), opened by the
   inverted sequencer clock, and an AND gate makes cmp_clk, as the earlier
   controller did with an inferred latch. Both benches pass with 0 unknown
   outputs.

41 Model sampled the previous input
===================================

Failure
   With the sampling switches on smp instead of trk, the model's second
   DC conversion in tests/test_model.py gave the first one's code (12 for
   0.55 V).

Cause
   smp and trk fall in the same time step. Where the model's block on
   trk's falling edge ran after smp had fallen but before the block on
   smp's falling edge, it skipped the tracking update and froze the
   previous conversion's plate voltage.

Fix
   The model keeps its own record of whether the plates were tracking,
   set and cleared by the blocks on smp's edges, and the sampling block
   reads that record. The model's tests pass.

42 Standby current from a delay cell and an undefined latch
===========================================================

Failure
   The first standby runs (``signoff sim signoff/ricsar.toml standby``)
   read 48.25 nA with the clock stopped at ss_cold, against the 50 nA row
   at tt, and 14.56 uA at tt. Nearly all of it came from the controller's
   supply.

Cause
   At ss_cold, the kit's delay cell dlygate4sd3_1 that held the sleep
   flip-flop's output for the sequencer drew 46.6 nA with its input high,
   in ngspice, where a buf_1 draws 8 pA (both measured alone). At tt the
   datapath's clock gates, whose latches have no reset, had never seen
   their clock low: reset and the power-down that followed kept the
   sequencer's clock stopped from the start, so those latches held the
   operating point's solution, which ngspice had put between the rails.
   The same deck run again with a supply for each cell, whose operating
   point came out otherwise, read at most 36 pA in any cell. That the
   latches were the cause is inferred from this and was not probed node
   by node.

Fix
   A buf_1 holds the sleep flip-flop's output for the sequencer, and the
   sequencer's clock runs while reset is asserted, so every clock gate
   takes its enable before reset ends.

43 SAR bit flipped without a clock in ngspice
=============================================

Failure
   In the CI run of commit 962798a the converter converted 1.05 V to 159
   at ss_cold, 7 codes below the ideal 166, in the seventh of its ten
   conversions; rows conversion_corners and model_agreement failed there.
   The same deck rerun with five inputs (0.95, 1.05, 1.05, 0.95 and 1.05 V)
   gave 159 for the second 1.05 V.

Cause
   Bit 4's flip-flop went from 0 to 1 in c3, 16 ns after the rising edge,
   with its gated clock low and its reset released: the word read 1011
   when bit 5 was decided, so bit 5 came out 0 and every later bit 1. No
   clock, reset or data edge reached the cell at that instant; the flip
   took a single 0.5 ns step of ngspice, at trtol 3. The same five-input
   deck at trtol 1, or at trtol 3 with a 0.5 ns largest step, gave 140,
   166, 166, 140 and 166, and with three inputs of 1.05 V no setting
   flipped the bit. It is taken as a failure of the integration, not of
   the circuit.

Fix
   The converter and standby decks integrate at trtol 1 (1.38 times the
   time points of trtol 3 in the five-input deck, against 2.4 times for
   the 0.5 ns step). At trtol 1 with a 5 ns largest step the first input
   gave 141 instead of 140, so the 2 ns step stays.

..
   ---------------------------------------------------------------------------
   design_review.rst    Findings of the plan's review and their cover
   ---------------------------------------------------------------------------

==========================
ricsar design review table
==========================

1 Scope
=======

The plan was reviewed before any design work by readers who saw only the
specification and the plan. A second reading of the same plan added two more
cases (S1 and S2). No finding of these readings was taken from a simulation;
each serious one is covered by a bench that runs in CI, and the figures
quoted in their rows come from the CI run of commit e9b771e (``.ci/run`` on a
clean clone), all on the first cut's schematic.

The first cut was then read as netlists and waveforms (C1 to C5), and the
revised plan was reviewed again by one reader (R6 to R10 and M8 to M13). The
figures in those rows come from the CI run of commit 03a24e8, with the
comparator simulated as its extracted layout, or from the design notes that
they name. The rows covered by the model, the controller bench and the flow
(R4, R7, R9, M2, M3, M9, M10 and S2) quote the CI run of commit 511945a; the
CI run of commit 9b46fcc gave the same figures.

The plan's step toward the offset stretch row (its section 14.1) was reviewed
by one reader who saw only the specification and the plan (R11 and M14). The
figures in those rows come from the CI run of commit e44994f, with the
comparator simulated as its extracted layout.

The plan's steps beyond the specification (its section 14) were reviewed by
one reader, by reading only (R15 and M15 concern the drawn CDAC), and the
later steps again by one reader, who also read the project at commit
6f6a249 with a clean-clone CI run (R16, C6 and C7). The figures in those rows come from
the CI run of commit 6c87b3b, with the comparator, the CDAC and the top switch
simulated as their extracted layouts. R13, R14, R17 and R20 concern the
power-down and the clock-gated controller; their rows name the rows and
benches of the CI run that cover them, whose figures are in the datasheet.

The model departs from the plan's DAC equation in one term. The plan adds
every decision's kickback residual to vtop, while the model holds the
residual of the last decision only, because a run of the kickback fixture to
its fourth edge showed that the residuals do not add up (design note 24).

2 Findings
==========

The table below lists each finding with its failing case, its severity, the
fix taken and the test or run that covers it. "CI run" means
``signoff run signoff/ricsar.toml`` as called by ``.ci/run``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R1
     - The trim is a ratio law, so with a large capacitance imbalance at
       code 63 the step grows from 0.85 mV in the middle to 1.88 mV at the
       end, above the 1.4 mV limit.
     - serious
     - Balanced fixed capacitance on dp and dn, now the drawn wiring
       itself, holds x(63) near 0.32 (at most 0.35, R6), so the end step
       is about 1.13 times the middle. Every trim unit is an identical
       device.
     - CI run, bench trim at tt, ss_cold and ff_hot (rows trim_step and
       trim_monotonic, figure step_max_mv over all 127 steps). In the CI
       run of commit 03a24e8, on the extracted comparator, the largest
       step was 1.03 mV at tt, 0.85 mV at ss_cold and 1.17 mV at ff_hot,
       against middle steps of 0.917, 0.756 and 1.039 mV: met. The first
       cut's CI run (commit e9b771e, schematic) had 1.345 mV at ff_hot.
   * - R2
     - An nfet top switch sees 0.8 V of gate drive against a body-affected
       threshold near 1 V at ss_cold, so vtop keeps part of the previous
       conversion.
     - serious
     - Transmission gate of nfet_01v8_lvt and pfet_01v8_lvt.
     - CI run, bench top_switch at ss_cold and ff_hot (rows
       top_switch_settling and top_switch_injection of the project's own).
       In the CI run of commit e9b771e vtop ended 0.053 mV from vcm at
       ss_cold and 0.0011 mV at ff_hot (at most 1 mV), and the opening
       step was 0.272 and 0.011 mV (at most 0.5 mV): met.
   * - R3
     - The trim step follows Id/gm, so a tt step of 0.85 mV gives 36 to
       41 mV of reach at ss_cold, and a larger tt step breaks 1.4 mV at
       ff_hot.
     - serious
     - A tail that saturates (C2), and x(63) near 0.32, set by the trim
       units and the drawn dp and dn wiring (design notes 15 and 20). The
       middle steps are printed at each corner with their ratio.
     - CI run, bench trim at all three corners (rows trim_reach and
       trim_step), bench offset (row offset_after_trim). In the CI run of
       commit 03a24e8 the middle step was 0.917 mV at tt, 0.756 mV at
       ss_cold and 1.039 mV at ff_hot (ratio ff_hot / ss_cold 1.37,
       against 1.61 in the first cut), and the reach 49.3 mV at ss_cold
       (at least 40 mV): met. The offset rows are in the README.
   * - R4
     - A .noise of a clocked StrongARM depends on an arbitrary bias point
       and bandwidth, which can move the SNDR by several dB.
     - serious
     - Bias at mid-integration with the clock high and dp, dn and the
       outputs held at their transient values, integrated to 1/(2 t_int)
       with t_int from the same corner's transient.
     - CI run, bench noise (row comparator_noise, an estimate). In the
       CI run of commit e9b771e it gave 252 uVrms at tt, 211 at ss_cold
       and 289 at ff_hot (first cut), and 189, 167 and 206 uVrms on the
       extracted comparator in the CI run of commit 511945a. The model
       bench takes the same estimate from a shorter run at every corner
       and sample into row sndr (49.55 dB worst, ff_hot).
   * - R5
     - An off trim unit with a floating channel keeps a charge that
       depends on its history, which breaks the binary ratio at the carry
       from code -1 to 0.
     - serious
     - Every unit's channel is driven by an inverter (vss while on, vdd
       while off), with dummies.
     - CI run, bench trim (steps at codes -1 to 0 and 31 to 32 are among
       the 127 steps of trim_step and trim_monotonic). In the CI run of
       commit 03a24e8 the step at codes -1 to 0 was 0.915, 0.750 and
       1.035 mV at tt, ss_cold and ff_hot (middle steps 0.917, 0.756 and
       1.039 mV), and every step was positive (smallest 0.745 mV), now
       that the bit drivers are scaled (design note 17).
   * - M1
     - The orientation of dp and dn was undefined.
     - minor
     - dn is the drain of the device whose gate is inn. The trim bench
       stops with an error when Vos(63) - Vos(0) has the wrong sign.
     - CI run, bench trim (figure span_mv)
   * - M2
     - Model agreement had no bench.
     - minor
     - The converter bench runs the model on the same DC set at the
       same trim code, with parameters measured at its corner.
     - CI run, bench converter (row model_agreement). In the CI run of
       commit 511945a the model's codes equalled the transistors' at tt
       and ff_hot, and differed by one code at ss_cold on the two inputs
       that lie exactly on a transition (0.65 and 1.15 V): met.
   * - M3
     - The SNDR budget mixed vin- and vtop-referred terms.
     - minor
     - Every term is referred to vin.
     - CI run, bench model (row sndr), which measures the SNDR of the
       model's own codes rather than adding terms: 49.55 to 49.72 dB
       without mismatch in the CI run of commit 511945a, against a
       quantisation limit of 49.86 dB.
   * - M4
     - 0.65 and 1.15 V of the DC set lie exactly on code transitions.
     - minor
     - The ideal code is computed in integer microvolts, and both
       neighbouring codes are ideal at an exact transition.
     - tests/test_measure.py (test_exact_transitions_accept_both_neighbours)
   * - M5
     - The controller's reset left registers undefined.
     - minor
     - Every register resets.
     - CI run, bench logic (row logic_reset)
   * - M6
     - The trim bench's CPU time was underestimated, and a 0.1 ns step
       makes the converter run take an hour.
     - minor
     - One ngspice session per bench, one-cycle decisions for the
       trim's search estimates, and Gear integration with a 2 ns
       maximum step in the converter deck (design notes 3, 5 and 8); the
       truncation error tolerance of 1 that ff_hot needs (design note 11)
       doubled the converter's time again.
     - CPU times printed by the benches in the CI run, recorded in the
       README. The trim bench is within its 6 min at every corner; the
       converter bench (1281 to 1436 s a corner) and the offset bench (71
       to 180 s a sample) are over the plan's budgets and listed in
       signoff/pending (converter_cpu, offset_cpu).
   * - M7
     - A minimum-area pair and latch give up to 14.7 mV of offset sigma at
       ff_hot, so 24 samples can leave the reach.
     - minor
     - Input pair of at least 1 um2 a device, latch nfets of at least
       0.5 um2.
     - CI run, bench offset (row offset_before_trim at every corner)
   * - S1
     - A NAND latch directly on the StrongARM outputs loads them unequally
       with the stored state, so the offset depends on the previous
       decision by more than one trim step, which one-cycle bisections
       cannot see.
     - serious
     - Matched inverters between the StrongARM outputs and the latch.
       Every offset measurement follows a forced decision, and the offset
       bench takes the worse of the two histories.
     - CI run, bench offset (figures after_mv and history_mv). In the
       CI run of commit e9b771e the difference between the two histories
       at the chosen code ran from -0.175 to 0.013 mV at ss_cold, -0.05
       to 0.43 mV at tt and -0.23 to 0.55 mV at ff_hot over 24 samples
       each, and the worse of the two stayed within 0.648 mV after trim.
   * - S2
     - With bottom-plate sampling the top switch is in series with the
       input, so a near-Nyquist sine leaves vtop millivolts from vcm at
       the sampling instant. The model's tracking equation leaves it out,
       and the transistor check uses DC inputs only.
     - serious
     - The model must put the top switch's resistance, taken at each
       corner, in series with the source, sampling switch and CDAC in its
       tracking equation.
     - CI run, bench model (row sndr). The model's tracking time
       constant is (Rsrc + Ron(vin) + Rtop) Ctot, with Rtop measured at
       vcm at each corner and sample by the model bench's .dc and printed
       as the parameter rtop (1.13 kOhm at tt in the CI run of commit
       511945a). tests/test_model.py runs the tracking equation on the
       ideal parameter set (test_ideal_model_meets_quantisation_limit).
   * - C1
     - The comparator benches held inn through 5 kOhm on 2.4 pF, which
       drains about half of the comparator's own kick before the latch
       decides, while vtop floats in the converter. The code found that
       way leaves about one step of offset in the converter.
     - serious
     - Every comparator bench sets inn's DC level through 1 GOhm on
       2.4 pF, so the kick and a previous decision's residual stay on it
       (design note 12).
     - CI run, benches trim, offset, decision and noise on that fixture
       at every corner and sample. Before and after: design note 12
       (codes -6 and -2 held, -7 and -3 floating, tt samples 1 and 2).
   * - C2
     - The triode tail made the step rise with code (0.91 to 1.31 mV at
       ff_hot), and the reach at ss_cold and the largest step at ff_hot
       were met by under 1 % and 4 %.
     - serious
     - A current-source tail below a clocked switch, biased from a
       0.4 to 0.74 uA pfet-fed diode, saturates during integration at
       both end codes (design notes 15 and 16).
     - CI run, bench trim at every corner on the extracted comparator
       (tail_margin_mv, the steps and the reach). In the CI run of
       commit 03a24e8 the tail's vds - vdsat at the start of integration
       was at least 38.5, 22.9 and 47.1 mV at tt, ss_cold and ff_hot,
       the largest over the smallest step 1.13, 1.14 and 1.14, and the
       reach 60.0, 49.3 and 68.1 mV: met.
   * - C3
     - Reasons beside devices did not hold: the input pair said 1 um2 but
       was 2.8 um2, the depletion pfet's C(V) was not stated, and minimum
       trim drivers left the carry step 22 % under the middle step.
     - minor
     - The pair's comment gives 2.8 um2. The depletion pfet is gone, and
       its C(V) at the three corners is recorded in design note 15. Bit
       drivers are scaled with the bit's weight (design note 17).
     - CI run, bench trim (step_carry_zero_mv against step_mid_mv). In
       the CI run of commit 03a24e8 the carry step was 0.915, 0.750 and
       1.035 mV against middle steps of 0.917, 0.756 and 1.039 mV at tt,
       ss_cold and ff_hot.
   * - C4
     - The comparator benches ran at ngspice's default trtol of 7, at
       which the controller had raced through, and nothing showed that
       their latch did not.
     - serious
     - One offset sample at ff_hot at trtol 1 and 7 moved by 0.2 mV after
       trim and by 0.44 mV between histories, so the comparator and
       kickback decks run at trtol 1 (design note 14).
     - The two runs of design note 14; CI runs the benches at trtol 1.
   * - C5
     - CI took 34 minutes, 18 of them the converter alone at the end.
     - minor
     - The converter deck runs at trtol 3 with KLU, shown to give the
       same codes at ff_hot as trtol 1 on the whole converter (design
       note 13), and the converter bench is listed first in the
       configuration, which leaves signoff's order, that of the locked
       rows, as it was.
     - The CPU table in the README. CI took 41 minutes in the CI run of
       commit 03a24e8 and 38 minutes in that of commit b3c0608, within
       the 45 minutes but over the aim of 30; the converter bench took
       846 to 872 s a corner in the first and 884 to 938 s in the
       second, so its 15-minute budget is missed at ss_cold in one run
       (signoff/pending). The converter runs still start 21 to 26
       minutes in.
   * - R6
     - At ss_cold and code -64 about 0.21 V is left for the pair's
       overdrive and a saturated tail.
     - serious
     - The pair is 2.8 x 1 um for a low overdrive, the tail 10 x 0.5 um
       for a low vdsat, and x(63) sits near 0.32 (design note 15).
     - CI run, bench trim (tail_margin_low_mv and tail_margin_high_mv at
       codes -64 and 63). In the CI run of commit 03a24e8 the margins at
       ss_cold were 22.9 mV at code -64 and 54.8 mV at code 63: met.
   * - R7
     - The model's comparator had the offset's sign reversed.
     - serious
     - cmp = (vcm - vtop - Vos) > 0 in the plan and in
       rtl/ricsar_model.sv.
     - tests/test_model.py (test_offset_moves_the_middle_transition):
       Vos = +10 mV at code 0 moves the 127/128 transition up by
       10 mV (Ctot + Cp) / Ctot and -10 mV moves it down, within 0.1 mV,
       with Cp of 10 % of Ctot. The trim procedure's tests land within a
       code of the best at offsets of both signs on the model.
   * - R8
     - The planted top-switch fault (pfet gate on trk) would not be
       caught by settling or injection, since the lvt nfet alone settles
       vtop and a pfet left on lowers the injection.
     - serious
     - An own row top_switch_hold: after bit 7 switches, vtop keeps its
       step within 1 % for 100 ns at every corner. The deck also prints
       the droop over a conversion (droop_mv).
     - CI run, bench top_switch (row top_switch_hold) and the fault
       tests/faults/top_switch_pfet_gate.patch. In the CI run of commit
       03a24e8 the row was met at every corner (at most 1.8e-5 %) and
       the faults check passed: the patched copy failed the row at all
       three corners (94.6 to 101 %).
   * - R9
     - The plan's per-run budgets added to 228 CPU minutes, and a model
       bench that searches its trim code at every sample would take CI
       to 48 to 71 minutes.
     - serious
     - Budgets per run, the converter first, and the model bench to
       simulate only what mismatch moves at each sample.
     - The CPU table in the README. The whole of .ci/run took 44.5
       minutes on 8 cores in the CI run of commit 511945a and 48.0 in
       that of 9b46fcc, over the aim of 30 and in the second over 45; the
       model bench took 46 to 131 s a run, of which 25 to 98 s were what
       mismatch moves. The budgets missed stand in signoff/pending.
   * - R10
     - A plain decision-time deck applies 0.1 mV against zero, not
       against the threshold, so -0.1 mV never flips.
     - serious
     - A command bench bisects the threshold after each forced history
       and applies 0.1 mV past it on the side that flips the output.
     - ``signoff run signoff/comparator.toml``, bench decision (row
       decision_time) on the extracted comparator. In the CI run of
       commit 03a24e8 the slower decision took 33.8, 37.6 and 31.6 ns at
       tt, ss_cold and ff_hot (at most 50 ns): met.
   * - R11
     - The first step window could not be met: a 1.0 pJ decision caps
       Csum near 190 fF, which pulls x(63) to about 0.24, so the reach
       needs a 0.685 mV middle step at ss_cold against 0.75 mV at ff_hot
       (a spread of 1.09), while Id/gm keeps about 1.08 over temperature
       even at constant overdrive, and a constant-gm bias raises the
       spread to about 1.9.
     - serious
     - The stretch limit itself as the budget, with steps in codes -18
       to 18 at most 0.85 mV and a spread at most 1.24; energy at most
       1.3 pJ and the drift at most 1.5 mV as own rows. Taken: trim units
       0.28 um long (design note 28) and the history removed from the
       bench (design note 27). A constant-overdrive bias was tried and
       ran out of headroom at ss_cold (design note 29); the tail keeps
       its fixed current.
     - CI run, benches trim and offset at three corners and own rows
       offset_drift_held and comparator_energy. In the CI run of commit
       e44994f offset_after_trim_stretch was met at every corner (worst
       0.467 mV at ff_hot over 72 samples) with histories of -0.022 to
       0.063 mV. Missed and on signoff/pending: the window's steps at
       ff_hot (0.943 mV), the spread (1.37), the reach budget at ss_cold
       (43.57 mV against 44; the limit of 40 mV is met), the drift (2.01
       mV at ff_hot, design note 32) and the energy (1.545 pJ, three
       attempts, design note 30).
   * - M8
     - An ff_hot middle step budget of 1.25 mV gave a 1.33 mV end step.
     - minor
     - The ff_hot middle step is budgeted at 1.20 mV.
     - CI run, bench trim at ff_hot. In the CI run of commit 03a24e8 the
       middle step at ff_hot was 1.039 mV and the largest 1.170 mV.
   * - M9
     - The model's trim law was a constant step.
     - minor
     - The artanh law fitted to bisections at five codes.
     - CI run, bench model, which prints the five bisected offsets
       beside the fitted law: within 0.22 mV at every corner in the CI
       run of commit 511945a. tests/test_model.py recovers a known law
       and checks that a code moves the transition by the law.
   * - M10
     - C_k from one .ac needs each bottom plate on its own 0 V source.
     - minor
     - Each bottom plate is driven through its own 0 V source in the
       model bench's .ac deck (benches/model.py).
     - CI run, bench model, which prints every C_k and Cp; the planted
       fault tests/faults/cdac_bit5_short.patch (bit 5 one unit short)
       moved row sndr to 44.49 to 44.69 dB through those weights in the
       CI run of commit 511945a: caught.
   * - M11
     - The noise bench's held nets change names in the flat extracted
       netlist (xsa.dp becomes xsa_dp).
     - minor
     - The bench finds each net by name in the netlist it is given and
       fails where one is missing (benches/netlist.py).
     - CI run, bench noise on the extracted comparator, and
       tests/test_netlist.py.
   * - M12
     - The plan did not state the first cut's CI time.
     - minor
     - Stated: 34 minutes on 8 cores.
     - The README's CPU table gives this CI run's time.
   * - M13
     - A decision budget of 30 ns for 0.1 mV left no room for a slower
       saturating tail.
     - minor
     - 50 ns at every corner, half of the 100 ns that the controller
       gives a decision.
     - As R10.
   * - M14
     - The step window covers codes -18 to 18, since 10.6 mV at the
       smallest step needs code 17.
     - minor
     - The trim bench prints the largest and smallest step over codes
       -18 to 18 (step_window_max_mv, step_window_min_mv) at every
       corner.
     - CI run, bench trim. In the CI run of commit e44994f the window's
       steps were 0.791 to 0.830, 0.653 to 0.690 and 0.899 to 0.943 mV
       at tt, ss_cold and ff_hot. Offsets before trim now reach 15.16 mV,
       and one ss_cold sample took code -19, outside the window.
   * - R13
     - The controller's power budget was below what the kit's flip-flops
       draw: 24 flip-flops clocked every cycle took the measured 5.69 uW,
       and gating code and trim_cal alone would leave at least 3.8 uW.
     - serious
     - The kit's clock gates stop the sequencer's clock in power-down,
       clock each half of the SAR register only in its five cycles and the
       code register only when it loads. A gate for each bit, as the plan
       proposed, measured more than the bit it stops, so the halves share
       one each, and the cycle count is a Johnson counter (design note
       39). Own rows controller_power (at most 4 uW) and total_power (at
       most 11 uW), both at tt from a supply source for each block in the
       converter deck.
     - CI run, bench converter at tt: rows controller_power and
       total_power, 3.836 uW (met) and 12.06 uW in the CI run of commit
       a95be91. total_power is open after three attempts (doc/attempts/),
       with the comparator's own energy row.
   * - R14
     - Power-down in mid-conversion could resume with vtop reset and
       raise done with a wrong code, and a first conversion after wake-up
       at 0.45 V would hide a slow bias restart.
     - serious
     - pd reaches only the sleep flip-flop; sleep blocks done, code and
       drv_en at the next falling edge and the sequencer aborts at the next
       rising edge. The comparator's bias node is pulled to 0 V in
       power-down, so every wake-up starts from the worst case, and c0
       begins one edge after sleep falls.
     - CI run: row logic_bench (pd taken at the edge that begins each of
       c0 to c9 and after c9, with a conversion checked after each, pd for
       one edge, pd pulses between edges, the clock stopped in pd), planted
       fault pd_no_abort.patch, and row wake_up, the first two conversions
       of 0.899 and 0.901 V after power-down at every corner on
       transistors. In the CI run of commit a95be91 logic_bench failed 0 of
       6162 checks, the fault was caught with 296, and the wake-up gave 127
       and 128 at all three corners.
   * - R17
     - Standby current could not be met with the clock running: the
       flip-flop that samples pd alone takes about 131 nA at 5 MHz.
     - serious
     - Standby is measured with the clock stopped low once pd has been
       taken (row standby_current, at most 50 nA at tt, printed at ff_hot
       by row standby_current_hot), and the clocked figure is its own row
       with the 1 uA budget (standby_current_clocked). The datasheet tells
       the integrator to stop the clock in power-down.
     - CI run, bench standby at every corner: rows standby_current,
       standby_current_hot, standby_current_clocked and wake_up, whose
       conversions follow the restart of the clock. In the CI run of commit
       a95be91: 11.48 nA stopped and 120.9 nA clocked at tt, 1734 nA
       stopped at ff_hot.
   * - R20
     - CPU budgets set from the earlier controller would be missed once
       the controller grows.
     - serious
     - The converter's budget is set from a run with the new controller,
       and the CI run prints the CPU of its longest benches.
     - CI run: the converter and standby benches print their CPU, given
       in the README's CI section and the datasheet's section 12.3.
   * - R15
     - The CDAC weight row took C_u as (Ctot - Cp) / 257 while Ctot was
       the sum of C_k, which reads bit 7 about 4.4 units off on a perfect
       array (Cp 81 fF, 3.4 % of Ctot, as the model bench measured it on
       the schematic); a tolerance of 0.1 unit a bit also let the errors
       add up to 0.8 unit at the MSB carry.
     - serious
     - C_u is the sum of the nine bottom-plate capacitances over 256, and
       each carry error, from bit 1 to bit 7, is at most 0.1 unit. The row
       is judged at every corner rather than at tt alone, because the
       corner's capacitance setting moves the MIM units but not the
       extracted wiring (design note 36).
     - Row cdac_carry_error of signoff/cdac.toml, bench cdac_carry, one .ac
       of the extracted array with mismatch off: 0.037, 0.031 and 0.045 unit
       at tt, ss_cold and ff_hot in the CI run.
   * - R16
     - With the dummy in the partial sum a perfect array reads 1.0 unit at
       every bit, and the array holds 256 units, not 257.
     - serious
     - The dummy is left out of the partial sum (it never switches at a
       carry), and C_u counts 256 units.
     - Row cdac_carry_error, which reads near 0 on the drawn array
       (largest error 0.045 unit over the three corners in the CI run). Row
       core_carry_error comes with the analog core.
   * - M15
     - The schematic CDAC of row vtop_disturbance loses its estimated
       wire loads once the CDAC is drawn.
     - minor
     - Row vtop_disturbance keeps the specification's wording, on the
       schematic CDAC that the kickback bench includes itself; own row
       vtop_disturbance_drawn runs the same bench on the drawn CDAC and
       top switch.
     - CI run, benches kickback and kickback_drawn: 0.221 mV on the
       schematic CDAC and 0.196 mV on the drawn one, both at ff_hot.
   * - C6
     - The README carried the history of five CI runs in its results and
       ran to 424 lines.
     - minor
     - The README is a product page with one table from one named CI run;
       the per-block tables are in the datasheet and the history of runs
       in the design notes.
     - Read in the README of this commit; no test.
   * - C7
     - The trim procedure's nominal attenuation was 1/1.07 (0.934),
       against Ctot / (Ctot + Cp) = 0.967 measured at tt on the schematic.
     - minor
     - The nominal attenuation is taken from the model bench's C_k and Cp
       at tt on the drawn CDAC, top switch and comparator, with its source
       beside it in trim/procedure.py.
     - tests/test_trim_procedure.py, whose dies use the model with the
       nominal attenuation.
   * - C8
     - The datasheet labelled the power figures extracted, said vrefl and
       vcm deliver nothing and asked for no reset after power-up.
     - minor
     - The kit's cell netlists named, both references sinking, a reset
       after power-up required.
     - Read in the datasheet; no test.

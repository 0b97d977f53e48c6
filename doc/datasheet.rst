..
   ---------------------------------------------------------------------------
   datasheet.rst    ricsar 8-bit 500 kS/s SAR ADC macro datasheet
   ---------------------------------------------------------------------------

=============================================
ricsar 8-bit 500 kS/s SAR ADC for SKY130
=============================================

1 Description
=============

ricsar is an 8-bit, 500 kS/s single-ended successive-approximation ADC macro
for microcontrollers on SKY130. The input is sampled on the bottom plates of a
256-unit MIM capacitor DAC, and a StrongARM comparator compares the floating
top plate (vtop) with vcm once per bit. The comparator's input pair is small,
so one evaluation leaves little charge on vtop, and the offset that the small
pair leaves is removed by a complementary capacitive trim on its two discharge
nodes, set by a 7-bit code on pins. A controller of sky130_fd_sc_hd cells runs
ten 200 ns cycles per conversion from a 5 MHz clock, and a power-down input
stops every static current and every clock inside (section 8.2).

.. code-block:: text

               rsrc_in                 bp[8:0]                   vtop
    vin --/\/\--> sampling_switch ----------+--> cdac ------------+-----------> inn -+
                      ^ smp                 |   (256 Cu)          |                  | comparator --> cmp --+
                      |             bp_driver x9                 top_switch <- vcm -> inp -+ (strongarm,     |
    vrefh, vrefl -----+----------->  ^ dac[8:0], drv_en           ^ trk                     trim banks,      |
                      |              |                            |                         sr_latch)        |
    clk rst_n start pd >sar_ctrl ----+----------------------------+---- cmp_clk --------> ^   ^ trim[6:0]    |
                        (sky130_fd_sc_hd) <---------------------------------------------+---+--------------+
                             +--> code[7:0], done                                        cmp_clk, sleep

Every figure below names its source and run. "Extracted" means that the
comparator core (StrongARM latch, both trim banks, trim inverters and SR
latch), the CDAC and the top switch that a bench uses were simulated as their
C-only extractions from the Magic layouts, with the sampling switch and the
bottom-plate drivers as schematics with estimated wire loads. "Schematic"
means the hand-written netlists with the kit's models. "Model" means the
real-number model of section 6, whose parameters come from block simulations
at the same corner on the extracted blocks. Unless a figure says otherwise it
comes from the CI run of commit a95be91 (``.ci/run`` on a clean clone,
``signoff run`` of the four configurations). The comparator gained its
power-down input in that commit, which moved its offsets and drift by a few
tenths of a millivolt against the earlier runs.
The comparator's input-referred noise is a .noise estimate, because ngspice
has no periodic noise analysis.

2 Pins
======

The macro has the following pins.

================  =======  ===========================================================
Pin               Dir      Description
================  =======  ===========================================================
vdd, vss          supply   core supply and ground
vin               in       analog input, 0.4 to 1.4 V
vrefh, vrefl      in       upper and lower reference, 1.4 and 0.4 V
vcm               in       common mode, 0.9 V
clk               in       5 MHz conversion clock
rst_n             in       asynchronous reset, active low; pulse low after power-up
start             in       sampled on rising clk; held high gives back-to-back conversions
pd                in       power-down, sampled on rising clk (section 8.2)
trim[6:0]         in       signed two's complement offset trim code, -64 to 63
code[7:0]         out      result, held for a whole conversion
done              out      high for one clock cycle when code is new
================  =======  ===========================================================

3 Operating conditions
======================

The converter is specified over the following conditions. The sources of
vin and the references are part of the conditions, because the input is
sampled straight onto the CDAC.

=======================  ====================================================
Condition                Value
=======================  ====================================================
Supply vdd               1.7 to 1.9 V
Temperature              -40 to 85 C
vin source               0.4 to 1.4 V behind 1 kOhm
vrefh, vrefl, vcm        1.4, 0.4 and 0.9 V, each behind 50 Ohm
clk                      5 MHz, 1 ns edges
Pin sources              clk, start, pd, rst_n and trim behind 50 Ohm
=======================  ====================================================

The three corners of sign-off are tt (typical devices, 1.8 V, 27 C), ss_cold
(slow devices, high resistors and capacitors, 1.7 V, -40 C) and ff_hot (fast
devices, low resistors and capacitors, 1.9 V, 85 C).

4 Electrical characteristics
============================

The figures of the converter at the three corners are given next. One LSB is
3.906 mV. DNL, INL and missing codes are the worst of 24 fixed-seed mismatch
samples at each corner; the other figures are without mismatch, except the
offsets, which are also the worst of 24 samples a corner.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 14 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - Resolution
     - 8 bits
     - 8 bits
     - 8 bits
     -
     - design
   * - Conversion rate
     - 500 kS/s
     - 500 kS/s
     - 500 kS/s
     -
     - design
   * - Code error, ten DC inputs 0.45 to 1.35 V, after trim
     - 0 codes
     - 0 codes
     - 0 codes
     - at most 1
     - extracted, whole converter
   * - Model against transistors on the same ten inputs
     - 0 codes
     - 0 codes
     - 0 codes
     - at most 1
     - model and extracted
   * - DNL, worst sample
     - 0.172 LSB
     - 0.172 LSB
     - 0.203 LSB
     - at most 0.5 LSB
     - model
   * - INL, worst sample
     - 0.146 LSB
     - 0.151 LSB
     - 0.172 LSB
     - at most 0.75 LSB
     - model
   * - Missing codes, worst sample
     - 0
     - 0
     - 0
     - none
     - model
   * - SNDR, 248.5 kHz sine 1 LSB inside full scale
     - 49.64 dB
     - 49.63 dB
     - 49.60 dB
     - at least 46 dB
     - model
   * - Comparator offset before trim, worst sample
     - 14.16 mV
     - 13.26 mV
     - 14.47 mV
     - inside the trim's reach
     - extracted
   * - Comparator offset after trim, worst sample
     - 0.414 mV
     - 0.328 mV
     - 0.475 mV
     - at most 1.0 mV (stretch 0.5 mV)
     - extracted
   * - Offset drift, -40 to 85 C with the 27 C code held, worst sample
     - 1.91 mV
     - 1.31 mV
     - 2.40 mV
     - own row, at most 1.5 mV (missed)
     - extracted
   * - Comparator energy a decision
     - 1.545 pJ
     -
     -
     - own row, at most 1.3 pJ (missed)
     - extracted
   * - Comparator noise, input-referred (estimate)
     - 198 uV
     - 173 uV
     - 216 uV
     -
     - extracted, .noise
   * - vtop residual of one evaluation
     - 0.187 mV
     - 0.121 mV
     - 0.221 mV
     - at most 1.95 mV
     - extracted comparator and top switch, schematic CDAC
   * - vtop residual of one evaluation, drawn CDAC
     - 0.170 mV
     - 0.112 mV
     - 0.196 mV
     - own row, at most 1.95 mV
     - extracted comparator, CDAC and top switch
   * - Standby current, clock stopped low
     - 11.5 nA
     - 1.6 nA
     - 1734 nA
     - own row, at most 50 nA at tt
     - extracted analog blocks, controller on the kit's cell netlists
   * - Total power at 500 kS/s
     - 12.06 uW
     - 10.16 uW
     - 19.03 uW
     - at most 40 uW at tt
     - extracted analog blocks, controller on the kit's cell netlists

The inputs 0.65 and 1.15 V lie exactly on a code transition, where either
neighbouring code is ideal; the transistors and the model gave 64 and 192
there at every corner.

5 Offset and trim
=================

5.1 Trim law
------------

Code c puts c + 64 unit capacitors on the discharge node dn (the drain of the
device whose gate is inn) and the remaining 63 - c on dp, so the total on the
two nodes is the same at every code and a positive code lowers the offset.
The offset follows Vos(c) = Vos(0) - 2 (Id/gm) (artanh x(c) - artanh x(0)),
x(c) = (2c + 1) a, so the step grows slightly toward the end codes. The trim
bench finds the offset to 20 uV at every code in one-cycle runs from the
operating point, on the extracted comparator with inn floating on 2.4 pF as
vtop does in the converter. Its figures are given next; the window is codes
-18 to 18, where trimmed offsets land.

==========  ===========  =================  ============  =============  ==========
Corner      Middle step  Steps in window    Largest step  Smallest step  Reach
==========  ===========  =================  ============  =============  ==========
tt          0.810 mV     0.790 to 0.830 mV  0.889 mV      0.790 mV       52.60 mV
ss_cold     0.672 mV     0.650 to 0.693 mV  0.738 mV      0.650 mV       43.56 mV
ff_hot      0.916 mV     0.897 to 0.939 mV  0.999 mV      0.897 mV       59.49 mV
==========  ===========  =================  ============  =============  ==========

The limits are a reach of at least 40 mV on the smaller side, a largest step
of at most 1.4 mV and a positive step at every code. The middle step grows
1.36 times from ss_cold to ff_hot, because the pair's Id/gm follows
temperature at a fixed tail current.

.. image:: trim_curve.png
   :alt: Offset against trim code at tt, ss_cold and ff_hot

5.2 Trim procedure
------------------

The trim code of a die is found on a tester with the production procedure in
trim/ (Python). The die is given as a function of a trim code and a list of
DC inputs that returns the codes. The procedure ramps vin across the 127/128
transition at code 0 (41 conversions over vcm +-80 mV), takes the transition
from the code density and turns it into an offset with the nominal
attenuation Ctot / (Ctot + Cp) of 1/1.0207, from the C_k and Cp that the
model bench measured at tt on the drawn CDAC, top switch and comparator
(2566.9 and 53.2 fF, single-bench run). It then predicts the code from the
nominal step of 0.81 mV, measures the offset there with a fine ramp of 33
conversions, corrects the step with the two measurements and measures the
codes that the corrected step points to until the best one has been
measured. Most trims take 107 or 140 conversions.

.. code-block:: python

   from trim import trim_die

   def die(code, vins):
       tester.set_trim(code)
       return [tester.convert(vin) for vin in vins]

   result = trim_die(die)
   print(result.code, result.offset, result.conversions)

TrimError is raised, and nothing is changed, when the die gives a code that
is not an integer from 0 to 255, when a ramp finds no transition, when the
trim does not move the offset, or when the offset lies outside the trim's
reach. The procedure's tests (tests/test_trim_procedure.py, in CI) run it on
the model as the die, with comparator noise and kT/C, at offsets of both
signs, zero, and within 2 mV of both ends of the reach, with the step of each
corner. It landed on the best code in ten of twelve cases and one code away
in the other two, which leave at most 0.61 mV.

5.3 Offset after trim
---------------------

The offset bench finds each sample's best code after forced previous
decisions of both polarities, each forced by the DAC side of the 2.4 pF
capacitor on inn as in the converter, and reports the worse of the two
offsets. The history is the offset after a forced 1 minus that after a
forced 0. The figures over 24 samples a corner are given next, on the
extracted comparator.

==========  ==================  =================  ==================  ============
Corner      Before trim, worst  After trim, worst  History             Drift, worst
==========  ==================  =================  ==================  ============
tt          14.16 mV            0.414 mV           0.004 to 0.039 mV   1.91 mV
ss_cold     13.26 mV            0.328 mV           -0.003 to 0.039 mV  1.31 mV
ff_hot      14.47 mV            0.475 mV           0.002 to 0.037 mV   2.40 mV
==========  ==================  =================  ==================  ============

The drift is the largest one-cycle offset at -40 and 85 C with the code
found at 27 C held; it
is over the own row's 1.5 mV in 9 of the 72 samples. The stretch limit of
0.5 mV after trim is met in every sample.

5.4 Comparator energy
---------------------

The comparator alone on its own supply, driven as in the converter, draws
1.545 pJ a decision at tt (bench comparator_energy, mean of eight
alternating decisions, CI run of commit a95be91), against the own row's
1.3 pJ. Most of it recharges dp, dn, outp and outn at every reset, whose
capacitance the trim's reach needs.

6 Linearity
===========

DNL, INL and SNDR are measured on the real-number model (rtl/ricsar_model.sv)
wired around the controller's RTL and run in Icarus. Its parameters come from
block simulations at the same corner and mismatch sample, which the model
bench makes and prints with their units:

- every bit capacitance C_k and the top-plate parasitic Cp from one .ac of the
  CDAC with the open top switch and the comparator on vtop, each bottom plate
  through its own 0 V source;
- the sampling array's on-resistance over 0.4 to 1.4 V and the top switch's
  at vcm from a .dc, which set the tracking time constant;
- the trim law fitted to one-cycle offset searches at codes -64, -32, 0, 31
  and 63 on the extracted comparator;
- the comparator noise from a shorter run of the noise bench's .noise, and
  the kickback residual of each decision from a shorter run of the kickback
  bench;
- the open switches' leakage onto vtop from an operating point.

The records use the code that the fitted law says cancels the offset best.
The kickback residual is applied once, as that of the last decision, because
vtop's charge is conserved and the comparator's nodes return to the same state
before every edge after the first (design note 24). DNL and INL come from the
code density of a ramp of 64 conversions a code over the whole range and 2 LSB
beyond it, with the end-point line.

The model's figures in the CI run of commit a95be91 are given next, on the
extracted comparator, CDAC and top switch. Each corner ran without mismatch
and with 24 fixed-seed samples.

=======  =========  =====================  =================  =================  =================  =================  =============
Corner   Trim code  DNL, INL, no mismatch  SNDR, no mismatch  DNL, worst sample  INL, worst sample  SNDR, samples      Missing codes
=======  =========  =====================  =================  =================  =================  =================  =============
tt       -4         0.141, 0.101 LSB       49.63 dB           0.172 LSB          0.146 LSB          49.50 to 49.65 dB  none
ss_cold  -4         0.109, 0.073 LSB       49.64 dB           0.172 LSB          0.151 LSB          49.57 to 49.69 dB  none
ff_hot   -3         0.141, 0.111 LSB       49.60 dB           0.203 LSB          0.172 LSB          49.49 to 49.65 dB  none
=======  =========  =====================  =================  =================  =================  =================  =============

The worst DNL differs from the 0.156 LSB of the schematic CDAC, because the
extracted netlist lists the units in another order, so each sample's seed
draws another mismatch for each unit (design note 38). The quantisation
limit for the sine's amplitude is 49.86 dB.

.. image:: model_linearity.png
   :alt: DNL and INL of the worst mismatch sample

7 Dynamic performance
=====================

SNDR is measured on 1024 coherent samples of a 509/1024 fs sine (248.5 kHz)
of 0.496 V amplitude, one LSB inside full scale, with no window. The model
tracks the input through the source, the sampling switch's on-resistance at
the input voltage and the top switch in series with the CDAC, freezes it with
kT/C noise at the sampling instant, and adds the comparator noise at every
decision. The quantisation limit for this amplitude is 49.86 dB.

.. image:: model_spectrum.png
   :alt: Output spectrum of the model at tt

8 Power
=======

8.1 Power in conversion
-----------------------

Power is averaged over the ten DC conversions of the converter bench at
500 kS/s, with the controller as its gate-level netlist of kit cells. The
kit's cell netlists hold no junction areas and no wiring inside the cells,
so the controller's figures, the totals and the clocked standby current
understate a drawn controller. It counts vdd and the power that each
reference source delivers. Each block's vdd pin has a supply source of its
own in the bench's deck, so the split by block comes from the same run as
the total. The figures of the CI run of commit a95be91 are given next.
vrefh's power is the CDAC's charge, taken through the drivers. vrefl sinks
current on average, the charge of bottom plates sampled above it, and vcm's
average current depends on the inputs, so both sources must sink as well as
source. A reference that absorbs power counts as zero in the total.

==============================================  ==========  ==========  ==========
Block                                           tt          ss_cold     ff_hot
==============================================  ==========  ==========  ==========
Controller                                      3.836 uW    3.201 uW    4.893 uW
Comparator (StrongARM, trim banks, SR latch)    6.042 uW    4.643 uW    10.559 uW
Sampling switch and its drive chain             0.341 uW    0.268 uW    0.794 uW
Bottom-plate drivers, logic side                0.189 uW    0.140 uW    1.342 uW
Top switch                                      0.008 uW    0.006 uW    0.017 uW
vrefh, the CDAC's charge through the drivers    1.646 uW    1.903 uW    1.430 uW
Total                                           12.062 uW   10.161 uW   19.034 uW
==============================================  ==========  ==========  ==========

The controller's own row (at most 4 uW at tt) is met on the kit's cell
netlists. The own row of the total, at most 11 uW at tt, is not: without the
controller the converter draws 8.226 uW at tt, most of it in the comparator,
whose own energy row is open too (section 5.4). Three attempts are recorded
in doc/attempts/.

8.2 Power-down
--------------

pd is sampled on rising clk, like start, and only by the controller's sleep
flip-flop. The edge that takes pd high puts the converter to sleep: the top
switch closes and holds vtop at vcm, the sampling switches open, and the
comparator's bias source turns off while a pull-down holds its bias node at
0 V. A conversion in progress is aborted: the drivers and the comparator's
clock turn off at the next falling edge, done does not rise and code keeps
the last result. The controller's clock gates then stop every clock but the
sleep flip-flop's. Reset puts the converter to sleep in the same way.

The edge that takes pd low wakes the converter, and a start seen at the next
rising edge begins c0, so a conversion samples two cycles after that edge
and the comparator's first decision comes three cycles after it. A start
held high through the wake-up is taken at the first edge at which the
converter is awake; a start pulse at the wake edge itself is ignored. If pd
was taken in c1 to c9 and the clock stopped at once, the wake-up takes one
edge more.

With the clock running in power-down, the sleep flip-flop and the
sequencer's clock gate still toggle, so the integrator should stop the clock
low once pd has been taken. The bench of row standby_current sets pd from
reset, runs the clock for nine cycles, stops it low for 2.2 us and starts it
again, lowers pd two cycles later with start high, and converts 0.899 and
0.901 V. The clocked figure is the mean over the last five cycles before the
stop, the stopped one over the 100 ns before 2 us after it. The figures of
the CI run of commit a95be91 are given next, with the comparator, the CDAC
and the top switch extracted and the controller on the kit's cell netlists.

==============================================  ==========  ==========  ==========
Standby                                         tt          ss_cold     ff_hot
==============================================  ==========  ==========  ==========
Current, clock stopped low (limit 50 nA at tt)  11.48 nA    1.64 nA     1734 nA
Current, 5 MHz clock running (1 uA at tt)       120.9 nA    93.3 nA     1934 nA
First conversion after wake-up, 0.899 V         127         127         127
Second conversion after wake-up, 0.901 V        128         128         128
==============================================  ==========  ==========  ==========

At ff_hot the stopped current is leakage of the analog blocks, most of it
in the comparator and the bottom-plate drivers; the controller took
10.0 nA of it. Every wake-up starts with the bias node at 0 V, so the
two conversions above are the worst case for a slow bias restart; the
comparator alone restarts its bias to 99.9 % in 226, 293 and 176 ns at tt,
ss_cold and ff_hot (extracted comparator, outside CI), inside the 600 ns
before its first decision.

The current of the standby bench at tt is plotted next. The spikes are the
clock edges that still reach the sleep flip-flop and the sequencer's clock
gate, and the flat part from 1.9 to 4.1 us is the stopped clock. The first
0.1 us, before the first clock edge, is the operating point, where the
datapath's clock gates hold no level yet (design note 42).

.. image:: standby_current.png
   :alt: Supply and reference current through power-down and wake-up at tt

9 Timing
========

A conversion takes ten clock cycles c0 to c9 of T = 200 ns. The controller
changes the DAC on falling edges and the comparator decides on rising edges,
so the DAC has 100 ns to settle and the comparator 100 ns to decide. The
events of a conversion are given next.

================  ===========================================================
Time              Event
================  ===========================================================
0 (c0 rising)     trk and smp high, the top switch and sampling gates close
T (c1 rising)     trk and smp low, the top switch opens (sampling instant)
1.5T              drivers on, DAC word 1000_0000
2T to 9T          comparator clock, bit 7 to bit 0 decided
2.5T to 8.5T      previous decision registered, next trial bit set
9.5T              bit 0 registered, code and done updated, drivers off
10T               next c0 if start is high, else idle with trk high
================  ===========================================================

start is sampled on rising clk in idle and in c9. A pulse that covers one
rising edge in idle gives one conversion, a pulse that covers none gives
none, and start during a conversion or while the converter is powered down
is ignored. Reset clears every register and leaves the converter powered
down, with the top switch closed and every other switch open; the first
rising edge after reset with pd low wakes it into idle, and the second can
begin c0 (section 8.2). A reset is needed after power-up, because the cycle
counter can power up in an unused state, which neither start nor pd leaves.
The comparator's slowest decision for 0.1 mV after an opposite decision is
30.4, 33.8 and 28.3 ns at tt, ss_cold and ff_hot (limit 50 ns, extracted).

10 Controller
=============

The controller (rtl/sar_ctrl.sv) is synthesised by Yosys to sky130_fd_sc_hd
for the converter's transistor runs, and goes through the stock OpenROAD flow
on sky130hd (flow/) with the slow (ss, -40 C, 1.6 V) and fast (ff, 100 C,
1.95 V) Liberty corners and a 5 % derate.

Its sequencer counts the cycles with a five-bit Johnson counter, which moves
one bit a cycle, so every cycle decodes from two bits without glitches, and
tracking is the decode of c0. The kit's integrated clock gates (dlclkp_1)
stop the sequencer's clock in power-down, clock each half of the SAR
register only in the five cycles that set or decide its bits (bits 7 to 4 in
c1 to c5, bits 3 to 0 in c5 to c9) and the code register only when it loads.
Tracking clears the SAR register through its flip-flops' reset. A gate for
each bit would draw more than the bit it stops, because the kit's gate loads
the clock with a 4.15 fF pin and its latch toggles with every clock (design
note 39). drv_en is a latch with reset that is open while clk is low, and
cmp_clk is the sequencer's clock ANDed with it. The netlist holds
88 cells, 24 of them flip-flops and four clock gates.

The checks of the controller in the CI run of commit a95be91 are given
next.

=============================================  ==============================
Check                                          Result
=============================================  ==============================
Controller bench around the model              0 failed of 6162 checks
Unknown output bits after reset (Icarus)       0
Routing DRC and antenna violations             0
Worst setup slack, slow and fast               17.44 ns (slow)
Worst hold slack, slow and fast                0.143 ns (fast)
Clock gate enables, worst setup and hold       17.95 ns (slow), 0.847 ns (fast)
Gated clocks while off, highest level          2.21 mV (ff_hot; row limit 90 mV)
=============================================  ==============================

OpenSTA times the enable of each kit clock gate against its own setup and
hold arcs, which keeps the gate free of glitches, but it infers no check on
the AND gate of cmp_clk, because that gated clock leaves the block. Row
gated_clock_runt stands in: in the gate-level bench at every corner, the
highest level of cmp_clk and of each datapath gate's output while it must
stay low (the open item gated_clock_check of signoff/pending records this).

11 Layout
=========

The comparator core is drawn in Magic from the kit's device generators, with
no router, and is symmetric about one vertical axis. The input pair is a
common-centroid quad with dummies at both ends, the dp trim bank lies left
and the dn bank right as its mirror, and each bit's units are spread over
its bank. The power-down input pd reaches the bias source's gate and the
bias pull-down, which sits beside the source row, on a track of the source
row's own channel, so it crosses neither the inputs nor dp and dn (0.03 fF
at most to outp or outn in the extraction). Its checks are given next, from
``signoff run signoff/comparator.toml``.

=============================================  ==============================
Check                                          Result
=============================================  ==============================
DRC (KLayout deck and Magic's full rules)      no violation
Antenna (Magic's antennacheck, make antenna)   0 violations
LVS (Netgen)                                   340 devices and 14 ports match
Area (78.25 x 64.68 um)                        5096.6 um2
Extracted wiring on dp and dn                  33.35 and 33.45 fF
=============================================  ==============================

.. image:: comparator_layout.png
   :alt: Comparator core layout

The CDAC is a 16 x 16 array of 2 x 2 um MIM units at a pitch of 5.0 x
3.6 um, set by the spacing that the kit keeps between metal 3 and an
unrelated MIM, inside a ring of dummy units whose plates sit on vss. Each
bit of two units or more is mirrored about both axes of the array, and bits
0 and 1 and the dummy share the four centre units. The outer columns hold
bits 7, 6, 5 and 4 in proportion to their units, so that every bit has the
same share of units beside the ring (design note 35). Each unit's bottom
plate drops to a metal 2 track under its column, and the nine bottom-plate
nets leave on the south edge in bit order at a pitch of 5.0 um. The top
plates join on one metal 4 strap a column and leave north on metal 5, so no
bottom-plate wire runs beside vtop outside the array.

The top switch is drawn as its own cell, with the nfet and pfet of the
transmission gate mirrored about the axis on which vtop leaves on metal 4,
and the inverter for the pfet's gate below them.

The checks of both cells are given next, from ``signoff run
signoff/cdac.toml`` and ``signoff run signoff/top_switch.toml`` in the CI
run of commit a95be91, with ``make antenna`` of the same run.

=============================================  ==================  ==================
Check                                          CDAC                Top switch
=============================================  ==================  ==================
DRC (KLayout deck and Magic's full rules)      no violation        no violation
Antenna (Magic's antennacheck, make antenna)   0 violations        0 violations
LVS (Netgen)                                   256 devices match   4 devices match
Area (bounding box)                            7198.3 um2          27.8 um2
Extracted wiring, whole cell                   619.7 fF            5.6 fF
Own row, worst of three corners                0.045 unit          0.323 mV
Own row's limit                                0.1 unit            0.5 mV
=============================================  ==================  ==================

.. image:: cdac_layout.png
   :alt: CDAC layout

.. image:: top_switch_layout.png
   :alt: Top switch layout

The sampling switch, the bottom-plate drivers and the macro's top level are
not drawn yet, and every figure that uses them is from their schematics.

12 Verification
===============

12.1 Planted faults
-------------------

Each planted fault is a patch that signoff applies to a copy of the
project, whose first lines say that it is a deliberate test bug. The faults
and the checks that caught them in the CI run of commit a95be91 are given
next.

==========================================  ======================================  ======================================
Fault                                       Patch                                   Caught by
==========================================  ======================================  ======================================
Top switch's pfet gate on trk               top_switch_pfet_gate.patch              top_switch_hold, 93.6 to 101.0 %
CDAC bit 5 with 31 units                    cdac_bit5_short.patch                   sndr, 44.58 to 44.70 dB
One unit of bit 7 wired to bp6              cdac_bit7_unit_on_bp6.patch             LVS of signoff/cdac.toml
Inn device's drain drawn on dp              inn_drain_on_dp.patch                   LVS of signoff/comparator.toml
Trial bit kept at 1 when cmp is 0           trial_bit_stuck.patch                   logic_bench, 657 failed checks
pd that does not abort a conversion         pd_no_abort.patch                       logic_bench, 296 failed checks
==========================================  ======================================  ======================================

The patches are in tests/faults/. The two faults of the top switch and bit
5 patch both the schematic and the layout script, so that LVS still
matches and the extraction carries the fault. The top switch's own row
(injection into 2.4 pF) does not see its fault, because the planted pfet
keeps vtop at vcm (design note 37).

12.2 Crossings of the corners
-----------------------------

``make crossings`` runs the trim, top_switch, sampling_switch_ron and
bp_driver_settling benches of signoff/ricsar.toml and the decision bench of
signoff/comparator.toml at three crossings of the corners: ss at 85 C and ff
at -40 C, each at its own corner's supply, and ff at 85 C with the supply at
1.7 V. The figures below are from one run on the tree of commit e44994f,
outside CI (``signoff sim ... --at``, which is not a sign-off), on the
extracted comparator for trim and decision and on the schematics, with
estimated wire loads, for the others. Every row was met there.

==================  =========  ============  =============  ======================  ========  =========  =========
Crossing            Reach      Largest step  Smallest step  Tail margin, -64 / 63   Decision  Injection  Hold
==================  =========  ============  =============  ======================  ========  =========  =========
ss, 1.7 V, 85 C     55.09 mV   0.921 mV      0.831 mV       58.9 / 93.1 mV          34.3 ns   0.068 mV   3.2e-5 %
ff, 1.9 V, -40 C    45.72 mV   0.768 mV      0.684 mV       43.4 / 77.1 mV          29.2 ns   0.303 mV   9.7e-6 %
ff, 1.7 V, 85 C     51.19 mV   0.858 mV      0.771 mV       101.6 / 137.0 mV        39.4 ns   0.210 mV   0.0025 %
==================  =========  ============  =============  ======================  ========  =========  =========

The sampling array's largest on-resistance there was 78.9, 34.0 and
49.1 Ohm, and the bottom-plate error 60 ns after an edge at most 0.0003 mV.
The decision at ff with 1.7 V and 85 C is the slowest found, 39.4 ns
against the 50 ns limit. The crossings have not been run on the drawn CDAC
and top switch.

12.3 CPU time
-------------

Every bench runs one ngspice thread. The CPU times that the benches
printed in the CI run of commit a95be91 are given next, where signoff runs up
to eight benches at once, against the budgets of the plan. The converter's
time includes its trim code search and the model's block runs, which go on
while its transistors run; its budget and the standby bench's are set from
this run, since the clock-gated controller and trtol 1 (design note 43)
made the earlier budget of 900 s, set for the previous controller, obsolete.

==========================================  ============  ============  ============  =====================
Bench                                       tt            ss_cold       ff_hot        Budget
==========================================  ============  ============  ============  =====================
converter, with the model's block runs      1224.1 s      1296.4 s      1179.1 s      25 min, set from this run
standby, with its trim code search          328.8 s       347.0 s       336.3 s       8 min, set from this run
sar_ctrl_gates, ngspice alone               152.9 s       177.0 s       135.7 s       none
trim                                        265.4 s       221.7 s       316.1 s       360 s
offset, a sample (24 a corner)              54.3-101.8 s  57.2-146.1 s  66.1-101.2 s  60 s
model, a run (25 a corner)                  51.9-81.0 s   51.8-78.2 s   58.7-90.4 s   2 min for sndr
model, its mismatch part                    22.5-43.6 s   22.6-46.7 s   28.3-48.7 s   30 s
decision (comparator.toml)                  58.1 s        49.1 s        67.1 s        60 s
==========================================  ============  ============  ============  =====================

The offset bench is over its budget in 66 of 72 samples, mostly those whose
decisions near the threshold are read again at 95 ns (design note 23), the
model's mismatch part in 54 of 75 runs and the decision bench at ff_hot
(58.3 s there in the CI run of commit 12fb94a, on the same tree but for the
gate-level bench's step); each stands in signoff/pending. The gate-level
bench runs at a 2 ns largest step, which at tt gave the same codes, delays
and gated-clock levels as 0.5 ns in 60 % of the time. The whole of
``.ci/run`` took 40.6 minutes and 296 CPU minutes on 8 cores, under the
plan's 45 minutes but over 40 (41.5 minutes before the gate-level bench's
step was coarsened).

13 Known limits
===============

The following limits stand at this release.

- The comparator core, the CDAC and the top switch are drawn and extracted;
  the sampling switch, the bottom-plate drivers, the controller and the top
  level are schematics or gate-level netlists with estimated wire loads.
- The crossings of the corners were last run on the schematic CDAC and top
  switch.
- DNL, INL and SNDR come from the model, which is checked against the
  transistors on ten DC inputs only.
- The drift with the 27 C code held reaches 2.40 mV at ff_hot, over the own
  row's 1.5 mV; the comparator draws 1.545 pJ a decision against its own
  row's 1.3 pJ, and the converter 12.06 uW at tt against the own row's
  11 uW.
- In power-down the clock should be stopped; with it running the converter
  draws 120.9 nA at tt. At ff_hot the stopped standby current is
  1.73 uA, mostly leakage of the analog blocks.
- Comparator noise is a .noise estimate at a bias point taken from a
  transient.
- The controller's power comes from the kit's cell netlists, without
  junctions or wiring inside the cells, and understates a drawn controller.
- The CPU budgets of the plan for the offset, decision and model benches are
  missed, and so are three design budgets of the trim step (window, spread
  and the reach budget at ss_cold); they stand in the project's list of open
  items with their figures (signoff/pending, printed by CI), with the three
  own rows above and the clock-gate check that OpenSTA does not make on
  cmp_clk. No row of the specification stands there.

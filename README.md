# ricsar

ricsar is an 8-bit, 500 kS/s single-ended SAR ADC macro for SKY130 microcontrollers. The input is
sampled on the bottom plates of a 256-unit MIM capacitor DAC, and a StrongARM comparator compares
the floating top plate (vtop) with vcm once per bit. The comparator's input pair is small, so it
disturbs vtop little, and the offset that the small pair leaves is removed by a complementary
capacitive trim on its two discharge nodes. A controller of sky130_fd_sc_hd cells runs ten 200 ns
cycles per conversion from a 5 MHz clock.

Every analog block is a hand-written SPICE subcircuit in cells/, and the controller runs as its
gate-level netlist of kit cells. The comparator core (StrongARM latch, both trim banks, trim
inverters and SR latch) is drawn in Magic from the kit's device generators, and every comparator
bench and the whole-converter bench simulate its extracted netlist. The sampling switch, CDAC,
bottom-plate drivers and top switch are simulated as schematics with estimated wire loads.
Linearity and SNDR come from a real-number SystemVerilog model (rtl/ricsar_model.sv) wired around
the controller's RTL, whose parameters the model bench measures on those blocks at each corner and
mismatch sample. The production trim procedure is in trim/, the controller's OpenROAD flow in flow/,
and the datasheet in doc/datasheet.rst.

```
            rsrc_in                 bp[8:0]                   vtop
 vin ──/\/\──► sampling_switch ──────────┬──► cdac ────────────┬───────────► inn ┐
                   ▲ trk                 │   (256 Cu)          │                 │ comparator ──► cmp ─┐
                   │             bp_driver x9                 top_switch ◄─ vcm ► inp ┘ (strongarm,     │
 vrefh, vrefl ─────┼──────────►  ▲ dac[8:0], drv_en            ▲ trk                   trim banks,     │
                   │             │                             │                      sr_latch)        │
 clk, rst_n, start ► sar_ctrl ───┴─────────────────────────────┴──── cmp_clk ──────► ▲   ▲ trim[6:0]   │
                     (sky130_fd_sc_hd) ◄─────────────────────────────────────────────┼───┼─────────────┘
                          └──► code[7:0], done                                        cmp_clk
```

## 1 Results

The table below gives the figures of the CI run of commit e44994f: `.ci/run` on a clean clone with
an empty HOME, which took 25.7 minutes on 8 cores. Its `signoff run signoff/comparator.toml` ended
SIGNOFF PASS, and its `signoff run signoff/ricsar.toml` SIGNOFF OPEN: every row of the
specification was met, and the two own rows that this step of the design added, comparator_energy
and offset_drift_held, were missed and stand on signoff/pending with their figures. The CI run of
commit be15b03, on a clean clone in 27.8 minutes, gave every figure the same, with the same
verdicts, but for the decision times (within 0.04 ns, the decision bench now searching by secant
steps); in it the own row offset_drift_held was judged at all three corners (in the run of e44994f
at tt alone), and the row comparator_energy read its three records of attempts from doc/attempts/
(in the run of e44994f they were text, which signoff listed as an error). The CI run of commit
37de9b7, on a clean clone in 29.5 minutes, gave every figure and verdict as be15b03 but for the
energy per decision, 1.546 pJ, from the energy deck now driving inn as the converter does. "Extracted" means that the comparator core was simulated as
its C-only extraction from the Magic layout, with the other blocks as schematics with estimated
wire loads; "schematic" means the hand-written netlists with the kit's models alone; "model" means
the real-number model, whose parameters the model bench measured at the same corner and sample on
the extracted comparator and the schematics. Rows marked (own) are the project's own, not the
specification's; stretch rows are reported and do not gate. signoff's report labels every row of a
command bench "on the schematic"; in these runs the comparator was the netlist extracted by Magic
(build/signoff/ricsar/netlists/comparator.spice).

| Row | What | Limit | Worst | At | Status | Source |
|---|---|---|---|---|---|---|
| trim_reach | Offset moved by the trim from code 0 to either end code, smaller side | at least 40 mV | 43.57 mV | ss_cold | met | extracted |
| trim_step | Largest offset change between adjacent trim codes | at most 1.4 mV | 1.01 mV | ff_hot | met | extracted |
| trim_monotonic | Smallest offset change between adjacent trim codes (monotonicity) | at least 0 mV | 0.653 mV | ss_cold | met | extracted |
| offset_after_trim | Offset after trim, best code at that corner and sample, absolute value | at most 1 mV | 0.467 mV | ff_hot sample 2 | met | extracted |
| offset_after_trim_stretch | Offset after trim, stretch limit | at most 0.5 mV | 0.467 mV | ff_hot sample 2 | met (stretch) | extracted |
| offset_before_trim | Offset before trim (code 0), absolute value | no limit | 15.16 mV | ff_hot sample 12 | measured | extracted |
| offset_drift | Offset over -40 to 85 C with the 27 C code held, largest absolute value | no limit | 2.01 mV | ff_hot sample 4 | measured | extracted |
| comparator_noise | Comparator input-referred noise from .noise, an estimate | no limit | 216.3 uV | ff_hot | measured | extracted |
| vtop_disturbance | VTOP disturbance from one comparator evaluation, residual at the next comparator edge | at most 1.95 mV | 0.213 mV | ff_hot | met | extracted comparator, schematic CDAC |
| conversion_typical | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 0 codes | tt | met | extracted comparator |
| conversion_corners | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 0 codes | tt, ss_cold, ff_hot | met | extracted comparator |
| power | Total power of supply and references with the gate-level controller, 500 kS/s | at most 40 uW | 14.38 uW | tt | met | extracted comparator |
| model_agreement | Real-number model against the transistors on the DC set, largest code difference | at most 1 codes | 0 codes | every corner | met | model and extracted comparator |
| dnl | DNL, largest absolute value, at the worst mismatch sample | at most 0.5 LSB | 0.156 LSB | tt sample 23 | met | model |
| missing_codes | Missing codes at the worst mismatch sample | at most 0 codes | 0 codes | every tt sample | met | model |
| inl | INL, largest absolute value, at the worst mismatch sample | at most 0.75 LSB | 0.141 LSB | tt sample 7 | met | model |
| sndr | SNDR, coherent near-Nyquist sine one LSB inside full scale, with tracking, comparator noise and kT/C | at least 46 dB | 49.63 dB | tt | met | model |
| sndr_stretch | SNDR, stretch limit | at least 48 dB | 49.63 dB | tt | met (stretch) | model |
| logic_bench | Failed checks of the self-checking controller bench around the model | at most 0 checks | 0 of 4186 checks | | met | RTL and model in Icarus |
| logic_reset | Output bits unknown after reset in the Icarus reset test | at most 0 bits | 0 bits | | met | RTL in Icarus |
| flow_violations | Routing DRC and antenna violations of the controller after the stock flow | at most 0 count | 0 | | met | OpenROAD flow |
| flow_setup_slack | Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | 0.000 ns | slow and fast | met | OpenROAD flow |
| flow_hold_slack | Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | 0.108 ns | fast | met | OpenROAD flow |
| comparator_area | Area of the drawn comparator core, reported, never gating | no limit | 5096.6 um2 | | measured | layout |
| decision_time (own, comparator.toml) | Clock edge to cmp at half supply for 0.1 mV after an opposite decision | at most 50 ns | 33.8 ns | ss_cold | met | extracted |
| offset_drift_held (own) | Offset at -40 and 85 C with the 27 C code held, largest absolute value | at most 1.5 mV | 2.01 mV | ff_hot sample 4 | missed, pending | extracted |
| comparator_energy (own) | Comparator supply energy per decision at tt, mean of eight alternating decisions | at most 1.3 pJ | 1.546 pJ | tt | missed, pending (three attempts) | extracted |
| dnl_extremes (own) | DNL at the worst mismatch sample of ss_cold and ff_hot | at most 0.5 LSB | 0.156 LSB | ff_hot sample 6 | met | model |
| missing_codes_extremes (own) | Missing codes at the worst mismatch sample of ss_cold and ff_hot | at most 0 codes | 0 codes | every sample | met | model |
| inl_extremes (own) | INL at the worst mismatch sample of ss_cold and ff_hot | at most 0.75 LSB | 0.136 LSB | ff_hot sample 13 | met | model |
| top_switch_settling (own) | vtop from vcm at the end of tracking after a 1 V input step | at most 1 mV | 0.0532 mV | ss_cold | met | schematic |
| top_switch_injection (own) | vtop step when the top switch opens | at most 0.5 mV | 0.272 mV | ss_cold | met | schematic |
| top_switch_hold (own) | vtop change over one decision after bit 7 switches, share of its step | at most 1 % | 1.8e-5 % | ff_hot | met | schematic |
| sampling_switch_ron (own) | Equivalent on-resistance of the sampling array, largest over 0.4 to 1.4 V | at most 300 Ohm | 122.9 Ohm | ss_cold | met | schematic |
| sampling_switch_ron_spread (own) | Spread of the sampling array's on-resistance over 0.4 to 1.4 V | at most 150 Ohm | 102.4 Ohm | ss_cold | met | schematic |
| bp_driver_settling (own) | Bottom-plate error 60 ns after a driver edge, bits 7 and 6 (a quarter LSB) | at most 0.977 mV | 0.00028 mV | ss_cold | met | schematic |

The offset_drift_held figure is the largest over the three corners' 72 samples, as the run of
be15b03 judged it (that of e44994f judged tt alone, 1.61 mV at tt sample 4). The setup slack of 0.000 ns is the D pin of the enable latch of the
comparator clock, which borrows time while it is open; section 1.5 gives the other endpoints.
signoff/pending holds the two own rows above, three design budgets of the plan that are missed
(section 1.1), the antenna check that signoff does not make on a drawn block (section 4) and the CPU
budgets of the plan that are missed (section 5).

### 1.1 Trim

The trim bench's figures at the three corners are given next, all on the extracted comparator in
the CI run of commit e44994f. The middle step is the mean step over codes -8 to 8, the window is
codes -18 to 18, and the tail margin is the tail current source's vds - vdsat 1.5 ns after the clock
edge at codes -64 and 63. The trim units are 0.28 um long (design note 28).

| Corner | Middle step | Steps in the window | Largest step | Smallest step | Reach | Tail margin at -64 and 63 |
|---|---|---|---|---|---|---|
| tt | 0.811 mV | 0.791 to 0.830 mV | 0.888 mV (code 58) | 0.791 mV | 52.61 mV | 40.2 and 75.9 mV |
| ss_cold | 0.671 mV | 0.653 to 0.690 mV | 0.745 mV (code 62) | 0.653 mV | 43.57 mV | 24.1 and 52.2 mV |
| ff_hot | 0.917 mV | 0.899 to 0.943 mV | 1.010 mV (code 60) | 0.899 mV | 59.52 mV | 49.2 and 92.7 mV |

The plan's budgets for this step of the design are met in part. The largest step, at most 1.25 mV,
is met. Three are missed and stand on signoff/pending: the steps in the window at ff_hot (0.943 mV
against 0.85 mV), the spread of the middle step, 0.917 / 0.671 = 1.37 against 1.24, and the reach at
ss_cold, 43.57 mV against 44 mV (the specification's limit, 40 mV, is met). The fixed tail current
leaves the pair's Id/gm following temperature; a bias that would hold the overdrive ran out of
headroom (design note 29). The extracted wiring is 33.35 fF on dp and 33.45 fF on dn.

### 1.2 Offset

Each corner ran 24 fixed-seed mismatch samples on the extracted comparator, in the CI run of commit
e44994f. The offset after trim is the worse of the offsets after a forced previous decision of each
polarity, at the code that best cancels it. The history is the offset after a forced 1 minus that
after a forced 0; the forced decision comes from the DAC side of the 2.4 pF capacitor on inn, as in
the converter (design note 27). The drift is the largest one-cycle offset at -40 and 85 C with the
code found at 27 C held.

| Corner | Before trim, largest | After trim, largest | Samples over 0.45 mV | History | Drift, largest | Samples over 1.5 mV drift | Codes |
|---|---|---|---|---|---|---|---|
| tt | 14.32 mV | 0.369 mV | 0 | -0.006 to 0.037 mV | 1.61 mV | 2 | -17 to 2 |
| ss_cold | 13.70 mV | 0.313 mV | 0 | -0.022 to 0.063 mV | 1.65 mV | 1 | -19 to 3 |
| ff_hot | 15.16 mV | 0.467 mV | 1 | -0.005 to 0.034 mV | 2.01 mV | 7 | -16 to 3 |

The rms offset before trim over the 24 samples is 4.7, 4.4 and 4.8 mV at tt, ss_cold and ff_hot. The
stretch row, at most 0.5 mV after trim, is met at every corner; the plan's aim of 0.45 mV is missed
by one sample at ff_hot. The history, 0.21 to 0.25 mV before, was an artefact of how the bench forced
the previous decision (design note 27). The drift with the 27 C code held is over the own row's
1.5 mV in 10 of the 72 samples. At -40 C it follows the code, the trim's shift with a smaller
step; at 85 C it follows the sample rather than the code (design note 32). One sample at ss_cold took code -19, outside the plan's window of
codes -18 to 18. In 13 of the 72 samples some decisions near the threshold were still resolving
50 ns after the clock edge and were read again at 95 ns, where the controller reads them (design
note 23).

The comparator draws 1.546 pJ from its own supply a decision at tt (bench comparator_energy, mean
of eight alternating decisions after a warm-up clock edge, CI run of commit 37de9b7), against the
own row's 1.3 pJ. From that commit the deck moves inn through the DAC side of its 2.4 pF capacitor
with inp at vcm, as the converter does; moving inp instead, as before, gave 1.545 pJ (design note
34). Most of it resets dp, dn, outp and outn; design note 30 and the three records in doc/attempts/
give the attempts.

### 1.3 Conversions

The converter bench (`make convert`, and row conversion_corners in CI) finds the trim code at its
corner with the offset bench's code search on the extracted comparator (without mismatch), then runs
ten DC conversions of the whole converter (sampling switch, CDAC, drivers, top switch and comparator
on transistors, the controller as its gate-level netlist of kit cells) at 500 kS/s. While the
transistors run, it measures the model's parameters at the same corner and converts the same ten
inputs on the model at the same trim code. In the CI run of commit e44994f every transistor code
equalled the ideal one at all three corners, as in the runs of 03a24e8, b3c0608, 511945a and
9b46fcc, and every model code equalled the transistor code; where the ideal input falls on a
transition (0.65 and 1.15 V) either code counts.

| Corner | Trim code | Transistor codes for 0.45, 0.55 ... 1.35 V | Model codes where they differ | Largest error | Power (vdd, vrefh) |
|---|---|---|---|---|---|
| tt | -4 | 12 38 64 89 115 140 166 192 217 243 | none | 0 codes | 14.38 uW (13.12, 1.26) |
| ss_cold | -4 | 12 38 64 89 115 140 166 192 217 243 | none | 0 codes | 11.32 uW (9.77, 1.56) |
| ff_hot | -3 | 12 38 64 89 115 140 166 192 217 243 | none | 0 codes | 20.92 uW (19.88, 1.04) |

vrefl and vcm draw no measurable power in these runs. With the 0.35 um trim units (CI run of commit
9b46fcc) the power at tt was 14.85 uW; the shorter units lower the comparator's Csum.

The power of each block at tt comes from `make power-split`, outside CI: the converter deck with the
top level's blocks each fed through a 0 V probe from vdd, over three conversions (0.45, 0.95 and
1.35 V, codes 12, 140 and 243) at the tt trim code. The probes slow the run about threefold, so it
does not use all ten inputs. The figures below are from one run on the tree of commit e44994f, with
the extracted comparator (6.36 uW for the comparator on the tree of 9b46fcc, with the longer trim
units).

| Block | Power at tt |
|---|---|
| Controller (gate-level netlist of kit cells) | 5.69 uW |
| Comparator (StrongARM, trim banks, SR latch) | 5.90 uW |
| Sampling switch and its drive chain | 0.27 uW |
| Bottom-plate drivers, logic side | 0.19 uW |
| Top switch | 0.005 uW |
| vdd in all | 12.05 uW |
| vrefh, through the drivers into the CDAC | 1.20 uW |
| Total | 13.25 uW |

The probes account for all of vdd to within 0.001 uW. Over these three inputs vdd draws less than
over the ten of the converter bench (13.12 uW), because the codes differ.

### 1.4 Model

The model bench measures the model's parameters on the blocks at each corner and mismatch sample and
prints each with its unit: every C_k and Cp from one .ac, the sampling array's and top switch's
on-resistance from a .dc, the trim law fitted to one-cycle offset searches at five codes, the comparator
noise and kickback residual from shorter runs of the noise and kickback benches, and the open
switches' leakage. The model then converts a ramp of 64 conversions a code, for DNL, INL and missing
codes, and 1024 samples of a 509/1024 fs sine one LSB inside full scale, for SNDR, at the code that
its fitted law gives. The figures of the CI run of commit e44994f are given next; each corner ran
without mismatch and with 24 fixed-seed samples.

| Corner | Trim code | DNL, INL (no mismatch) | SNDR (no mismatch) | DNL, worst sample | INL, worst sample | SNDR, samples | Missing codes |
|---|---|---|---|---|---|---|---|
| tt | -4 | 0.109, 0.093 LSB | 49.63 dB | 0.156 LSB | 0.141 LSB | 49.53 to 49.67 dB | none |
| ss_cold | -4 | 0.094, 0.063 LSB | 49.67 dB | 0.125 LSB | 0.117 LSB | 49.49 to 49.76 dB | none |
| ff_hot | -3 | 0.125, 0.094 LSB | 49.64 dB | 0.156 LSB | 0.136 LSB | 49.52 to 49.66 dB | none |

The quantisation limit for the sine's amplitude is 49.86 dB. Without mismatch the largest DNL sits
at code 127 at ss_cold and ff_hot: the comparator's kickback residual (0.10 to 0.21 mV, by corner)
shifts every decision but the first, and the first alone sets the 127/128 transition (design note
24); at tt it sits at code 166 (0.109 LSB). The trim law fitted the five searched offsets to within
0.22 mV at every corner without mismatch, and to within 0.91 mV over the samples; the largest
misfits (0.48 to 0.91 mV) are at samples 14 and 22 of every corner, which points to those samples'
own mismatch rather than to the search, since every searched offset is bracketed by two decisions.
The offset that the law leaves moves the model's transitions together, not its DNL or INL.

### 1.5 Controller and flow

The controller's self-checking bench (tests/sar_ctrl_model_tb.sv) runs rtl/sar_ctrl.sv around the
model and checks every conversion against the code that the model's own decisions give, the timing of
trk, drv_en, the eight comparator edges and done, start pulses at odd times, reset in mid-conversion
and inputs at and beyond both ends of the range. In the CI run of commit e44994f it made 4186
checks over 62 conversions with no failure. The stock OpenROAD flow (flow/, `make flow`) routed the controller on
sky130hd with the slow (ss, -40 C, 1.6 V) and fast (ff, 100 C, 1.95 V) Liberty corners and a 5 %
derate; its figures, from the CI run of commit 511945a, are given next. The CI run of commit
e44994f, with the same RTL, gave the same worst slacks and no violation.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 0.000 ns (latch D pin), 17.77 ns elsewhere | 0.000 ns (latch D pin), 19.24 ns elsewhere |
| Worst hold slack | 0.603 ns | 0.108 ns |
| Routing DRC and antenna violations | 0 | 0 |

The placed cell area is 1511 um2. OpenSTA does not check the AND gate of cmp_clk for glitches,
because the gated clock leaves the block; the enable's latch, open only while clk is low, is what
keeps cmp_clk clean.

### 1.6 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, whose first lines say
that it is a deliberate test bug. All four were caught in the CI run of commit e44994f, as in those
of commits 511945a and 9b46fcc.

| Fault | Patch | Caught by |
|---|---|---|
| Top switch's pfet gate on trk instead of its inverse | tests/faults/top_switch_pfet_gate.patch | row top_switch_hold, 94.6 to 101 % at every corner |
| CDAC bit 5 typed with 31 units | tests/faults/cdac_bit5_short.patch | row sndr through the model bench's measured weights, 44.55 to 44.66 dB |
| Inn device's drain drawn on dp | tests/faults/inn_drain_on_dp.patch | LVS of comparator.toml |
| Trial bit kept at 1 when cmp is 0 | tests/faults/trial_bit_stuck.patch | row logic_bench, 488 failed checks |

### 1.7 Crossings

`make crossings` runs the trim, top_switch, sampling_switch_ron and bp_driver_settling benches of
signoff/ricsar.toml and the decision bench of signoff/comparator.toml at three crossings of the
corners: ss at 85 C and ff at -40 C, each at its own corner's supply, and ff at 85 C with the
supply at 1.7 V. The figures below are from a run of `make crossings` on the tree of commit
e44994f with the decision bench's secant search of the commit after it (outside CI, `signoff sim ... --at`, which is not a sign-off), on the extracted comparator
for trim and decision and on the schematics for the others. Every row was met there; the trim and
top-switch rows are given next.

| Crossing | Reach | Largest step | Smallest step | Tail margin at -64 and 63 | Decision time | Injection | Hold |
|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 85 C | 55.09 mV | 0.921 mV | 0.831 mV | 58.9 and 93.1 mV | 34.3 ns | 0.068 mV | 3.2e-5 % |
| ff, 1.9 V, -40 C | 45.72 mV | 0.768 mV | 0.684 mV | 43.4 and 77.1 mV | 29.2 ns | 0.303 mV | 9.7e-6 % |
| ff, 1.7 V, 85 C | 51.19 mV | 0.858 mV | 0.771 mV | 101.6 and 137.0 mV | 39.4 ns | 0.210 mV | 0.0025 % |

The sampling array's largest on-resistance there was 78.9, 34.0 and 49.1 Ohm, and the
bottom-plate error 60 ns after an edge at most 0.0003 mV. The decision at ff with 1.7 V and 85 C
is the slowest found, 39.4 ns against the 50 ns limit, and its trim sweep read 24 of its 404
decisions again at 95 ns; the locked corners do not include that crossing.

## 2 Pins

The macro has the following pins.

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 85 C |
| vin | in | 0.4 to 1.4 V, from a source behind 1 kOhm |
| vrefh, vrefl, vcm | in | 1.4, 0.4 and 0.9 V, each from a source behind 50 Ohm |
| clk | in | 5 MHz, 1 ns edges |
| rst_n | in | asynchronous reset, active low |
| start | in | sampled on rising clk; held high gives back-to-back conversions at 500 kS/s |
| trim[6:0] | in | signed two's complement offset trim code, -64 to 63 |
| code[7:0] | out | result, held for a whole conversion |
| done | out | high for one clock cycle when code is new |

## 3 Use

The two commands below do all the set-up. The first runs the main job, ten DC conversions of the
whole converter on transistors at typical with the extracted comparator, and prints each code
beside the ideal one and the model's; it takes about 10 min on one thread (section 5). The second
runs the unit tests of the measurement scripts, the model, the trim procedure and the generators,
and the controller's Icarus benches on its RTL, around the model and on its gate-level netlist.

```
make convert
make test
```

Both install the Python packages of requirements.txt and build the controller's gate-level netlist
from rtl/sar_ctrl.sv first, and `make convert` draws the comparator (`make layout`, into
build/layout/). `.ci/run` runs the tests, draws the layout and runs `signoff run` on every
configuration in signoff/, then prints signoff/pending. `make flow` runs the controller's OpenROAD
flow into build/flow/, `make power-split` measures the power of each block at typical,
`make crossings` runs the shortest benches at the crossings of section 1.7, all outside CI, and
`make layout-png` redraws the layout picture. `python3 doc/datasheet_plots.py SPEC --run RUN`
redraws the datasheet's plots from a sign-off run's bench outputs (SPEC is its spec folder, such as
build/signoff/ricsar/spec).

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with
libngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the stock
OpenROAD flow in FLOW_HOME, GNU make and Python 3 with the packages of requirements.txt, and the
sky130A kit under PDK_ROOT. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

### 3.1 Production trim

The comparator offset of each die is trimmed with `trim_die()` from the trim package. The die is
passed as a Python function of a trim code (an int from -64 to 63) and a list of DC inputs in volts,
which converts each input once at that code and returns the codes, integers from 0 to 255, in order.
The result gives the trim code to program, the offset that it leaves (referred to the comparator
input) and the number of conversions taken.

```python
import sys
sys.path.insert(0, "/path/to/ricsar")
from trim import trim_die, TrimError

def die(code, vins):
    tester.set_trim(code)                          # the tester's own calls
    return [tester.convert(vin) for vin in vins]

result = trim_die(die)
print(result.code, f"{result.offset * 1e3:+.2f} mV", result.conversions)
```

A trim takes 41 conversions at code 0 and 33 at each further code, 107 or 140 in most trims. The
nominal step (0.81 mV, the middle step at tt from the trim bench), attenuation (1/1.07) and vcm (0.9 V) can be given as `step=`,
`attenuation=` and `vcm=`. TrimError is raised with a plain message when the die's codes are not
integers from 0 to 255, when a ramp finds no 127/128 transition, when the trim does not act, or when
the offset is outside the trim's reach. Its tests (tests/test_trim_procedure.py) use the model as the
die, with noise, at offsets of both signs, zero and within 2 mV of both ends of the reach.

## 4 Layout

The comparator core is drawn by layout/comparator.tcl in Magic's batch mode, from the kit's device
generators and painted wiring, with no router. It is symmetric about one vertical axis: the input
pair is an ABBA quad of 1.4 x 1 um halves with a dummy at each end, and the latch, reset and tail
devices sit as mirrored pairs about the axis, with the clock on it. The dp trim bank lies to the
left and the dn bank to the right as its exact mirror, each an array of 8 x 16 unit cells inside a
ring of dummies, with each bit's units spread over the columns about the array's centre (bit 6 at
both ends and around the middle). The SR latch and clock buffer sit in a logic row on top and the
trim inverters at the bottom.

![Comparator layout](doc/comparator_layout.png)

The trim units are 0.28 um long (0.35 um up to commit 9b46fcc, design note 28); the script no
longer carries its own short and spacing check, since DRC and LVS are signoff's. The drawn block's
figures from `signoff run signoff/comparator.toml` in the CI run of commit e44994f, which ended
SIGNOFF PASS, are given next, with `make antenna` of the same run. Every figure is from the
extracted layout.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation (signoff runs no antenna rules) |
| Antenna (Magic's antennacheck on the drawn comparator, `make antenna`) | 0 violations |
| LVS (Netgen) | 339 devices and 13 ports match |
| Area (bounding box, 78.25 x 64.68 um) | 5096.6 um2 |
| Extracted wiring on dp and dn (C only) | 33.35 and 33.45 fF |
| Decision time for 0.1 mV after an opposite decision (at most 50 ns), tt, ss_cold, ff_hot | 30.4, 33.8 and 28.3 ns |
| Planted fault: inn device's drain drawn on dp (tests/faults/inn_drain_on_dp.patch) | caught by LVS |

signoff runs no antenna rules on a drawn block (its help says so), and the input pair's and trim
units' gates hang on long wires, so `make antenna` (layout/antenna.tcl) runs Magic's antenna check
on the drawn comparator in build/antenna/ and fails on any violation or on output it cannot read;
CI runs it, and signoff/pending keeps a row whose reason starts with 'tool:' for what signoff leaves
out. A long wire planted on a gate in a scratch copy of the layout gave 17 violations in a run of
the same check outside CI, whose output is not kept.

## 5 CPU time

The benches run one ngspice thread each. The CPU times below are those that the benches printed in
the CI run of commit e44994f, where signoff runs up to eight benches at once and the two
configurations ran side by side, against the budgets of the plan; those of the CI run of commit
9b46fcc, with bisection searches, follow each. From commit e44994f every offset search reads the
latch's differential voltage early in regeneration and steps along its secant, with decisions to
confirm (design note 31). The converter's time includes its trim code search (30 or 31 decisions)
and the model's block runs (39 to 41 s), which go on while its transistors run.

| Bench | tt | ss_cold | ff_hot | Budget | Status |
|---|---|---|---|---|---|
| trim | 190.5 s (410 s) | 176.8 s (397 s) | 213.4 s (431 s) | 360 s | met |
| offset a sample (24 a corner) | 41.8 to 95.5 s (98 to 221 s) | 54.5 to 113.1 s (112 to 262 s) | 55.2 to 77.9 s (120 to 278 s) | 60 s | over in 35 of 72 samples |
| converter, with the model's block runs | 592.8 s (1104 s) | 621.4 s (1139 s) | 595.6 s (1118 s) | 900 s | met |
| model, a run (25 a corner) | 44.5 to 53.0 s | 40.9 to 56.4 s | 46.4 to 55.5 s | 30 s a sample, 2 min for sndr | over a sample |
| model, its mismatch part (C_k, Cp, trim law) | 20.3 to 28.3 s | 18.2 to 32.7 s | 23.9 to 32.1 s | 30 s | over in 4 of 75 runs |
| decision (comparator.toml), secant search from commit be15b03 | 47.1 s (61.9 s) | 36.9 s (52.7 s) | 48.9 s (55.7 s) | 60 s | met |
| flow | 88 s | | | 10 min | met |

The decision bench's figures are from the CI run of commit be15b03, with those of e44994f in
brackets. The whole of `.ci/run` took 25.7 minutes (1544 s) on 8 cores for e44994f and 27.8 minutes
(1666 s) for be15b03, against 48.0 minutes for 9b46fcc: within the plan's 45 minutes and its aim of
30. The offset bench's samples that run over 60 s are mostly those whose decisions near the
threshold are read again at 95 ns (up to 49 late runs in one ss_cold sample). The CPU times move
with the load of the machine: in the run of be15b03 the offset bench took 42.9 to 126.2 s a sample
(52 of 72 over 60 s) and the model's mismatch part 20.4 to 43.5 s (24 of 75 over 30 s), on the same
figures. Every budget missed is listed in signoff/pending.

## 6 Documents

The datasheet (doc/datasheet.rst) gives the converter's figures at the three corners with their
sources, the trim law and procedure, linearity and SNDR, power, timing, the controller and the
layout; its plots are drawn by doc/datasheet_plots.py from a sign-off run's bench outputs. The
design notes (doc/design_notes.rst) keep each design failure met so far with its cause and fix. The
design review table (doc/design_review.rst) lists the findings of the plan's review with the test or
run that covers each.
The records of the attempts at a missed row, which its out_of_reach key names, are in
doc/attempts/ (three for comparator_energy). The plots in doc/ were drawn from the CI run of commit
e44994f (`python3 doc/datasheet_plots.py build/signoff/ricsar/spec --run e44994f`), and each names
that run and its source.

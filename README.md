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

The table below gives the figures of the CI run of commit 03a24e8: `.ci/run` on a clean clone, whose
`signoff run signoff/comparator.toml` ended SIGNOFF PASS and `signoff run signoff/ricsar.toml` ended
SIGNOFF OPEN, with every failing item on signoff/pending. The CI run of commit b3c0608, whose only
change to the benches is a stricter reading of capacitor lines in the netlist reader, ended the same
way with the same figures; only the CPU times (section 5) differ. "Extracted" means that the
comparator core was simulated as its C-only extraction from the Magic layout, with the other blocks
as schematics with estimated wire loads; "schematic" means the hand-written netlists with the kit's
models alone. No figure comes from the model, which is not built yet. Rows marked (own) are the
project's own, not the specification's. A row that is not met, or whose part is not built yet, is
listed in signoff/pending; stretch rows are reported and do not gate. signoff's report labels the
comparator benches' rows "on the schematic"; those benches also load cmp with a kit flip-flop
simulated from its SPICE netlist, and the comparator in each of them was the netlist extracted by
Magic (build/signoff/ricsar/netlists/comparator.spice).

| Row | What | Limit | Worst | At | Status | Source |
|---|---|---|---|---|---|---|
| trim_reach | Offset moved by the trim from code 0 to either end code, smaller side | at least 40 mV | 49.35 mV | ss_cold | met | extracted |
| trim_step | Largest offset change between adjacent trim codes | at most 1.4 mV | 1.17 mV | ff_hot | met | extracted |
| trim_monotonic | Smallest offset change between adjacent trim codes (monotonicity) | at least 0 mV | 0.745 mV | ss_cold | met | extracted |
| offset_after_trim | Offset after trim, best code at that corner and sample, absolute value | at most 1 mV | 0.648 mV | ff_hot sample 15 | met | extracted |
| offset_after_trim_stretch | Offset after trim, stretch limit | at most 0.5 mV | 0.648 mV | ff_hot sample 15 | missed (stretch) | extracted |
| offset_before_trim | Offset before trim (code 0), absolute value | no limit | 10.58 mV | ff_hot sample 23 | measured | extracted |
| offset_drift | Offset over -40 to 85 C with the 27 C code held, largest absolute value | no limit | 2.12 mV | ff_hot sample 11 | measured | extracted |
| comparator_noise | Comparator input-referred noise from .noise, an estimate | no limit | 206.5 uV | ff_hot | measured | extracted |
| vtop_disturbance | VTOP disturbance from one comparator evaluation, residual at the next comparator edge | at most 1.95 mV | 0.212 mV | ff_hot | met | extracted comparator, schematic CDAC |
| conversion_typical | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 0 codes | tt | met | extracted comparator |
| conversion_corners | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 0 codes | tt, ss_cold, ff_hot | met | extracted comparator |
| power | Total power of supply and references with the gate-level controller, 500 kS/s | at most 40 uW | 14.85 uW | tt | met | extracted comparator |
| model_agreement | Real-number model against the transistors on the DC set, largest code difference | at most 1 codes | not built yet | | pending | |
| dnl | DNL, largest absolute value, at the worst mismatch sample | at most 0.5 LSB | not built yet | | pending | |
| missing_codes | Missing codes at the worst mismatch sample | at most 0 codes | not built yet | | pending | |
| inl | INL, largest absolute value, at the worst mismatch sample | at most 0.75 LSB | not built yet | | pending | |
| sndr | SNDR, coherent near-Nyquist sine one LSB inside full scale, with tracking, comparator noise and kT/C | at least 46 dB | not built yet | | pending | |
| sndr_stretch | SNDR, stretch limit | at least 48 dB | not built yet | | pending | |
| logic_bench | Failed checks of the self-checking controller bench around the model | at most 0 checks | not built yet | | pending | |
| logic_reset | Output bits unknown after reset in the Icarus reset test | at most 0 bits | 0 bits | tt | met | RTL in Icarus |
| flow_violations | Routing DRC and antenna violations of the controller after the stock flow | at most 0 count | not built yet | | pending | |
| flow_setup_slack | Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet | | pending | |
| flow_hold_slack | Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet | | pending | |
| comparator_area | Area of the drawn comparator core, reported, never gating | no limit | 5096.6 um2 | | measured | layout |
| decision_time (own, comparator.toml) | Clock edge to cmp at half supply for 0.1 mV after an opposite decision | at most 50 ns | 37.6 ns | ss_cold | met | extracted |
| top_switch_settling (own) | vtop from vcm at the end of tracking after a 1 V input step | at most 1 mV | 0.0532 mV | ss_cold | met | schematic |
| top_switch_injection (own) | vtop step when the top switch opens | at most 0.5 mV | 0.272 mV | ss_cold | met | schematic |
| top_switch_hold (own) | vtop change over one decision after bit 7 switches, share of its step | at most 1 % | 1.8e-5 % | ff_hot | met | schematic |
| sampling_switch_ron (own) | Equivalent on-resistance of the sampling array, largest over 0.4 to 1.4 V | at most 300 Ohm | 122.9 Ohm | ss_cold | met | schematic |
| sampling_switch_ron_spread (own) | Spread of the sampling array's on-resistance over 0.4 to 1.4 V | at most 150 Ohm | 102.4 Ohm | ss_cold | met | schematic |
| bp_driver_settling (own) | Bottom-plate error 60 ns after a driver edge, bits 7 and 6 (a quarter LSB) | at most 0.977 mV | 0.00028 mV | ss_cold | met | schematic |

### 1.1 Trim

The trim bench's figures at the three corners are given next, all on the extracted comparator.
The middle step is the mean step over codes -8 to 8, and the tail margin is the tail current
source's vds - vdsat 1.5 ns after the clock edge at codes -64 and 63.

| Corner | Middle step | Largest step | Smallest step | Step at codes -1 to 0 | Reach | Tail margin at -64 and 63 |
|---|---|---|---|---|---|---|
| tt | 0.917 mV | 1.03 mV (code 61) | 0.910 mV | 0.915 mV | 59.98 mV | 38.5 and 79.5 mV |
| ss_cold | 0.756 mV | 0.85 mV (code 62) | 0.745 mV | 0.750 mV | 49.35 mV | 22.9 and 54.8 mV |
| ff_hot | 1.039 mV | 1.17 mV (code 62) | 1.030 mV | 1.035 mV | 68.13 mV | 47.1 and 96.7 mV |

The ratio of the middle steps ff_hot / ss_cold is 1.039 / 0.756 = 1.37 (the first cut's was 1.61),
and the largest over the smallest step is 1.13 to 1.14 at each corner. The extracted wiring is
34.53 fF on dp and 34.63 fF on dn. The plan's budget of at least 60 mV of reach at tt is missed by
0.03 mV; the specification's limit is 40 mV.

### 1.2 Offset

Each corner ran 24 fixed-seed mismatch samples on the extracted comparator. The offset after trim
is the worse of the offsets after a forced previous decision of each polarity, at the code that
best cancels it.

| Corner | Before trim, largest | After trim, largest | Samples over 0.5 mV | History difference | Drift, largest | Codes |
|---|---|---|---|---|---|---|
| tt | 10.34 mV | 0.520 mV | 2 | -0.24 to -0.21 mV | 1.87 mV | -10 to 2 |
| ss_cold | 9.85 mV | 0.508 mV | 1 | -0.25 to -0.20 mV | 1.47 mV | -12 to 3 |
| ff_hot | 10.58 mV | 0.648 mV | 8 | -0.25 to -0.23 mV | 2.12 mV | -10 to 2 |

The rms offset before trim over the 24 samples is 5.0, 4.7 and 5.0 mV at tt, ss_cold and ff_hot.
In 23 of the 72 samples some decisions near the threshold were still resolving 50 ns after the
clock edge and were read again at 95 ns, where the controller reads them (design note 23).

### 1.3 Conversions

The converter bench (`make convert`, and row conversion_corners in CI) finds the trim code at its
corner with the offset bench's code search on the extracted comparator (without mismatch), then runs
ten DC conversions of the whole converter (sampling switch, CDAC, drivers, top switch and comparator
on transistors, the controller as its gate-level netlist of kit cells) at 500 kS/s. In the CI runs of
commits 03a24e8 and b3c0608 every code equalled the ideal one at all three corners (the CPU column
gives both runs); where the ideal input falls on a transition (0.65 and 1.15 V) either code counts.

| Corner | Trim code | Codes for 0.45, 0.55 ... 1.35 V | Largest error | Power (vdd, vrefh) | CPU |
|---|---|---|---|---|---|
| tt | -4 | 12 38 63 89 115 140 166 191 217 243 | 0 codes | 14.85 uW (13.59, 1.26) | 862 s, 885 s |
| ss_cold | -4 | 12 38 63 89 115 140 166 191 217 243 | 0 codes | 11.63 uW (10.11, 1.53) | 872 s, 938 s |
| ff_hot | -3 | 12 38 63 89 115 140 166 191 217 243 | 0 codes | 21.68 uW (20.65, 1.04) | 846 s, 884 s |

vrefl and vcm draw no measurable power in these runs.

### 1.4 Crossings

`make crossings` runs the trim, top_switch, sampling_switch_ron and bp_driver_settling benches of
signoff/ricsar.toml and the decision bench of signoff/comparator.toml at three crossings of the
corners: ss at 85 C and ff at -40 C, each at its own corner's supply, and ff at 85 C with the
supply at 1.7 V. The figures below are from a run of `make crossings` on a clean clone of commit
03a24e8 (outside CI, `signoff sim ... --at`, which is not a sign-off), on the extracted comparator
for trim and decision and on the schematics for the others. Every row was met there; the trim and
top-switch rows are given next.

| Crossing | Reach | Largest step | Smallest step | Tail margin at -64 and 63 | Decision time | Injection | Hold |
|---|---|---|---|---|---|---|---|
| ss, 1.7 V, 85 C | 62.64 mV | 1.08 mV | 0.945 mV | 57.3 and 96.1 mV | 38.1 ns | 0.068 mV | 3.2e-5 % |
| ff, 1.9 V, -40 C | 52.24 mV | 0.895 mV | 0.785 mV | 41.7 and 80.2 mV | 32.7 ns | 0.303 mV | 9.7e-6 % |
| ff, 1.7 V, 85 C | 58.65 mV | 1.005 mV | 0.890 mV | 99.8 and 140.2 mV | 44.0 ns | 0.210 mV | 0.0025 % |

The sampling array's largest on-resistance there was 78.9, 34.0 and 49.1 Ohm, and the
bottom-plate error 60 ns after an edge at most 0.0003 mV. The decision at ff with 1.7 V and 85 C
is the slowest found, 44.0 ns against the 50 ns limit, and its trim sweep read 178 of its 722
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
beside the ideal one; it takes about 15 min on one thread (section 5). The second runs the unit
tests of the measurement scripts and generators and the controller's Icarus benches on its RTL and
on its gate-level netlist.

```
make convert
make test
```

Both install the Python packages of requirements.txt and build the controller's gate-level netlist
from rtl/sar_ctrl.sv first, and `make convert` draws the comparator (`make layout`, into
build/layout/). `.ci/run` runs the tests, draws the layout and runs `signoff run` on every
configuration in signoff/, then prints signoff/pending. `make crossings` runs the shortest benches
at the crossings of section 1.4, outside CI, and `make layout-png` redraws the layout picture.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with
libngspice, Yosys with read_slang, Icarus Verilog, Magic, Netgen, KLayout, GNU make and Python 3
with the packages of requirements.txt, and the sky130A kit under PDK_ROOT. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on signoff/pending.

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

The drawn block's figures from `signoff run signoff/comparator.toml` in the CI runs of commits
03a24e8 and b3c0608, which both ended SIGNOFF PASS with the same figures, are given next. Every figure is from the extracted layout.

| Figure | Value |
|---|---|
| DRC (KLayout deck and Magic's full rules) | no violation (antenna rules are not run) |
| LVS (Netgen) | 339 devices and 13 ports match |
| Area (bounding box, 78.25 x 64.68 um) | 5096.6 um2 |
| Extracted wiring on dp and dn (C only) | 34.53 and 34.63 fF |
| Decision time for 0.1 mV after an opposite decision (at most 50 ns), tt, ss_cold, ff_hot | 33.8, 37.6 and 31.6 ns |
| Planted fault: inn device's drain drawn on dp (tests/faults/inn_drain_on_dp.patch) | caught by LVS |

## 5 CPU time

The benches run one ngspice thread each. The CPU times below are those that the benches printed in
the CI runs of commits 03a24e8 and b3c0608, where signoff runs up to eight benches at once, against
the budgets of the plan. The converter's time includes its trim code search. The trim and decision
runs took 13 to 21 % more CPU in the run of 03a24e8, where a `make crossings` run at the lowest
priority shared the machine for its first 9 minutes, while those runs were going; the converter
runs, which run at the end, took 3 to 7 % less there.

| Bench | tt | ss_cold | ff_hot | Budget | Status |
|---|---|---|---|---|---|
| trim, 03a24e8 | 427 s | 418 s | 409 s | 360 s | over |
| trim, b3c0608 | 354 s | 358 s | 354 s | 360 s | met, by 2 s |
| offset a sample (24 a corner), 03a24e8 | 79 to 251 s | 104 to 234 s | 124 to 239 s | 60 s | over |
| offset a sample (24 a corner), b3c0608 | 84 to 194 s | 102 to 239 s | 111 to 219 s | 60 s | over |
| decision (comparator.toml), 03a24e8 | 61 s | 48 s | 51 s | 60 s | over at tt |
| decision (comparator.toml), b3c0608 | 52 s | 42 s | 45 s | 60 s | met |
| converter, 03a24e8 | 862 s | 872 s | 846 s | 900 s | met |
| converter, b3c0608 | 885 s | 938 s | 884 s | 900 s | over at ss_cold |

The whole of `.ci/run` took 41 minutes (2462 s) for 03a24e8 and 38 minutes (2269 s) for b3c0608 on
8 cores, within the plan's 45 minutes but over its aim of 30. signoff starts the runs in the order
of the specification's rows, so the three converter runs start only once the 72 offset runs have
been started, 26 and 21 minutes into the two runs, and run alone for their last 13 and 14 minutes.
Every budget missed in either run is listed in signoff/pending.

## 6 Documents

The design notes (doc/design_notes.rst) keep each design failure met so far with its cause and fix.
The design review table (doc/design_review.rst) lists the findings of the plan's review with the
test or run that covers each.

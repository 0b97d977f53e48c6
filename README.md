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

The table below gives the figures of the CI run named in its last column: "CI e9b771e" is
`.ci/run` on a clean clone of commit e9b771e, whose `signoff run signoff/ricsar.toml` ended
SIGNOFF OPEN (every failing row on signoff/pending). "Schematic" means simulated on the
hand-written netlists with the kit's models, with no layout parasitics; nothing is drawn or
extracted yet and no figure comes from the model. Rows marked (own) are the project's own, not
the specification's. A row that is not met, or whose part is not built yet, is listed in
signoff/pending; stretch rows are reported and do not gate.

| Row | What | Limit | Worst | At | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| trim_reach | Offset moved by the trim from code 0 to either end code, smaller side | at least 40 mV | 40.3 mV | ss_cold | met | schematic | CI e9b771e |
| trim_step | Largest offset change between adjacent trim codes | at most 1.4 mV | 1.345 mV | ff_hot | met | schematic | CI e9b771e |
| trim_monotonic | Smallest offset change between adjacent trim codes (monotonicity) | at least 0 mV | 0.58 mV | ss_cold | met | schematic | CI e9b771e |
| offset_after_trim | Offset after trim, best code at that corner and sample, absolute value | at most 1 mV | 0.6484 mV | ff_hot sample 18 | met | schematic | CI e9b771e |
| offset_after_trim_stretch | Offset after trim, stretch limit | at most 0.5 mV | 0.6484 mV | ff_hot sample 18 | missed (stretch) | schematic | CI e9b771e |
| offset_before_trim | Offset before trim (code 0), absolute value, printed beside the trimmed figure | no limit | 5.049 mV | tt sample 1 | measured (stretch) | schematic | CI e9b771e |
| offset_drift | Offset over -40 to 85 C with the 27 C code held, largest absolute value | no limit | 0.752 mV | tt sample 1 | measured (stretch) | schematic | CI e9b771e |
| comparator_noise | Comparator input-referred noise from .noise, an estimate | no limit | 252.5 uV | tt | measured (stretch) | schematic | CI e9b771e |
| vtop_disturbance | VTOP disturbance from one comparator evaluation, residual at the next comparator edge | at most 1.95 mV | 0.3024 mV | ff_hot | met | schematic | CI e9b771e |
| conversion_typical | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 1 codes | tt | met | schematic | CI e9b771e |
| conversion_corners | Ten DC conversions from 0.45 to 1.35 V after trim, largest code error against ideal | at most 1 codes | 1 codes | tt, ss_cold, ff_hot | met | schematic | CI e9b771e |
| power | Total power of supply and references with the gate-level controller, 500 kS/s | at most 40 uW | 11.93 uW | tt | met | schematic | CI e9b771e |
| model_agreement | Real-number model against the transistors on the DC set, largest code difference | at most 1 codes | not built yet | | pending | | |
| dnl | DNL, largest absolute value, at the worst mismatch sample | at most 0.5 LSB | not built yet | | pending | | |
| missing_codes | Missing codes at the worst mismatch sample | at most 0 codes | not built yet | | pending | | |
| inl | INL, largest absolute value, at the worst mismatch sample | at most 0.75 LSB | not built yet | | pending | | |
| sndr | SNDR, coherent near-Nyquist sine one LSB inside full scale, with tracking, comparator noise and kT/C | at least 46 dB | not built yet | | pending | | |
| sndr_stretch | SNDR, stretch limit | at least 48 dB | not built yet | | pending | | |
| logic_bench | Failed checks of the self-checking controller bench around the model | at most 0 checks | not built yet | | pending | | |
| logic_reset | Output bits unknown after reset in the Icarus reset test | at most 0 bits | 0 bits | tt | met | RTL in Icarus | CI e9b771e |
| flow_violations | Routing DRC and antenna violations of the controller after the stock flow | at most 0 count | not built yet | | pending | | |
| flow_setup_slack | Worst setup slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet | | pending | | |
| flow_hold_slack | Worst hold slack at the slow and fast corners, 5% derate | at least 0 ns | not built yet | | pending | | |
| comparator_area | Area of the drawn comparator core, reported, never gating | no limit | not built yet | | pending | | |
| top_switch_settling (own) | vtop from vcm at the end of tracking after a 1 V input step | at most 1 mV | 0.05316 mV | ss_cold | met | schematic | CI e9b771e |
| top_switch_injection (own) | vtop step when the top switch opens | at most 0.5 mV | 0.2721 mV | ss_cold | met | schematic | CI e9b771e |
| sampling_switch_ron (own) | Equivalent on-resistance of the sampling array, largest over 0.4 to 1.4 V | at most 300 Ohm | 123 Ohm | ss_cold | met | schematic | CI e9b771e |
| sampling_switch_ron_spread (own) | Spread of the sampling array's on-resistance over 0.4 to 1.4 V | at most 150 Ohm | 102.4 Ohm | ss_cold | met | schematic | CI e9b771e |
| bp_driver_settling (own) | Bottom-plate error 60 ns after a driver edge, bits 7 and 6 (a quarter LSB) | at most 0.977 mV | 0.000282 mV | ss_cold | met | schematic | CI e9b771e |

The trim's middle step (mean step over codes -8 to 8) at the three corners is given next.

| Corner | Middle step | Largest step | Smallest step | Step at codes -1 to 0 | Step at codes 31 to 32 | Reach | Source | Run |
|---|---|---|---|---|---|---|---|---|
| tt | 0.912 mV | 1.125 mV (code 61) | 0.710 mV | 0.710 mV | 0.950 mV | 54.71 mV | schematic | CI e9b771e |
| ss_cold | 0.669 mV | 0.805 mV (code 59) | 0.580 mV | 0.620 mV | 0.725 mV | 40.31 mV | schematic | CI e9b771e |
| ff_hot | 1.079 mV | 1.345 mV (code 61) | 0.785 mV | 0.785 mV | 1.135 mV | 64.61 mV | schematic | CI e9b771e |

The ratio of the middle steps ff_hot / ss_cold is 1.079 / 0.669 = 1.61.

The ten conversions of the converter bench at tt, after the trim search, are given next. At
0.65 V and 1.15 V the input lies exactly on a code transition, so both neighbouring codes are
ideal.

| vin | Code | Ideal |
|---|---|---|
| 0.45 V | 13 | 12 |
| 0.55 V | 38 | 38 |
| 0.65 V | 64 | 63 or 64 |
| 0.75 V | 89 | 89 |
| 0.85 V | 115 | 115 |
| 0.95 V | 141 | 140 |
| 1.05 V | 166 | 166 |
| 1.15 V | 192 | 191 or 192 |
| 1.25 V | 217 | 217 |
| 1.35 V | 243 | 243 |

Trim code -2 (found by the bench's search on the comparator at tt), largest code error 1 (at
0.45 and 0.95 V). Average power over the ten conversions at tt: 11.928 uW, of which vdd
10.66 uW and vrefh 1.27 uW (vrefl and vcm deliver none). Schematic, CI e9b771e. The same bench
at ss_cold gave the same ten codes and at ff_hot the codes 13, 38, 64, 90, 115, 141, 166, 192,
218, 243, each with a largest code error of 1.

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
beside the ideal one; it takes about @@CONVMIN min on one thread (section 5). The second runs the unit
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

The drawn block's figures from `signoff run signoff/comparator.toml` in the CI run of commit
f0b35e2, which ended SIGNOFF PASS, are given next. Every figure is from the extracted layout.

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
the CI run of the results table (CI e9b771e, where signoff runs eight benches at once), against
the budgets of the plan (trim 6 min and converter 10 min a corner, offset 1 min a sample). The
converter's time includes its trim search (56 s at tt).

| Bench | tt | ss_cold | ff_hot | Budget | Status |
|---|---|---|---|---|---|
| trim | 297 s | 339 s | 292 s | 360 s | within |
| offset, a sample (24 a corner) | 71 to 180 s | 86 to 145 s | 91 to 159 s | 60 s | over |
| converter | 1357 s | 1436 s | 1281 s | 600 s | over |

The converter bench alone at tt (`signoff sim signoff/ricsar.toml converter --corner tt`, the
same commit, nothing else running) took 1472 s. The converter deck integrates with a truncation
error tolerance of 1, without which the controller's flip-flops raced through at ff_hot (design
note 11); that roughly doubled its time, and no cheaper setting that is safe has been found
yet. The offset bench measures each candidate code after forced decisions of both polarities and
the drift at two more temperatures, which the plan's minute did not count. Both overruns are
listed in signoff/pending (converter_cpu, offset_cpu).

## 6 Documents

The design notes (doc/design_notes.rst) keep each design failure met so far with its cause and fix.
The design review table (doc/design_review.rst) lists the findings of the plan's review with the
test or run that covers each.

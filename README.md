# ricsar

ricsar is an 8-bit, 500 kS/s single-ended SAR ADC macro for SKY130 microcontrollers. The input is
sampled on the bottom plates of a 256-unit MIM capacitor DAC, and a StrongARM comparator compares
the floating top plate (vtop) with vcm once per bit. The comparator's small input pair disturbs
vtop little, and the offset that it leaves is removed by a capacitive trim on the latch's two
discharge nodes, set by a 7-bit code. A controller of sky130_fd_sc_hd cells runs ten 200 ns cycles
per conversion from a 5 MHz clock, with its clocks gated by the kit's clock gates. A power-down pin
(pd) stops every static current and every clock inside, so that with the clock stopped the macro
draws only leakage.

```
            rsrc_in                 bp[8:0]                   vtop
 vin ──/\/\──► sampling_switch ──────────┬──► cdac ────────────┬───────────► inn ┐
                   ▲ smp                 │   (256 Cu)          │                 │ comparator ──► cmp ─┐
                   │             bp_driver x9                 top_switch ◄─ vcm ► inp ┘ (strongarm,     │
 vrefh, vrefl ─────┼──────────►  ▲ dac[8:0], drv_en            ▲ trk                   trim banks,     │
                   │             │                             │                      sr_latch)        │
 clk rst_n start pd ►sar_ctrl ───┴─────────────────────────────┴──── cmp_clk ──────► ▲   ▲ trim[6:0]   │
                     (sky130_fd_sc_hd) ◄─────────────────────────────────────────────┼───┼─────────────┘
                          └──► code[7:0], done                                        cmp_clk, sleep
```

## 1 Results

The table below gives the figures of the CI run of commit a95be91: `.ci/run` on a clean clone with
an empty HOME, which took 40.6 minutes on 8 cores. Its four `signoff run` ended SIGNOFF PASS for
comparator.toml, cdac.toml and top_switch.toml, and SIGNOFF OPEN for ricsar.toml, where every row
of the specification was met and three own rows were missed (on signoff/pending). The last column
names the blocks that were simulated as their C-only extractions from the Magic layouts; the
sampling switch and the bottom-plate drivers are schematics and the controller is its gate-level
netlist of kit cells. "Model" rows come from the real-number model, whose parameters the model
bench measured on those blocks at the same corner and mismatch sample. Rows marked (own) are the
project's own; stretch rows are reported and do not gate.

| Row | What | Limit | Worst | At | Status | Extracted |
|---|---|---|---|---|---|---|
| conversion_typical | Ten DC conversions 0.45 to 1.35 V after trim, largest code error | at most 1 code | 0 codes | tt | met | comparator, CDAC, top switch |
| conversion_corners | The same at every corner | at most 1 code | 0 codes | every corner | met | comparator, CDAC, top switch |
| power | Supply and references at 500 kS/s, gate-level controller | at most 40 uW | 12.06 uW | tt | met | comparator, CDAC, top switch |
| model_agreement | Model against transistors on the same ten inputs | at most 1 code | 0 codes | every corner | met | comparator, CDAC, top switch |
| dnl | DNL at the worst of 24 mismatch samples | at most 0.5 LSB | 0.172 LSB | tt sample 23 | met | model on comparator, CDAC, top switch |
| inl | INL at the worst of 24 mismatch samples | at most 0.75 LSB | 0.146 LSB | tt sample 12 | met | model on comparator, CDAC, top switch |
| missing_codes | Missing codes at the worst of 24 mismatch samples | none | 0 | every tt sample | met | model on comparator, CDAC, top switch |
| sndr | Near-Nyquist sine 1 LSB inside full scale, with tracking, noise and kT/C | at least 46 dB | 49.60 dB | ff_hot | met | model on comparator, CDAC, top switch |
| sndr_stretch | SNDR, stretch limit | at least 48 dB | 49.60 dB | ff_hot | met (stretch) | model on comparator, CDAC, top switch |
| trim_reach | Offset moved by the trim to either end code, smaller side | at least 40 mV | 43.56 mV | ss_cold | met | comparator |
| trim_step | Largest offset step between adjacent codes | at most 1.4 mV | 0.999 mV | ff_hot | met | comparator |
| trim_monotonic | Smallest offset step between adjacent codes | at least 0 mV | 0.650 mV | ss_cold | met | comparator |
| offset_after_trim | Offset after trim, worst of 24 samples a corner | at most 1 mV | 0.475 mV | ff_hot sample 5 | met | comparator |
| offset_after_trim_stretch | Offset after trim, stretch limit | at most 0.5 mV | 0.475 mV | ff_hot sample 5 | met (stretch) | comparator |
| offset_before_trim | Offset at code 0 | no limit | 14.47 mV | ff_hot sample 12 | measured | comparator |
| offset_drift | Offset over -40 to 85 C with the 27 C code held | no limit | 2.40 mV | ff_hot sample 4 | measured | comparator |
| comparator_noise | Input-referred noise from .noise, an estimate | no limit | 216.2 uV | ff_hot | measured | comparator |
| vtop_disturbance | vtop residual of one comparator evaluation | at most 1.95 mV | 0.221 mV | ff_hot | met | comparator, top switch (CDAC schematic) |
| logic_bench | Failed checks of the controller bench around the model | 0 | 0 of 6162 | | met | none (RTL in Icarus) |
| logic_reset | Output bits unknown after reset | 0 | 0 | | met | none (RTL in Icarus) |
| flow_violations | Routing DRC and antenna violations of the controller | 0 | 0 | | met | OpenROAD flow |
| flow_setup_slack | Worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 17.44 ns | slow | met | OpenROAD flow |
| flow_hold_slack | Worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.143 ns | fast | met | OpenROAD flow |
| comparator_area | Area of the drawn comparator core | no limit | 5096.6 um2 | | measured | comparator |
| decision_time (own, comparator.toml) | Clock edge to cmp for 0.1 mV after an opposite decision | at most 50 ns | 33.8 ns | ss_cold | met | comparator |
| cdac_carry_error (own, cdac.toml) | Largest carry error of bits 1 to 7, from the bottom-plate currents | at most 0.1 unit | 0.045 unit | ff_hot | met | CDAC |
| switch_injection (own, top_switch.toml) | vtop step when the switch opens onto 2.4 pF at vcm | at most 0.5 mV | 0.323 mV | ss_cold | met | top switch |
| vtop_disturbance_drawn (own) | vtop residual of one evaluation, drawn CDAC | at most 1.95 mV | 0.196 mV | ff_hot | met | comparator, CDAC, top switch |
| top_switch_settling (own) | vtop from vcm at the end of tracking after a 1 V step | at most 1 mV | 0.091 mV | ss_cold | met | CDAC, top switch |
| top_switch_injection (own) | vtop step when the top switch opens, in the front end | at most 0.5 mV | 0.298 mV | ss_cold | met | CDAC, top switch |
| top_switch_hold (own) | vtop change over one decision after bit 7 moves | at most 1 % | 1.2e-5 % | ss_cold | met | CDAC, top switch |
| sampling_switch_ron (own) | Sampling array's on-resistance over 0.4 to 1.4 V | at most 300 Ohm | 122.9 Ohm | ss_cold | met | none (schematic) |
| sampling_switch_ron_spread (own) | Its spread over 0.4 to 1.4 V | at most 150 Ohm | 102.4 Ohm | ss_cold | met | none (schematic) |
| bp_driver_settling (own) | Bottom-plate error 60 ns after a driver edge | at most 0.977 mV | 0.0044 mV | ss_cold | met | none (schematic) |
| dnl_extremes (own) | DNL at the worst sample of ss_cold and ff_hot | at most 0.5 LSB | 0.203 LSB | ff_hot sample 12 | met | model on comparator, CDAC, top switch |
| inl_extremes (own) | INL at the worst sample of ss_cold and ff_hot | at most 0.75 LSB | 0.172 LSB | ff_hot sample 3 | met | model on comparator, CDAC, top switch |
| missing_codes_extremes (own) | Missing codes at ss_cold and ff_hot | none | 0 | every sample | met | model on comparator, CDAC, top switch |
| offset_drift_held (own) | Offset at -40 and 85 C with the 27 C code held | at most 1.5 mV | 2.40 mV | ff_hot sample 4 | missed, pending | comparator |
| comparator_energy (own) | Comparator energy a decision, eight alternating decisions | at most 1.3 pJ | 1.545 pJ | tt | missed, pending (three attempts) | comparator |
| controller_power (own) | Controller's own supply in the converter run, 500 kS/s | at most 4 uW | 3.836 uW | tt | met on the kit's cell netlists | comparator, CDAC, top switch |
| total_power (own) | Supply and references in the converter run, 500 kS/s | at most 11 uW | 12.06 uW | tt | missed, pending (three attempts) | comparator, CDAC, top switch |
| standby_current (own) | Supply and references 2 us into power-down, clock stopped low | at most 50 nA | 11.48 nA | tt | met | comparator, CDAC, top switch |
| standby_current_hot (own) | The same at ff_hot, where leakage is largest | no limit | 1734 nA | ff_hot | measured | comparator, CDAC, top switch |
| standby_current_clocked (own) | The same with the 5 MHz clock running | at most 1000 nA | 120.9 nA | tt | met | comparator, CDAC, top switch |
| wake_up (own) | First two conversions after power-down, 0.899 and 0.901 V, codes other than 127 and 128 | 0 | 0 codes | every corner | met | comparator, CDAC, top switch |
| gated_clock_runt (own) | Highest level of cmp_clk and each datapath clock gate's output while it must stay low | at most 90 mV | 2.21 mV | ff_hot | met | none (gate-level controller) |

Every planted fault was caught in the same run (datasheet section 12.1). signoff's report labels
every row of a command bench "on the schematic"; in this run the comparator, CDAC and top switch
were the netlists that signoff extracted (build/signoff/ricsar/netlists/).

## 2 Pins

The macro has the following pins.

| Pin | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, -40 to 85 C |
| vin | in | 0.4 to 1.4 V, from a source behind 1 kOhm |
| vrefh, vrefl, vcm | in | 1.4, 0.4 and 0.9 V, each from a source behind 50 Ohm |
| clk | in | 5 MHz, 1 ns edges |
| rst_n | in | asynchronous reset, active low; pulse low after power-up |
| start | in | sampled on rising clk; held high gives back-to-back conversions at 500 kS/s |
| pd | in | power-down, sampled on rising clk; high aborts a conversion and stops every static current |
| trim[6:0] | in | signed two's complement offset trim code, -64 to 63 |
| code[7:0] | out | result, held for a whole conversion |
| done | out | high for one clock cycle when code is new |

A conversion starts on the first rising clk with start high, tracks for one cycle and decides bit 7
to bit 0 in the next eight, and code and done are updated 9.5 cycles after the start. Reset leaves
the converter powered down, and it wakes at the first rising clk with pd low. With pd high it draws
only leakage once the clock is stopped low, so the clock should be stopped in power-down (datasheet
section 8.2). The trim code of a
die is found once in production with `trim_die()` of the trim package (datasheet section 5.2).

## 3 Use

The two commands below do all the set-up and run the main job and the tests.

```
make convert
make test
```

`make convert` installs the Python packages of requirements.txt, builds the controller's
gate-level netlist from rtl/sar_ctrl.sv, draws the comparator, the CDAC and the top switch in Magic
(`make layout`, into build/layout/), and runs ten DC conversions of the whole converter on
transistors at typical, printing each code beside the ideal one and the model's. `make test` runs
the unit tests of the measurement scripts, the model, the trim procedure and the generators, and
the controller's Icarus benches on its RTL, around the model and on its gate-level netlist.

The project needs these tools: `signoff` (the sign-off command), ngspice with libngspice, Yosys
with read_slang, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with the stock OpenROAD flow in
FLOW_HOME, GNU make, Python 3 with the packages of requirements.txt, and the sky130A kit under
PDK_ROOT. `.ci/run` runs the tests, draws the layouts, runs Magic's antenna check on each drawn cell
and `signoff run` on every configuration in signoff/, then prints signoff/pending. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
item that failed is on signoff/pending, the project's one list of what is not met yet.

## 4 Continuous integration

`.ci/run` installs the Python packages, builds everything from source in build/ and runs the four
configurations of signoff/ at once: ricsar.toml (the converter, its model and every row of the
specification), comparator.toml, cdac.toml and top_switch.toml (each drawn block with its own row).
The CI run of commit a95be91 took 40.6 minutes on 8 cores and 296 CPU minutes, under the plan's 45
minutes but over the 40 at which a bench's cost must come down. The clock-gated controller and the
tighter integration that it needs (datasheet section 12.3) made the converter about 40 % dearer, and
the standby and gate-level controller benches are new; the gate-level bench's step was coarsened
for that run (41.5 minutes before it). The offset and model benches, over their budgets on a loaded
machine, take most of the rest. The CPU times of the longest benches are given next, and the
datasheet (section 12.3) gives the others.

| Bench | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| converter, with its trim search and the model's block runs | 1224 s | 1296 s | 1179 s | 25 min, set from this run |
| standby, with its trim search | 329 s | 347 s | 336 s | 8 min, set from this run |
| trim | 265 s | 222 s | 316 s | 360 s |
| offset, a sample (24 a corner) | 54 to 102 s | 57 to 146 s | 66 to 101 s | 60 s, over in 66 of 72 |
| model, a run (25 a corner) | 52 to 81 s | 52 to 78 s | 59 to 90 s | 30 s for its mismatch part, over in 54 of 75 |
| decision (comparator.toml) | 58 s | 49 s | 67 s | 60 s, over at ff_hot |

## 5 Documents

The datasheet (doc/datasheet.rst) gives the converter's figures at the three corners with their
sources, the trim law and the production trim procedure, linearity and SNDR, power by block, timing,
the controller, the layout of each drawn block and the verification (planted faults, crossings of
the corners, CPU). The design notes (doc/design_notes.rst) keep each design failure met so far with
its cause and fix. The design review table
(doc/design_review.rst) lists the findings of the plan's reviews with the test or run that covers
each. The records of the attempts at a missed row are in doc/attempts/. The datasheet's plots are drawn
by doc/datasheet_plots.py from a sign-off run's bench outputs, and each names its run and source;
the layout pictures are drawn by layout/layout_png.py from the GDS that `make layout` writes
(`make layout-png`).

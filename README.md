# ricsar

ricsar is an 8-bit, 500 kS/s single-ended SAR ADC macro for SKY130 microcontrollers. The input is
sampled on the bottom plates of a 256-unit MIM capacitor DAC, and a StrongARM comparator compares
the floating top plate (vtop) with vcm once per bit. The comparator's input pair is small, so it
disturbs vtop little, and the offset that the small pair leaves is removed by a complementary
capacitive trim on its two discharge nodes. A controller of sky130_fd_sc_hd cells runs ten 200 ns
cycles per conversion from a 5 MHz clock.

This is a first cut on transistors. Every analog block is a hand-written SPICE subcircuit in
cells/, the controller runs as its gate-level netlist of kit cells, and no block is drawn yet.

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

The table below gives the figures of the CI run named in its last column. "Schematic" means
simulated on the hand-written netlists with the kit's models, no layout parasitics. A row that
is not met, or whose part is not built yet, is listed in signoff/pending.

RESULTS_TABLE

The trim's middle step (mean step over codes -8 to 8) at the three corners is given next.

TRIM_TABLE

The ten conversions of the converter bench at tt, after the trim search, are given next. At
0.65 V and 1.15 V the input lies exactly on a code transition, so both neighbouring codes are
ideal.

CODES_TABLE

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
whole converter on transistors at typical, and prints each code beside the ideal one. The second
runs the unit tests of the measurement scripts and generators and the controller's Icarus
benches on its RTL and on its gate-level netlist.

```
make convert
make test
```

Both install the Python packages of requirements.txt and build the controller's gate-level netlist
from rtl/sar_ctrl.sv first. `.ci/run` runs the tests and `signoff run` on every configuration in
signoff/, then prints signoff/pending.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice with
libngspice, Yosys with read_slang, Icarus Verilog, GNU make and Python 3 with the packages of
requirements.txt, and the sky130A kit under PDK_ROOT. The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending.

## 4 CPU time

The benches run one ngspice thread each. The CPU times below are those that the benches printed in
the CI run of the results table, against the budgets of the plan (trim 6 min and converter 10 min
a corner).

CPU_TABLE

## 5 Documents

The design notes (doc/design_notes.rst) keep each design failure met so far with its cause and fix.
The design review table (doc/design_review.rst) lists the findings of the plan's review with the
test or run that covers each.

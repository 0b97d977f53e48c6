#------------------------------------------------------------------------------
# constraint.sdc    Timing constraints of sar_ctrl
#------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

current_design sar_ctrl

set period  200.0
set outputs [get_ports {trk smp sleep drv_en dac[*] code[*] done}]

#------------------------------------------------------------------------------
# Clocks
#------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The comparator clock is clk through the sequencer's clock gate and an AND
# gate with the latched enable. It is combinational so that its latency is not
# traced through the latch. The AND gate gets no clock-gating check, because
# OpenSTA infers one only where the gated clock reaches a register inside the
# block. The kit's clock gates are timed by their own setup and hold arcs.
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

#------------------------------------------------------------------------------
# Drive, load and derates
#------------------------------------------------------------------------------
set_input_transition 1.0  [all_inputs]
set_load             0.05 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Port delays
#------------------------------------------------------------------------------
# Once the tree is built, delays count from the registers' mean clock arrival
set outside [at_mean_arrival clk]

# start and pd come from the chip's logic on rising clk. cmp can change only
# after cmp_clk rises with clk, and it settles within 80 ns, well before the
# falling edge that registers it.
set_input_delay {*}$outside -max 100.0 [get_ports {start pd}]
set_input_delay {*}$outside -min 0.0   [get_ports {start pd}]
set_input_delay {*}$outside -max 80.0  [get_ports cmp]
set_input_delay {*}$outside -min 0.0   [get_ports cmp]

# The drivers and switches must settle for 60 ns before the rising edge that
# fires the comparator. The chip samples code and done on that edge too.
set_output_delay {*}$outside -max 60.0 $outputs
set_output_delay {*}$outside -min 0.0  $outputs

# rst_n is released at any time. A release near either clock edge can change
# only sleep, which then has a whole cycle to settle. The release must reach
# every register within 20 ns, and removal is not checked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

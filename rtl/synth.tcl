#------------------------------------------------------------------------------
# synth.tcl    Yosys synthesis of sar_ctrl to sky130_fd_sc_hd
#------------------------------------------------------------------------------
yosys -import

set root    [file dirname [file dirname [file normalize [info script]]]]
set out     $::env(SAR_CTRL_OUT)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Power-gating, probe and clock-gating cells are never inferred; the clock
# tree's cells are instantiated in the RTL
set dont_use {
    sky130_fd_sc_hd__lpflow_*
    sky130_fd_sc_hd__probe_*
    sky130_fd_sc_hd__dlclkp_*
    sky130_fd_sc_hd__sdlclkp_*
}
set dont_use_args {}
foreach pattern $dont_use {
    lappend dont_use_args -dont_use $pattern
}

#------------------------------------------------------------------------------
# Elaborate
#------------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang $root/rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -top sar_ctrl -flatten

#------------------------------------------------------------------------------
# Map to kit cells
#------------------------------------------------------------------------------
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge

# Constants get tie cells, and every output port its own driver
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -mapped

#------------------------------------------------------------------------------
# Write
#------------------------------------------------------------------------------
tee -o $out/sar_ctrl.stat stat -liberty $liberty
write_json $out/sar_ctrl.json
write_verilog -noattr $out/sar_ctrl.v

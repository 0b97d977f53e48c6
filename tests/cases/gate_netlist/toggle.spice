*------------------------------------------------------------------------------
* toggle.spice    Gate-level netlist of toggle in kit cells
*------------------------------------------------------------------------------
* Written by scripts/gate_netlist.py from toggle.json

.subckt toggle clk rst_n q0 q1 vdd vss

* Cells
xdfrtp_1_0 clk next rst_n vss vss vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xinv_1_0 q0 vss vss vdd vdd next sky130_fd_sc_hd__inv_1
xnand2_1_0 q0 rst_n vss vss vdd vdd q1 sky130_fd_sc_hd__nand2_1
xinv_1_1 q1 vss vss vdd vdd n7 sky130_fd_sc_hd__inv_1

* Wire loads, 1 fF plus 0.5 fF a sink
cw_clk clk vss 1.5f
cw_n7 n7 vss 1f
cw_next next vss 1.5f
cw_q0 q0 vss 2.5f
cw_q1 q1 vss 2f
cw_rst_n rst_n vss 2f

.ends toggle

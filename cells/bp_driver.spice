*------------------------------------------------------------------------------
* bp_driver.spice    Split-gate CDAC bottom-plate driver
*------------------------------------------------------------------------------
* Output sizes a bit, for 1 mV settling in 60 ns at ss_cold:
*   bit 7            wn=1     wp=2.4   (defaults)
*   bit 6            wn=0.5   wp=1.6
*   bits 5 to 0, bpd wn=0.42  wp=0.84

.subckt bp_driver dac drv_en vrefh vrefl bp vdd vss wn=1 wp=2.4

*------------------------------------------------------------------------------
* Gate logic
*------------------------------------------------------------------------------
* enable inverter
xenp  en_b    drv_en vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xenn  en_b    drv_en vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* pfet gate, nand(dac, drv_en)
xgpp1 gate_p  dac    vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xgpp2 gate_p  drv_en vdd     vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
xgpn1 gate_p  dac    stack_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack
xgpn2 stack_n drv_en vss     vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ doubled for the stack

* nfet gate, nor(dac, en_b)
xgnp1 stack_p dac    vdd     vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the stack
xgnp2 gate_n  en_b   stack_p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ doubled for the stack
xgnn1 gate_n  dac    vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
xgnn2 gate_n  en_b   vss     vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

*------------------------------------------------------------------------------
* Output stage
*------------------------------------------------------------------------------
* The pfet source is vrefh and the nfet source vrefl, so both are off with their
* gates at the rails while drv_en is low and bp follows vin.
xoutp bp gate_p vrefh vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp + 0.29)} ps={2*(wp + 0.29)} $ per bit, see above
xoutn bp gate_n vrefl vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn + 0.29)} ps={2*(wn + 0.29)} $ per bit, see above

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cw_dac   dac    vss 3f
cw_en    drv_en vss 3f
cw_vrefh vrefh  vss 3f
cw_vrefl vrefl  vss 3f
cw_bp    bp     vss 1f

.ends bp_driver

*------------------------------------------------------------------------------
* top_switch.spice    CDAC top-plate switch to vcm
*------------------------------------------------------------------------------

.subckt top_switch vtop vcm trk vdd vss

*------------------------------------------------------------------------------
* Gate phase
*------------------------------------------------------------------------------
* The nfet takes trk directly, so this switch is open one inverter pair before
* the sampling gates, whose chain starts from smp, which falls with trk.
xinvp trkb trk vdd vdd sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, balanced edges
xinvn trkb trk vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one small gate to drive

*------------------------------------------------------------------------------
* Switch
*------------------------------------------------------------------------------
xswn vtop trk  vcm vss sky130_fd_pr__nfet_01v8_lvt w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ its charge offsets the pfet's
xswp vtop trkb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2.5  l=0.35 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ kit minimum length, carries ss_cold

.ends top_switch

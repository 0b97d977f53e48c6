*------------------------------------------------------------------------------
* sr_latch.spice    NAND SR latch holding the comparator decision
*------------------------------------------------------------------------------

.subckt sr_latch set reset q vdd vss

*------------------------------------------------------------------------------
* Input inverters
*------------------------------------------------------------------------------
xisp setb   set   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xisn setb   set   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
xirp resetb reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xirn resetb reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic

*------------------------------------------------------------------------------
* Cross-coupled NAND gates
*------------------------------------------------------------------------------
* qs = nand(setb, qr)
xsp1 qs setb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xsp2 qs qr    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xsn1 qs setb  sn  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the stack
xsn2 sn qr    vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the stack

* qr = nand(resetb, qs)
xrp1 qr resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xrp2 qr qs     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xrn1 qr resetb rn  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the stack
xrn2 rn qs     vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ doubled for the stack

*------------------------------------------------------------------------------
* Output inverters
*------------------------------------------------------------------------------
* Both sides are buffered so the two NAND outputs carry the same load.
xoqp q     qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the flip-flop input
xoqn q     qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the flip-flop input
xobp qspare qs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matches the q inverter
xobn qspare qs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matches the q inverter

.ends sr_latch

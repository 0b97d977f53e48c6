*------------------------------------------------------------------------------
* trim_bank.spice    Binary-weighted MOS capacitor offset trim bank
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Unit and its binary multiples
*------------------------------------------------------------------------------
* A unit is an nfet whose gate is the discharge node and whose source and drain
* form the channel, held at vss (on, inverted) or vdd (off) by the bit driver.
.subckt trim_unit node channel vss
xcap channel node channel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 0.75 fF on minus off: a 0.81 mV step at tt, under 1 mV at ff_hot (design note 28)
.ends trim_unit

.subckt trim_unit2 node channel vss
x0 node channel vss trim_unit
x1 node channel vss trim_unit
.ends trim_unit2

.subckt trim_unit4 node channel vss
x0 node channel vss trim_unit2
x1 node channel vss trim_unit2
.ends trim_unit4

.subckt trim_unit8 node channel vss
x0 node channel vss trim_unit4
x1 node channel vss trim_unit4
.ends trim_unit8

.subckt trim_unit16 node channel vss
x0 node channel vss trim_unit8
x1 node channel vss trim_unit8
.ends trim_unit16

.subckt trim_unit32 node channel vss
x0 node channel vss trim_unit16
x1 node channel vss trim_unit16
.ends trim_unit32

.subckt trim_unit64 node channel vss
x0 node channel vss trim_unit32
x1 node channel vss trim_unit32
.ends trim_unit64

*------------------------------------------------------------------------------
* Bank
*------------------------------------------------------------------------------
.subckt trim_bank node on0 on1 on2 on3 on4 on5 on6 vdd vss

* Bit drivers, channel low while the bit is on. The channel of a bit bounces
* with dp by its driver's Ron times its capacitance; W/L in proportion to the
* weight gives every bit the same time constant, so the bounce does not break
* the binary ratio at the carry from code -1 to 0.
xdp0 ch0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdn0 ch0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdp1 ch1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdn1 ch1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdp2 ch2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdn2 ch2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xdp3 ch3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdn3 ch3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
xdp4 ch4 on4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xdn4 ch4 on4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
xdp5 ch5 on5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xdn5 ch5 on5 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3
xdp6 ch6 on6 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.949  as=1.949  pd=14.02 ps=14.02
xdn6 ch6 on6 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949  as=1.949  pd=14.02 ps=14.02

* binary-weighted units
xb0 node ch0 vss trim_unit
xb1 node ch1 vss trim_unit2
xb2 node ch2 vss trim_unit4
xb3 node ch3 vss trim_unit8
xb4 node ch4 vss trim_unit16
xb5 node ch5 vss trim_unit32
xb6 node ch6 vss trim_unit64

* edge dummies, tied off
xdummy0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as a unit
xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as a unit

.ends trim_bank

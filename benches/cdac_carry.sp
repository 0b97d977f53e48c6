* ricsar CDAC bit weights and carry error
*------------------------------------------------------------------------------
* cdac_carry.sp    Bit capacitances of the CDAC from its plate currents
*------------------------------------------------------------------------------

.param freq  = 1e6
.param cread = 1f

*------------------------------------------------------------------------------
* Array
*------------------------------------------------------------------------------
vtop_src vtop 0 dc 0 ac 1
xdac vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd 0 cdac

* Each bottom plate is held at ground by its own 0 V source.
vb0 bp0 0 0
vb1 bp1 0 0
vb2 bp2 0 0
vb3 bp3 0 0
vb4 bp4 0 0
vb5 bp5 0 0
vb6 bp6 0 0
vb7 bp7 0 0
vbd bpd 0 0

*------------------------------------------------------------------------------
* Current readers
*------------------------------------------------------------------------------
* .meas reads the real part of an AC vector, and a capacitor's current is
* imaginary. Each current is copied into a 1 fF capacitor, whose voltage is
* then the real capacitance in fF. The 1e15 Ohm resistors only give the DC
* operating point, and load the readers by under 1 ppm at 1 MHz.
f0 0 c0 vb0 1
f1 0 c1 vb1 1
f2 0 c2 vb2 1
f3 0 c3 vb3 1
f4 0 c4 vb4 1
f5 0 c5 vb5 1
f6 0 c6 vb6 1
f7 0 c7 vb7 1
fd 0 cd vbd 1
ft 0 ct vtop_src -1

cr0 c0 0 {cread}
cr1 c1 0 {cread}
cr2 c2 0 {cread}
cr3 c3 0 {cread}
cr4 c4 0 {cread}
cr5 c5 0 {cread}
cr6 c6 0 {cread}
cr7 c7 0 {cread}
crd cd 0 {cread}
crt ct 0 {cread}

rr0 c0 0 1e15
rr1 c1 0 1e15
rr2 c2 0 1e15
rr3 c3 0 1e15
rr4 c4 0 1e15
rr5 c5 0 1e15
rr6 c6 0 1e15
rr7 c7 0 1e15
rrd cd 0 1e15
rrt ct 0 1e15

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
.meas ac c0_ff find v(c0) at={freq}
.meas ac c1_ff find v(c1) at={freq}
.meas ac c2_ff find v(c2) at={freq}
.meas ac c3_ff find v(c3) at={freq}
.meas ac c4_ff find v(c4) at={freq}
.meas ac c5_ff find v(c5) at={freq}
.meas ac c6_ff find v(c6) at={freq}
.meas ac c7_ff find v(c7) at={freq}
.meas ac cd_ff find v(cd) at={freq}
.meas ac vtop_ff find v(ct) at={freq}

.meas ac ctot_ff param='c0_ff + c1_ff + c2_ff + c3_ff + c4_ff + c5_ff + c6_ff + c7_ff + cd_ff'
.meas ac cu_ff   param='ctot_ff/256'
.meas ac cp_ff   param='vtop_ff - ctot_ff'
.meas ac cp_pct  param='cp_ff/ctot_ff*100'

* The dummy never switches at a carry, so it stays out of the sums.
.meas ac carry1 param='abs((c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry2 param='abs((c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry3 param='abs((c3_ff - c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry4 param='abs((c4_ff - c3_ff - c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry5 param='abs((c5_ff - c4_ff - c3_ff - c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry6 param='abs((c6_ff - c5_ff - c4_ff - c3_ff - c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry7 param='abs((c7_ff - c6_ff - c5_ff - c4_ff - c3_ff - c2_ff - c1_ff - c0_ff)/cu_ff - 1)'
.meas ac carry_error param='max(max(max(carry1, carry2), max(carry3, carry4)), max(max(carry5, carry6), carry7))'

* at= needs a point on each side of 1 MHz
.ac lin 3 {0.9*freq} {1.1*freq}
.end

* two-level comparator, as the schematic gives it
.subckt inner a b dp vdd vss
m1 dp a vss vss nfet w=1 l=1
m2 dp b vdd vdd pfet w=1
+ l=1
.ends inner

.subckt comparator inp inn cmp vdd vss
xsa inp inn cmp vdd vss inner
.ends comparator

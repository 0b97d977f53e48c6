* the same comparator, flat, as an extraction gives it
.subckt comparator inp inn cmp vdd vss
X0 xsa_dp inp vss vss nfet w=1 l=1
X1 xsa_dp inn vdd vdd pfet w=1 l=1
C0 xsa_dp vss 1.5f
.ends

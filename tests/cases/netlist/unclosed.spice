* a comparator whose .ends is missing
.subckt comparator inp inn cmp vdd vss
X0 xsa_dp inp vss vss nfet w=1 l=1

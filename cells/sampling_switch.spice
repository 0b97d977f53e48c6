*------------------------------------------------------------------------------
* sampling_switch.spice    Bottom-plate sampling transmission gates
*------------------------------------------------------------------------------

.subckt sampling_switch vin smp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vdd vss

*------------------------------------------------------------------------------
* Drive chain
*------------------------------------------------------------------------------
* smp falls with trk, and the gates open on its third (gate_p) and fourth (gate_n)
* inversion, one inverter pair after the top switch, so vtop is isolated before
* the bottom plates.
xa1p smp_1 smp   vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ light load on smp
xa1n smp_1 smp   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light load on smp
xa2p smp_2 smp_1 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ taper of three
xa2n smp_2 smp_1 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ taper of three

* pfet gates, about 0.55 pF
xa3p gate_p smp_2 vdd vdd sky130_fd_pr__pfet_01v8 w=6  l=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58 $ sub-ns edge into 0.55 pF
xa3n gate_p smp_2 vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ sub-ns edge into 0.55 pF

* nfet gates, about 0.1 pF
xb3p smp_3 smp_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ light branch
xb3n smp_3 smp_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ light branch
xb4p gate_n smp_3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58  $ sub-ns edge into 0.1 pF
xb4n gate_n smp_3 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98  ps=2.98  $ sub-ns edge into 0.1 pF

*------------------------------------------------------------------------------
* Transmission gates
*------------------------------------------------------------------------------
* Each capacitor unit gets 0.18 um of nfet and 0.6 um of pfet, which holds the
* array's Ron and its spread over vin inside budget at ss_cold, where inputs near
* the middle of the range see the weakest gates. The lvt pfet has no length
* below 0.35 um.

* bit 0
xn0  vin gate_n bp0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ kit minimum width
xp0  vin gate_p bp0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78   ps=1.78   $ 1 unit

* bit 1
xn1  vin gate_n bp1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ kit minimum width
xp1  vin gate_p bp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2   l=0.35 ad=0.348  as=0.348  pd=2.98   ps=2.98   $ 2 units

* bit 2
xn2  vin gate_n bp2 vss sky130_fd_pr__nfet_01v8_lvt w=0.72  l=0.15 ad=0.2088 as=0.2088 pd=2.02   ps=2.02   $ 4 units
xp2  vin gate_p bp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4   l=0.35 ad=0.696  as=0.696  pd=5.38   ps=5.38   $ 4 units

* bit 3
xn3  vin gate_n bp3 vss sky130_fd_pr__nfet_01v8_lvt w=1.44  l=0.15 ad=0.4176 as=0.4176 pd=3.46   ps=3.46   $ 8 units
xp3  vin gate_p bp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8   l=0.35 ad=1.392  as=1.392  pd=10.18  ps=10.18  $ 8 units

* bit 4
xn4  vin gate_n bp4 vss sky130_fd_pr__nfet_01v8_lvt w=2.88  l=0.15 ad=0.8352 as=0.8352 pd=6.34   ps=6.34   $ 16 units
xp4  vin gate_p bp4 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6   l=0.35 ad=2.784  as=2.784  pd=19.78  ps=19.78  $ 16 units

* bit 5
xn5  vin gate_n bp5 vss sky130_fd_pr__nfet_01v8_lvt w=5.76  l=0.15 ad=1.67   as=1.67   pd=12.1   ps=12.1   $ 32 units
xp5  vin gate_p bp5 vdd sky130_fd_pr__pfet_01v8_lvt w=19.2  l=0.35 ad=5.568  as=5.568  pd=38.98  ps=38.98  $ 32 units

* bit 6
xn6  vin gate_n bp6 vss sky130_fd_pr__nfet_01v8_lvt w=11.52 l=0.15 ad=3.341  as=3.341  pd=23.62  ps=23.62  $ 64 units
xp6  vin gate_p bp6 vdd sky130_fd_pr__pfet_01v8_lvt w=38.4  l=0.35 ad=11.14  as=11.14  pd=77.38  ps=77.38  $ 64 units

* bit 7
xn7  vin gate_n bp7 vss sky130_fd_pr__nfet_01v8_lvt w=23.04 l=0.15 ad=6.682  as=6.682  pd=46.66  ps=46.66  $ 128 units
xp7  vin gate_p bp7 vdd sky130_fd_pr__pfet_01v8_lvt w=76.8  l=0.35 ad=22.27  as=22.27  pd=154.2  ps=154.2  $ 128 units

* dummy
xnd  vin gate_n bpd vss sky130_fd_pr__nfet_01v8_lvt w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ kit minimum width
xpd  vin gate_p bpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6   l=0.35 ad=0.174  as=0.174  pd=1.78   ps=1.78   $ 1 unit

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
cw_vin vin vss 20f
cw_trk smp vss 3f
cw_bp0 bp0 vss 1f
cw_bp1 bp1 vss 1f
cw_bp2 bp2 vss 1f
cw_bp3 bp3 vss 1f
cw_bp4 bp4 vss 1f
cw_bp5 bp5 vss 1f
cw_bp6 bp6 vss 1f
cw_bp7 bp7 vss 1f
cw_bpd bpd vss 1f

.ends sampling_switch

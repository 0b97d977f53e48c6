*------------------------------------------------------------------------------
* ricsar.spice    Top level of the ricsar converter
*------------------------------------------------------------------------------
* The blocks' own subcircuits come from the cell netlists that the bench loads.

.subckt ricsar vin vrefh vrefl vcm clk rst_n start pd trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss

*------------------------------------------------------------------------------
* Controller
*------------------------------------------------------------------------------
xctrl clk rst_n start pd cmp trk smp sleep drv_en cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd vss sar_ctrl

*------------------------------------------------------------------------------
* Sampling and CDAC
*------------------------------------------------------------------------------
xsample vin smp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vdd vss sampling_switch
xdac vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vss cdac
xtop vtop vcm trk vdd vss top_switch

*------------------------------------------------------------------------------
* Bottom-plate drivers
*------------------------------------------------------------------------------
* Sized per bit for 1 mV settling in 60 ns at ss_cold
xdrv0 dac0 drv_en vrefh vrefl bp0 vdd vss bp_driver wn=0.42 wp=0.84
xdrv1 dac1 drv_en vrefh vrefl bp1 vdd vss bp_driver wn=0.42 wp=0.84
xdrv2 dac2 drv_en vrefh vrefl bp2 vdd vss bp_driver wn=0.42 wp=0.84
xdrv3 dac3 drv_en vrefh vrefl bp3 vdd vss bp_driver wn=0.42 wp=0.84
xdrv4 dac4 drv_en vrefh vrefl bp4 vdd vss bp_driver wn=0.42 wp=0.84
xdrv5 dac5 drv_en vrefh vrefl bp5 vdd vss bp_driver wn=0.42 wp=0.84
xdrv6 dac6 drv_en vrefh vrefl bp6 vdd vss bp_driver wn=0.5 wp=1.6
xdrv7 dac7 drv_en vrefh vrefl bp7 vdd vss bp_driver wn=1 wp=2.4
xdrvd vss drv_en vrefh vrefl bpd vdd vss bp_driver wn=0.42 wp=0.84

*------------------------------------------------------------------------------
* Comparator
*------------------------------------------------------------------------------
xcmp vcm vtop cmp_clk sleep trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd vss comparator

.ends ricsar

* ricsar bottom-plate driver settling
*------------------------------------------------------------------------------
* bp_driver_settling.sp    MSB switching of the CDAC drivers
*------------------------------------------------------------------------------

.param tper   = {1/fclk}
.param ramp   = {tedge/0.8}
.param window = 60n

*------------------------------------------------------------------------------
* Supply, references and input
*------------------------------------------------------------------------------
vsupply    vdd 0 {vdd}
vvrefh_src vrefh_s 0 {vrefh}
rvrefh     vrefh_s vrefh {rsrc_ref}
vvrefl_src vrefl_s 0 {vrefl}
rvrefl     vrefl_s vrefl {rsrc_ref}
vvcm_src   vcm_s 0 {vcm}
rvcm       vcm_s vcm {rsrc_ref}
vin_src    vin_s 0 {vrefl}
rvin       vin_s vin {rsrc_in}

*------------------------------------------------------------------------------
* Controls
*------------------------------------------------------------------------------
* The input is sampled at vrefl, then bit 7 is tried at 1.5T, dropped at 2.5T
* while bit 6 is tried, and bit 6 is dropped at 3.5T, so bp7 and bp6 each make
* full-scale steps in both directions.
vtrk_src trk_s 0 pwl(0 {vdd} {tper} {vdd} {tper+ramp} 0)
rtrk     trk_s trk {rsrc_pin}
vdrv_src drv_s 0 pwl(0 0 {1.5*tper} 0 {1.5*tper+ramp} {vdd})
rdrv     drv_s drv_en {rsrc_pin}
vbit7    bit7_s 0 pwl(0 0 {1.5*tper} 0 {1.5*tper+ramp} {vdd} {2.5*tper} {vdd} {2.5*tper+ramp} 0)
rbit7    bit7_s dac7 {rsrc_pin}
vbit6    bit6_s 0 pwl(0 0 {2.5*tper} 0 {2.5*tper+ramp} {vdd} {3.5*tper} {vdd} {3.5*tper+ramp} 0)
rbit6    bit6_s dac6 {rsrc_pin}
vzero    zero_s 0 0
rzero    zero_s zero {rsrc_pin}

*------------------------------------------------------------------------------
* Front end
*------------------------------------------------------------------------------
xsample vin trk bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vdd 0 sampling_switch
xdac    vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd 0 cdac
xtop    vtop vcm trk vdd 0 top_switch
xdrv0   zero drv_en vrefh vrefl bp0 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv1   zero drv_en vrefh vrefl bp1 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv2   zero drv_en vrefh vrefl bp2 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv3   zero drv_en vrefh vrefl bp3 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv4   zero drv_en vrefh vrefl bp4 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv5   zero drv_en vrefh vrefl bp5 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv6   dac6 drv_en vrefh vrefl bp6 vdd 0 bp_driver wn=0.5  wp=1.6
xdrv7   dac7 drv_en vrefh vrefl bp7 vdd 0 bp_driver wn=1    wp=2.4
xdrvd   0    drv_en vrefh vrefl bpd vdd 0 bp_driver wn=0.42 wp=0.84

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
* Each error is taken against the value just before the next DAC change.
.meas tran up7_at     find v(bp7) at={1.5*tper + window}
.meas tran up7_end    find v(bp7) at={2.5*tper - 1n}
.meas tran down7_at   find v(bp7) at={2.5*tper + window}
.meas tran down7_end  find v(bp7) at={3.5*tper - 1n}
.meas tran up6_at     find v(bp6) at={2.5*tper + window}
.meas tran up6_end    find v(bp6) at={3.5*tper - 1n}
.meas tran down6_at   find v(bp6) at={3.5*tper + window}
.meas tran down6_end  find v(bp6) at={4.5*tper - 1n}

.meas tran up7_cross   when v(bp7)={vrefh - 1m} rise=1 from={1.5*tper}
.meas tran down7_cross when v(bp7)={vrefl + 1m} fall=1 from={2.5*tper}
.meas tran up6_cross   when v(bp6)={vrefh - 1m} rise=1 from={2.5*tper}
.meas tran down6_cross when v(bp6)={vrefl + 1m} fall=1 from={3.5*tper}
.meas tran bp7_rise_ns param='(up7_cross - 1.5*tper)*1e9'
.meas tran bp7_fall_ns param='(down7_cross - 2.5*tper)*1e9'
.meas tran bp6_rise_ns param='(up6_cross - 2.5*tper)*1e9'
.meas tran bp6_fall_ns param='(down6_cross - 3.5*tper)*1e9'

* Gain from the bottom plates to vtop, Ctot / (Ctot + Cp), from the 2.5T change
* with every driver on
.meas tran top_before  find v(vtop) at={2.5*tper - 1n}
.meas tran bp6_before  find v(bp6)  at={2.5*tper - 1n}
.meas tran top_after   find v(vtop) at={3.5*tper - 1n}
.meas tran attenuation param='(top_after - top_before)/((128*(down7_end - up7_end) + 64*(up6_end - bp6_before))/256)'

.meas tran bp7_rise_mv param='abs(up7_at - up7_end)*1e3'
.meas tran bp7_fall_mv param='abs(down7_at - down7_end)*1e3'
.meas tran bp6_rise_mv param='abs(up6_at - up6_end)*1e3'
.meas tran bp6_fall_mv param='abs(down6_at - down6_end)*1e3'
.meas tran settle_mv   param='max(max(bp7_rise_mv, bp7_fall_mv), max(bp6_rise_mv, bp6_fall_mv))'

.save v(bp7) v(bp6) v(vtop)
.tran 0.1n {4.5*tper} 0 0.5n
.end

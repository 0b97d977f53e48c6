* ricsar top switch settling and injection
*------------------------------------------------------------------------------
* top_switch.sp    Top-plate reset after a full-scale step
*------------------------------------------------------------------------------

.param tper     = {1/fclk}
.param ramp     = {tedge/0.8}
.param itest    = 2u

* One front end as the converter wires it, with its own references
.subckt front vin_s trk drv_en vtop vcm dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 vdd
vvrefh_src vrefh_s 0 {vrefh}
rvrefh     vrefh_s vrefh {rsrc_ref}
vvrefl_src vrefl_s 0 {vrefl}
rvrefl     vrefl_s vrefl {rsrc_ref}
vvcm_src   vcm_s   0 {vcm}
rvcm       vcm_s   vcm   {rsrc_ref}
rvin       vin_s   vin   {rsrc_in}
xsample vin trk bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd vdd 0 sampling_switch
xdac    vtop bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bpd 0 cdac
xtop    vtop vcm trk vdd 0 top_switch
xdrv0   dac0 drv_en vrefh vrefl bp0 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv1   dac1 drv_en vrefh vrefl bp1 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv2   dac2 drv_en vrefh vrefl bp2 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv3   dac3 drv_en vrefh vrefl bp3 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv4   dac4 drv_en vrefh vrefl bp4 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv5   dac5 drv_en vrefh vrefl bp5 vdd 0 bp_driver wn=0.42 wp=0.84
xdrv6   dac6 drv_en vrefh vrefl bp6 vdd 0 bp_driver wn=0.5  wp=1.6
xdrv7   dac7 drv_en vrefh vrefl bp7 vdd 0 bp_driver wn=1    wp=2.4
xdrvd   0    drv_en vrefh vrefl bpd vdd 0 bp_driver wn=0.42 wp=0.84
.ends front

*------------------------------------------------------------------------------
* Supply and controls
*------------------------------------------------------------------------------
vsupply vdd 0 {vdd}

* trk high for the first sample, low through its conversion, high for the second
vtrk_src trk_s 0 pwl(0 {vdd} {tper} {vdd} {tper+ramp} 0 {10*tper} 0 {10*tper+ramp} {vdd}
+                    {11*tper} {vdd} {11*tper+ramp} 0)
rtrk     trk_s trk {rsrc_pin}

* drivers on from 1.5T to 9.5T of each conversion
vdrv_src drv_s 0 pwl(0 0 {1.5*tper} 0 {1.5*tper+ramp} {vdd} {9.5*tper} {vdd} {9.5*tper+ramp} 0
+                    {11.5*tper} 0 {11.5*tper+ramp} {vdd})
rdrv     drv_s drv_en {rsrc_pin}

* Codes. The previous code stays on the drivers' inputs through tracking, and
* 0x80 follows at 1.5T of the next conversion.
vone_src  one_s 0 {vdd}
rone      one_s one {rsrc_pin}
vzero_src zero_s 0 0
rzero     zero_s zero {rsrc_pin}
vdrop_src drop_s 0 pwl(0 {vdd} {11.5*tper} {vdd} {11.5*tper+ramp} 0)
rdrop     drop_s drop {rsrc_pin}
vlift_src lift_s 0 pwl(0 0 {11.5*tper} 0 {11.5*tper+ramp} {vdd})
rlift     lift_s lift {rsrc_pin}

*------------------------------------------------------------------------------
* Front ends
*------------------------------------------------------------------------------
* Falling step, 1.4 to 0.4 V at the start of the second tracking phase
vin_fall fall_s 0 pwl(0 {vrefh} {10*tper} {vrefh} {10*tper+ramp} {vrefl})
xfall fall_s trk drv_en vtop_fall vcm_fall drop drop drop drop drop drop drop one vdd front

* Rising step, 0.4 to 1.4 V
vin_rise rise_s 0 pwl(0 {vrefl} {10*tper} {vrefl} {10*tper+ramp} {vrefh})
xrise rise_s trk drv_en vtop_rise vcm_rise zero zero zero zero zero zero zero lift vdd front

* Inputs held at the levels of codes 13, 0x80 and 243, so the drivers return vtop
* to the value that it held when the top switch opened
vin_low  low_s  0 {vrefl + 13*(vrefh - vrefl)/256}
xlow  low_s  trk drv_en vtop_low  vcm_low  one zero one one zero zero zero zero vdd front
vin_mid  mid_s  0 {vrefl + 128*(vrefh - vrefl)/256}
xmid  mid_s  trk drv_en vtop_mid  vcm_mid  zero zero zero zero zero zero zero one vdd front
vin_high high_s 0 {vrefl + 243*(vrefh - vrefl)/256}
xhigh high_s trk drv_en vtop_high vcm_high one one zero zero one one one one vdd front

* Hold. vin sits at vrefl and only bit 7 moves at 1.5T, from the sampled
* vrefl to vrefh, so vtop steps about 0.5 V Ctot / (Ctot + Cp) above vcm and
* must stay there while the switch is open. The step is taken at the first
* comparator edge (2T) and held to the next DAC edge (2.5T).
vin_hold hold_s 0 {vrefl}
xhold hold_s trk drv_en vtop_hold vcm_hold zero zero zero zero zero zero zero one vdd front

* Switch resistance near vcm, held closed and fed a small current both ways
vron_cm  ron_cm_s 0 {vcm}
rron_cm  ron_cm_s ron_cm {rsrc_ref}
vron_trk ron_trk_s 0 {vdd}
rron_trk ron_trk_s ron_trk {rsrc_pin}
iron     0 ron_top pwl(0 {itest} {5*tper} {itest} {5*tper+ramp} {-itest})
xron     ron_top ron_cm ron_trk vdd 0 top_switch

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
.meas tran fall_top   find v(vtop_fall) at={11*tper}
.meas tran fall_cm    find v(vcm_fall) at={11*tper}
.meas tran rise_top   find v(vtop_rise) at={11*tper}
.meas tran rise_cm    find v(vcm_rise) at={11*tper}
.meas tran low_top0   find v(vtop_low) at={11*tper}
.meas tran low_cm0    find v(vcm_low) at={11*tper}
.meas tran low_top1   find v(vtop_low) at={13*tper}
.meas tran low_cm1    find v(vcm_low) at={13*tper}
.meas tran mid_top0   find v(vtop_mid) at={11*tper}
.meas tran mid_cm0    find v(vcm_mid) at={11*tper}
.meas tran mid_top1   find v(vtop_mid) at={13*tper}
.meas tran mid_cm1    find v(vcm_mid) at={13*tper}
.meas tran high_top0  find v(vtop_high) at={11*tper}
.meas tran high_cm0   find v(vcm_high) at={11*tper}
.meas tran high_top1  find v(vtop_high) at={13*tper}
.meas tran high_cm1   find v(vcm_high) at={13*tper}
.meas tran hold_cm    find v(vcm_hold) at={2*tper}
.meas tran hold_top0  find v(vtop_hold) at={2*tper}
.meas tran hold_top1  find v(vtop_hold) at={2.5*tper}
.meas tran hold_end   find v(vtop_hold) at={9.5*tper-1n}
.meas tran up_top     find v(ron_top) at={4*tper}
.meas tran up_cm      find v(ron_cm) at={4*tper}
.meas tran down_top   find v(ron_top) at={9*tper}
.meas tran down_cm    find v(ron_cm) at={9*tper}

.meas tran low_shift  param='(low_top1 - low_cm1) - (low_top0 - low_cm0)'
.meas tran mid_shift  param='(mid_top1 - mid_cm1) - (mid_top0 - mid_cm0)'
.meas tran high_shift param='(high_top1 - high_cm1) - (high_top0 - high_cm0)'

.meas tran settle_fall_mv    param='abs(fall_top - fall_cm)*1e3'
.meas tran settle_rise_mv    param='abs(rise_top - rise_cm)*1e3'
.meas tran settle_mv         param='max(abs(fall_top - fall_cm), abs(rise_top - rise_cm))*1e3'
.meas tran injection_low_mv  param='low_shift*1e3'
.meas tran injection_mid_mv  param='mid_shift*1e3'
.meas tran injection_high_mv param='high_shift*1e3'
.meas tran injection_mv      param='max(max(abs(low_shift), abs(mid_shift)), abs(high_shift))*1e3'
.meas tran step_mv           param='(hold_top0 - hold_cm)*1e3'
.meas tran hold_pct          param='abs(hold_top1 - hold_top0)/abs(hold_top0 - hold_cm)*100'
.meas tran droop_mv          param='(hold_end - hold_top0)*1e3'
.meas tran ron_top_ohm       param='((up_top - up_cm) - (down_top - down_cm))/(2*itest)'

.save v(vtop_fall) v(vcm_fall) v(vtop_rise) v(vcm_rise) v(vtop_low) v(vcm_low) v(vtop_mid) v(vcm_mid)
+ v(vtop_high) v(vcm_high) v(vtop_hold) v(ron_top) v(ron_cm)
.tran 0.1n {13.5*tper} 0 0.5n
.end

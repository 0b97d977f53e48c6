* ricsar top switch charge injection into the CDAC's capacitance
*------------------------------------------------------------------------------
* top_switch_injection.sp    Top switch opening onto 2.4 pF
*------------------------------------------------------------------------------

.param tper = {1/fclk}
.param ramp = {tedge/0.8}

*------------------------------------------------------------------------------
* Supply and controls
*------------------------------------------------------------------------------
vsupply  vdd 0 {vdd}
vvcm_src vcm_s 0 {vcm}
rvcm     vcm_s vcm {rsrc_ref}

* trk high for one period, then low
vtrk_src trk_s 0 pwl(0 {vdd} {tper} {vdd} {tper+ramp} 0)
rtrk     trk_s trk {rsrc_pin}

*------------------------------------------------------------------------------
* Switch and load
*------------------------------------------------------------------------------
xtop  vtop vcm trk vdd 0 top_switch
chold vtop 0 2.4p

*------------------------------------------------------------------------------
* Measures
*------------------------------------------------------------------------------
.meas tran closed_top   find v(vtop) at={tper}
.meas tran open_top     find v(vtop) at={1.5*tper}
.meas tran injection_mv param='abs(open_top - closed_top)*1e3'

.save v(vtop)
.tran 0.05n {1.5*tper} 0 0.05n
.end

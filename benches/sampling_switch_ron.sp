* ricsar sampling switch on-resistance over the input range
*------------------------------------------------------------------------------
* sampling_switch_ron.sp    Array Ron against vin
*------------------------------------------------------------------------------

.param itest = 10u

vsupply vdd 0 {vdd}
vtrk_src trk_s 0 {vdd}
rtrk     trk_s trk {rsrc_pin}

* Two copies push equal and opposite currents into the joined bottom plates, so
* the difference of their drops is 2 itest Ron with the offsets cancelled.
vin_src vin 0 {vcm}
xup   vin trk up   up   up   up   up   up   up   up   up   vdd 0 sampling_switch
xdown vin trk down down down down down down down down down vdd 0 sampling_switch
iup   0 up   {itest}
idown down 0 {itest}

.meas dc ron_max_ohm    max par('(v(up) - v(down))/(2*itest)') from={vrefl} to={vrefh}
.meas dc ron_min_ohm    min par('(v(up) - v(down))/(2*itest)') from={vrefl} to={vrefh}
.meas dc ron_spread_ohm param='ron_max_ohm - ron_min_ohm'

.dc vin_src {vrefl} {vrefh} 0.01
.end

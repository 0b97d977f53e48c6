* ricsar comparator energy per decision
*------------------------------------------------------------------------------
* comparator_energy.sp    Comparator supply energy over eight decisions
*------------------------------------------------------------------------------

.param tper   = {1/fclk}
.param ramp   = {tedge/0.8}
.param vstep  = 20m
.param tstart = 20n
.param tread  = {tper/2 - 5n}

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* The comparator has a supply of its own, so that only its current is counted
vsupply     vdd     0 {vdd}
vsupply_cmp vdd_cmp 0 {vdd}

*------------------------------------------------------------------------------
* Clocks and trim
*------------------------------------------------------------------------------
* Rising edges start at tstart + k tper. Edge 0 sets the latch low, so each of
* the eight counted edges (1 to 8) toggles cmp.
vclk_src  clk_s  0 pulse(0 {vdd} {tstart} {ramp} {ramp} {tper/2 - ramp} {tper})
rclk      clk_s  clk  {rsrc_pin}
vclkn_src clkn_s 0 pulse({vdd} 0 {tstart} {ramp} {ramp} {tper/2 - ramp} {tper})
rclkn     clkn_s clkn {rsrc_pin}

vtrim_src trim_s 0 0
rtrim0    trim_s trim0 {rsrc_pin}
rtrim1    trim_s trim1 {rsrc_pin}
rtrim2    trim_s trim2 {rsrc_pin}
rtrim3    trim_s trim3 {rsrc_pin}
rtrim4    trim_s trim4 {rsrc_pin}
rtrim5    trim_s trim5 {rsrc_pin}
rtrim6    trim_s trim6 {rsrc_pin}

*------------------------------------------------------------------------------
* Inputs
*------------------------------------------------------------------------------
* As in the converter, inp is vcm through its source and inn is the floating
* 2.4 pF top plate, held at vcm through 1 GOhm, whose far plate (the DAC's
* bottom plates) moves. The far plate steps 1 ns after the operating point, so
* that inn is above vcm for edge 0, and then moves at each falling edge, as the
* DAC does, putting inn below and above vcm in turn.
vinp_src inp_s 0 {vcm}
rinp     inp_s inp {rsrc_ref}
vinn_src inn_s 0 {vcm}
rinn     inn_s inn 1g
cinn     inn   dac 2.4p
vdac     dac   0   pwl(0 0 1n 0 {1n + ramp} {vstep}
+ {tstart + 0.5*tper} {vstep}  {tstart + 0.5*tper + ramp} {-vstep}
+ {tstart + 1.5*tper} {-vstep} {tstart + 1.5*tper + ramp} {vstep}
+ {tstart + 2.5*tper} {vstep}  {tstart + 2.5*tper + ramp} {-vstep}
+ {tstart + 3.5*tper} {-vstep} {tstart + 3.5*tper + ramp} {vstep}
+ {tstart + 4.5*tper} {vstep}  {tstart + 4.5*tper + ramp} {-vstep}
+ {tstart + 5.5*tper} {-vstep} {tstart + 5.5*tper + ramp} {vstep}
+ {tstart + 6.5*tper} {vstep}  {tstart + 6.5*tper + ramp} {-vstep}
+ {tstart + 7.5*tper} {-vstep} {tstart + 7.5*tper + ramp} {vstep})

*------------------------------------------------------------------------------
* Comparator and its load
*------------------------------------------------------------------------------
xcmp  inp inn clk 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cmp vdd_cmp 0 comparator
xload clkn cmp 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.save v(clk) v(inp) v(inn) v(dac) v(cmp) v(vdd_cmp) i(vsupply_cmp)
.options method=gear trtol=1
.tran 0.1n {tstart + 9*tper + 1n} 0 0.5n

*------------------------------------------------------------------------------
* Decisions
*------------------------------------------------------------------------------
* cmp must cross half supply in the right direction within the high phase of
* each counted edge, else its measure fails and voids the run. The level just
* before the falling edge must then be a full logic level.
.meas tran cross1 when v(cmp)='vdd/2' rise=1 from={tstart + 1*tper} to={tstart + 1*tper + tread}
.meas tran cross2 when v(cmp)='vdd/2' fall=1 from={tstart + 2*tper} to={tstart + 2*tper + tread}
.meas tran cross3 when v(cmp)='vdd/2' rise=1 from={tstart + 3*tper} to={tstart + 3*tper + tread}
.meas tran cross4 when v(cmp)='vdd/2' fall=1 from={tstart + 4*tper} to={tstart + 4*tper + tread}
.meas tran cross5 when v(cmp)='vdd/2' rise=1 from={tstart + 5*tper} to={tstart + 5*tper + tread}
.meas tran cross6 when v(cmp)='vdd/2' fall=1 from={tstart + 6*tper} to={tstart + 6*tper + tread}
.meas tran cross7 when v(cmp)='vdd/2' rise=1 from={tstart + 7*tper} to={tstart + 7*tper + tread}
.meas tran cross8 when v(cmp)='vdd/2' fall=1 from={tstart + 8*tper} to={tstart + 8*tper + tread}

.meas tran level1 find v(cmp) at={tstart + 1*tper + tread}
.meas tran level2 find v(cmp) at={tstart + 2*tper + tread}
.meas tran level3 find v(cmp) at={tstart + 3*tper + tread}
.meas tran level4 find v(cmp) at={tstart + 4*tper + tread}
.meas tran level5 find v(cmp) at={tstart + 5*tper + tread}
.meas tran level6 find v(cmp) at={tstart + 6*tper + tread}
.meas tran level7 find v(cmp) at={tstart + 7*tper + tread}
.meas tran level8 find v(cmp) at={tstart + 8*tper + tread}

.meas tran decisions param='(cross1 > 0)*(level1 > 0.9*vdd) + (cross2 > 0)*(level2 < 0.1*vdd)
+ + (cross3 > 0)*(level3 > 0.9*vdd) + (cross4 > 0)*(level4 < 0.1*vdd)
+ + (cross5 > 0)*(level5 > 0.9*vdd) + (cross6 > 0)*(level6 < 0.1*vdd)
+ + (cross7 > 0)*(level7 > 0.9*vdd) + (cross8 > 0)*(level8 < 0.1*vdd)'

*------------------------------------------------------------------------------
* Energy
*------------------------------------------------------------------------------
* From the first counted edge to the end of its eighth cycle, so each of the
* eight decisions brings one evaluation and one reset
.meas tran energy    integ par('-v(vdd_cmp)*i(vsupply_cmp)') from={tstart + tper} to={tstart + 9*tper}
.meas tran energy_pj param='energy/8*1e12'

.end

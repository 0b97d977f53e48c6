*------------------------------------------------------------------------------
* sar_ctrl_gates.sp    Gate-level sar_ctrl through two conversions
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply and pins
*------------------------------------------------------------------------------
.param period = '1 / fclk'
.param ramp   = 'tedge / 0.8'

vsupply vdd 0 {vdd}

vclk   clk_source   0 pulse(0 {vdd} 100n {ramp} {ramp} 'period / 2 - ramp' {period})
rclk   clk_source   clk   {rsrc_pin}
vrst   rst_source   0 pwl(0 0 450n 0 '450n + ramp' {vdd})
rrst   rst_source   rst_n {rsrc_pin}
vstart start_source 0 pwl(0 0 550n 0 '550n + ramp' {vdd})
rstart start_source start {rsrc_pin}
vpd    pd_source    0 0
rpd    pd_source    pd    {rsrc_pin}

* Comparator decisions 20 ns after each cmp_clk edge: 0xb2, then 0x4d
vcmp cmp_source 0 pwl(
+ 0     0      600n  0      601n  {vdd}  700n  {vdd}
+ 1320n {vdd}  1321n 0      1520n 0      1521n {vdd}
+ 1920n {vdd}  1921n 0      2320n 0      2321n {vdd}
+ 2520n {vdd}  2521n 0      3320n 0      3321n {vdd}
+ 3520n {vdd}  3521n 0      3920n 0      3921n {vdd}
+ 4320n {vdd}  4321n 0      4520n 0      4521n {vdd}
+ 4700n {vdd})
rcmp cmp_source cmp {rsrc_pin}

*------------------------------------------------------------------------------
* Controller and its loads
*------------------------------------------------------------------------------
xctrl clk rst_n start pd cmp trk smp sleep drv_en cmp_clk dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7
+ code0 code1 code2 code3 code4 code5 code6 code7 done vdd 0 sar_ctrl

* Estimated inputs of the next stages
ctrk    trk     0 10f
csmp    smp     0 5f
csleep  sleep   0 80f
cdrv    drv_en  0 20f
ccmpclk cmp_clk 0 10f
cdac0   dac0    0 3f
cdac1   dac1    0 3f
cdac2   dac2    0 3f
cdac3   dac3    0 3f
cdac4   dac4    0 3f
cdac5   dac5    0 3f
cdac6   dac6    0 3f
cdac7   dac7    0 3f
ccode0  code0   0 5f
ccode1  code1   0 5f
ccode2  code2   0 5f
ccode3  code3   0 5f
ccode4  code4   0 5f
ccode5  code5   0 5f
ccode6  code6   0 5f
ccode7  code7   0 5f
cdone   done    0 5f

.save v(clk) v(rst_n) v(start) v(cmp) v(trk) v(smp) v(sleep) v(drv_en) v(cmp_clk) v(done) i(vsupply)
+ v(xctrl.upper_clk) v(xctrl.lower_clk) v(xctrl.code_clk)
+ v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(dac6) v(dac7)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* Gear with a tight truncation-error tolerance: at ff_hot the trapezoidal rule
* let the flip-flops race through (design note 11). A 2 ns largest step gave
* the same codes, delays and gated-clock levels at tt as 0.5 ns, in 60 % of
* the CPU time.
.options method=gear trtol=1
.tran 0.5n 4800n 0 2n

*------------------------------------------------------------------------------
* Sequence of the first conversion
*------------------------------------------------------------------------------
* Rising clk edges are at 100 ns + k period, so c0 of the first conversion is
* the fourth edge (700 ns) and its 1.5T point the fifth falling edge. The
* third edge (500 ns) wakes the converter from reset.
.meas tran sleep_fall   when v(sleep)= 'vdd / 2' fall=1
.meas tran trk_delay    trig v(clk)    val='vdd / 2' rise=5 targ v(trk)    val='vdd / 2' fall=1
.meas tran drv_en_delay trig v(clk)    val='vdd / 2' fall=5 targ v(drv_en) val='vdd / 2' rise=1
.meas tran dac7_delay   trig v(clk)    val='vdd / 2' fall=5 targ v(dac7)   val='vdd / 2' rise=1
.meas tran cmp_clk_1    when v(cmp_clk)='vdd / 2' rise=1
.meas tran cmp_clk_8    when v(cmp_clk)='vdd / 2' rise=8
.meas tran cmp_clk_9    when v(cmp_clk)='vdd / 2' rise=9
.meas tran drv_en_fall  when v(drv_en)= 'vdd / 2' fall=1
.meas tran trk_rise     when v(trk)=   'vdd / 2' rise=1
.meas tran done_rise    when v(done)=  'vdd / 2' rise=1
.meas tran done_fall    when v(done)=  'vdd / 2' fall=1

.meas tran sleep_fall_ns      param='sleep_fall * 1e9'
.meas tran trk_delay_ns       param='trk_delay * 1e9'
.meas tran drv_en_delay_ns    param='drv_en_delay * 1e9'
.meas tran dac7_delay_ns      param='dac7_delay * 1e9'
.meas tran cmp_clk_first_ns   param='cmp_clk_1 * 1e9'
.meas tran cmp_clk_eighth_ns  param='cmp_clk_8 * 1e9'
.meas tran cmp_clk_ninth_ns   param='cmp_clk_9 * 1e9'
.meas tran drv_en_fall_ns     param='drv_en_fall * 1e9'
.meas tran trk_rise_ns        param='trk_rise * 1e9'
.meas tran done_rise_ns       param='done_rise * 1e9'
.meas tran done_width_ns      param='(done_fall - done_rise) * 1e9'

* cmp_clk must stay low while the enable moves (1.5T, 9.5T) and between conversions
.meas tran cmp_clk_enable  max v(cmp_clk) from=1000n to=1095n
.meas tran cmp_clk_between max v(cmp_clk) from=2610n to=3095n
.meas tran cmp_clk_enable_mv  param='cmp_clk_enable * 1e3'
.meas tran cmp_clk_between_mv param='cmp_clk_between * 1e3'

* Each gated clock of the datapath must stay low from its last pulse of the
* first conversion to its first of the second: the upper half of the word is
* clocked in c1 to c5, the lower half in c5 to c9 and the code in c9
.meas tran upper_clk_off max v(xctrl.upper_clk) from=1905n to=2995n
.meas tran lower_clk_off max v(xctrl.lower_clk) from=2705n to=3795n
.meas tran code_clk_off  max v(xctrl.code_clk)  from=2705n to=4595n
.meas tran gated_clock_runt_mv param='max(max(max(upper_clk_off, lower_clk_off), code_clk_off),
+ max(cmp_clk_enable, cmp_clk_between)) * 1e3'

*------------------------------------------------------------------------------
* Codes of the first two conversions
*------------------------------------------------------------------------------
.meas tran a0 find v(code0) at=2650n
.meas tran a1 find v(code1) at=2650n
.meas tran a2 find v(code2) at=2650n
.meas tran a3 find v(code3) at=2650n
.meas tran a4 find v(code4) at=2650n
.meas tran a5 find v(code5) at=2650n
.meas tran a6 find v(code6) at=2650n
.meas tran a7 find v(code7) at=2650n
.meas tran b0 find v(code0) at=4650n
.meas tran b1 find v(code1) at=4650n
.meas tran b2 find v(code2) at=4650n
.meas tran b3 find v(code3) at=4650n
.meas tran b4 find v(code4) at=4650n
.meas tran b5 find v(code5) at=4650n
.meas tran b6 find v(code6) at=4650n
.meas tran b7 find v(code7) at=4650n
.meas tran code_first  param='(a0 > vdd/2) + 2*(a1 > vdd/2) + 4*(a2 > vdd/2) + 8*(a3 > vdd/2)
+ + 16*(a4 > vdd/2) + 32*(a5 > vdd/2) + 64*(a6 > vdd/2) + 128*(a7 > vdd/2)'
.meas tran code_second param='(b0 > vdd/2) + 2*(b1 > vdd/2) + 4*(b2 > vdd/2) + 8*(b3 > vdd/2)
+ + 16*(b4 > vdd/2) + 32*(b5 > vdd/2) + 64*(b6 > vdd/2) + 128*(b7 > vdd/2)'

*------------------------------------------------------------------------------
* Supply power over the second conversion, with start held high
*------------------------------------------------------------------------------
.meas tran supply_current avg i(vsupply) from=2700n to=4700n
.meas tran power_uw       param='-supply_current * vdd * 1e6'

.end

*------------------------------------------------------------------------------
* strongarm.spice    StrongARM latch with trimmed discharge nodes
*------------------------------------------------------------------------------

.subckt strongarm inp inn clk pd pon0 pon1 pon2 pon3 pon4 pon5 pon6
+ non0 non1 non2 non3 non4 non5 non6 decp decn vdd vss
+ tw=10 tl=0.5 dw=0.5 sw=2 bl=20 cbw=4 cbl=4 pw=2.8 pl=1

*------------------------------------------------------------------------------
* Clock buffer
*------------------------------------------------------------------------------
xck1p clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xck1n clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
xck2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives switch and reset gates
xck2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives switch and reset gates

*------------------------------------------------------------------------------
* Tail bias
*------------------------------------------------------------------------------
* A long pfet with its gate on pd feeds the diode, 0.40 to 0.74 uA from ss_cold
* to ff_hot while pd is low. The tail is not a precise mirror of it (l=0.5, far
* lower vds), which keeps its current near 14 uA at every corner. The bias
* capacitor holds the gate against the kick of the sink node when the switch
* closes.
xbsrc bias pd   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={bl}  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbdio bias bias vss vss sky130_fd_pr__nfet_01v8 w={dw}  l={tl}  ad={0.29*dw}  as={0.29*dw}  pd={2*(dw+0.29)}  ps={2*(dw+0.29)}
xbcap vss  bias vss vss sky130_fd_pr__nfet_01v8 w={cbw} l={cbl} ad={0.29*cbw} as={0.29*cbw} pd={2*(cbw+0.29)} ps={2*(cbw+0.29)}

* With pd high the source is off and the pull-down holds bias at 0 V, which
* gives each wake-up the same start. From there bias is within 0.1 % of its
* level 180 to 300 ns after pd falls (ff_hot to ss_cold).
xbpd  bias pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, empties bias in 2 ns and leaks under 5 pA with pd low

*------------------------------------------------------------------------------
* Tail and input pair
*------------------------------------------------------------------------------
* The tail saturates during integration, so the pair's source follows the common
* mode and the trim step stays even in Vos. It is wide for a low vdsat, because at
* ss_cold and code -64 the pair's overdrive and the tail's vds share about 0.2 V.
* The switch sits above it, so the bias gate sees only the tail's small Cgd.
xswitch tail clki sink vss sky130_fd_pr__nfet_01v8 w={sw} l=0.15  ad={0.29*sw} as={0.29*sw} pd={2*(sw+0.29)} ps={2*(sw+0.29)}  $ a few mV in triode
xtail   sink bias vss  vss sky130_fd_pr__nfet_01v8 w={tw} l={tl}  ad={0.29*tw} as={0.29*tw} pd={2*(tw+0.29)} ps={2*(tw+0.29)}  $ current source, 20 diodes wide
xinp    dp   inp  tail vss sky130_fd_pr__nfet_01v8 w={pw} l={pl}  ad={0.29*pw} as={0.29*pw} pd={2*(pw+0.29)} ps={2*(pw+0.29)}  $ 2.8 um2 for offset, short for low overdrive
xinn    dn   inn  tail vss sky130_fd_pr__nfet_01v8 w={pw} l={pl}  ad={0.29*pw} as={0.29*pw} pd={2*(pw+0.29)} ps={2*(pw+0.29)}  $ 2.8 um2 for offset, short for low overdrive

*------------------------------------------------------------------------------
* Cross-coupled latch
*------------------------------------------------------------------------------
xlnn outn outp dp  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 0.5 um2 for offset
xlnp outp outn dn  vss sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 0.5 um2 for offset
xlpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration, 0.25 um2
xlpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ regeneration, 0.25 um2

*------------------------------------------------------------------------------
* Reset
*------------------------------------------------------------------------------
xrdp  dp   clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets 150 fF in 5 ns
xrdn  dn   clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ resets 150 fF in 5 ns
xron  outn clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
xrop  outp clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum

*------------------------------------------------------------------------------
* Discharge node capacitance
*------------------------------------------------------------------------------
* No fixed capacitor is drawn. The drawn dp and dn wiring, about 33 fF a side and
* equal within 1 fF in the extraction, is the balanced fixed part of Csum and holds
* x(63) near 0.27 (the model bench's fit at tt), where the end step is about 1.1 times the middle.

xbankp dp pon0 pon1 pon2 pon3 pon4 pon5 pon6 vdd vss trim_bank
xbankn dn non0 non1 non2 non3 non4 non5 non6 vdd vss trim_bank

*------------------------------------------------------------------------------
* Output inverters
*------------------------------------------------------------------------------
* Matched inverters give outp and outn the same load whatever the latch holds.
xonp decp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xonn decp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
xopp decn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xopn decn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic

.ends strongarm

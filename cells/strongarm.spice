*------------------------------------------------------------------------------
* strongarm.spice    StrongARM latch with trimmed discharge nodes
*------------------------------------------------------------------------------

.subckt strongarm inp inn clk pon0 pon1 pon2 pon3 pon4 pon5 pon6
+ non0 non1 non2 non3 non4 non5 non6 decp decn vdd vss tw=1 tl=0.15 cfw=1 cfl=1 pw=1.4 pl=2 qw=4.3 ql=4.3

*------------------------------------------------------------------------------
* Clock buffer
*------------------------------------------------------------------------------
xck1p clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum logic
xck1n clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum logic
xck2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives tail and reset gates
xck2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives tail and reset gates

*------------------------------------------------------------------------------
* Tail and input pair
*------------------------------------------------------------------------------
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w={tw} l={tl} ad={0.29*tw} as={0.29*tw} pd={2*(tw+0.29)} ps={2*(tw+0.29)}  $ clocked tail; its current sets Id/gm of the pair and so the trim step
xinp  dp   inp  tail vss sky130_fd_pr__nfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*(pw+0.29)} ps={2*(pw+0.29)}  $ 1 um2 for offset, Id/gm sets the trim step
xinn  dn   inn  tail vss sky130_fd_pr__nfet_01v8 w={pw} l={pl} ad={0.29*pw} as={0.29*pw} pd={2*(pw+0.29)} ps={2*(pw+0.29)}  $ 1 um2 for offset, Id/gm sets the trim step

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
* Fixed capacitance is an nfet like the trim units, so the trim ratio tracks oxide
* thickness across corners.
xcfp vss dp vss vss sky130_fd_pr__nfet_01v8 w={cfw} l={cfl} ad={0.29*cfw} as={0.29*cfw} pd={2*(cfw+0.29)} ps={2*(cfw+0.29)}  $ 1 um2 of the trim unit's kind, so the ratio tracks the oxide
xcfn vss dn vss vss sky130_fd_pr__nfet_01v8 w={cfw} l={cfl} ad={0.29*cfw} as={0.29*cfw} pd={2*(cfw+0.29)} ps={2*(cfw+0.29)}  $ 1 um2 of the trim unit's kind, so the ratio tracks the oxide

xcqp vdd dp vdd vdd sky130_fd_pr__pfet_01v8 w={qw} l={ql} ad={0.29*qw} as={0.29*qw} pd={2*(qw+0.29)} ps={2*(qw+0.29)}  $ most of Csum, sized between reach at ss_cold and end step at ff_hot
xcqn vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w={qw} l={ql} ad={0.29*qw} as={0.29*qw} pd={2*(qw+0.29)} ps={2*(qw+0.29)}  $ most of Csum, sized between reach at ss_cold and end step at ff_hot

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

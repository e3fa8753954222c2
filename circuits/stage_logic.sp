* GATES

.subckt stage_logic_inv in out vdd vss wn=0.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} $ twice the nfet for equal edges
.ends

* Always-on pass gate with about the delay of an inverter of the same size.
.subckt stage_logic_pass a b vdd vss wn=0.42
xn a vdd b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss b vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends

.subckt stage_logic_mux a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the comparator output
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt stage_logic_nand2 a b out vdd vss
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* Input a sits next to the output and e next to ground. Late inputs go on top, where they
* neither wait for the inner nodes to discharge nor have to charge them.
.subckt stage_logic_nand5 a b c d e out vdd vss
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ five in series, on the decision path
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnd mid3 d mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne mid4 e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ one of five pulls the heavy select input up
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd out d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpe out e vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt stage_logic_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt stage_logic_nor3 a b c out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends

* COMPLEMENT DRIVER
* Two tapered chains from one input: four inverters give the same polarity, and a pass gate
* followed by three inverters gives the opposite one. Cross-coupled inverters between the
* chains pull their edges together. The final stages are sized for their own loads.
.subckt stage_logic_driver x same opposite vdd vss wb=1.2 wc=3.5 wsame=10 wopposite=10
xsame1 x samea vdd vss stage_logic_inv wn=0.42
xsame2 samea sameb vdd vss stage_logic_inv wn={wb}
xsame3 sameb samec vdd vss stage_logic_inv wn={wc}
xsame4 samec same vdd vss stage_logic_inv wn={wsame}

xpass x oppositea vdd vss stage_logic_pass wn=0.42
xopposite2 oppositea oppositeb vdd vss stage_logic_inv wn={wb}
xopposite3 oppositeb oppositec vdd vss stage_logic_inv wn={wc}
xopposite4 oppositec opposite vdd vss stage_logic_inv wn={wopposite}

* skew correction
xcrossb1 sameb oppositeb vdd vss stage_logic_inv wn=0.42
xcrossb2 oppositeb sameb vdd vss stage_logic_inv wn=0.42
xcrossc1 samec oppositec vdd vss stage_logic_inv wn={wc/3}
xcrossc2 oppositec samec vdd vss stage_logic_inv wn={wc/3}
.ends

* SELECT DRIVER
* Three levels in place of four, to follow a late decision.
.subckt stage_logic_select x select selectb vdd vss
xselect1 x selectfirst vdd vss stage_logic_inv wn=1
xselect2 selectfirst selectmid vdd vss stage_logic_inv wn=2
xselect3 selectmid select vdd vss stage_logic_inv wn=3 $ nfet gates of two DAC switches and wire, about 60 fF

xpass x complement1 vdd vss stage_logic_pass wn=1
xcomplement2 complement1 complement2 vdd vss stage_logic_inv wn=2
xcomplement3 complement2 selectb vdd vss stage_logic_inv wn=5 $ pfet gates of two DAC switches and wire, about 100 fF

* skew correction, kept off the pass gate, which the decode gate could not overpower
xcross3 selectmid complement2 vdd vss stage_logic_inv wn=0.67
xcross4 complement2 selectmid vdd vss stage_logic_inv wn=0.67
.ends

* STAGE LOGIC

.subckt stage_logic phi1 phi1e phi2 test_hold force_en force_hi force_lo pd qhi qlo
+ c1 c1b c1e c1eb c2 c2b en enb hold holdb rst rstb dp dpb dz dzb dm dmb dhi dlo vdd vss

* static pins
xtesthold test_hold test_holdb vdd vss stage_logic_inv wn=0.42
xpowerdown pd pdb vdd vss stage_logic_inv wn=0.42
xforce force_en force_enb vdd vss stage_logic_inv wn=0.42

* clocks
xc1 phi1 c1 c1b vdd vss stage_logic_driver wb=1.2 wc=3.5 wsame=8 wopposite=14 $ c1b carries the wide pfet gates of four input switches
xc1e phi1e c1e c1eb vdd vss stage_logic_driver wb=1.2 wc=3.5 wsame=4 wopposite=7 $ two top-plate switches, matched to c1 in delay so c1e always falls first
xc2 phi2 c2 c2b vdd vss stage_logic_driver wb=1.2 wc=3.5 wsame=6 wopposite=9 $ two flip switches and the comparator redistribution switches

* opamp enable
xennand phi1e test_holdb enphase vdd vss stage_logic_nand2
xenpd enphase pdb enx vdd vss stage_logic_nand2
xen enx enb en vdd vss stage_logic_driver wb=1.6 wc=6 wsame=24 wopposite=24 $ about 1 pF of power switch gates on each line

* held lines and output reset
xholdnor phi2 test_hold holdx vdd vss stage_logic_nor2
xhold holdx hold holdb vdd vss stage_logic_driver wb=1.2 wc=3.5 wsame=10 wopposite=10 $ a few hundred fF each
* The outputs stay reset to vcm whenever phi2 is low, not only after the enable. Left floating while
* off, they leak toward the input through the open flip switches, and the opamp wakes with its folding
* nodes unbalanced by up to 120 mV, whose charge reaches the summing nodes through the input pair.
xrstnor phi2 test_hold rstx vdd vss stage_logic_nor2
xrst rstx rst rstb vdd vss stage_logic_driver wb=1.2 wc=3.5 wsame=10 wopposite=10 $ a few hundred fF each

* code select
* force_en is static, so the pass gates only add their RC to the decision path.
xhiq qhi hi force_enb force_en vdd vss stage_logic_mux
xhiforce force_hi hi force_en force_enb vdd vss stage_logic_mux
xloq qlo lo force_enb force_en vdd vss stage_logic_mux
xloforce force_lo lo force_en force_enb vdd vss stage_logic_mux
xhiinv hi hib vdd vss stage_logic_inv wn=1
xloinv lo lob vdd vss stage_logic_inv wn=1
xboth hi lo bothhigh vdd vss stage_logic_nand2
xneither hib lob neitherhigh vdd vss stage_logic_nand2

* DAC decode
* Each select gate also waits for the other two to be off, so a change of code breaks before
* it makes and a short mixed code between the two decisions hardly reaches the switches.
xplus hi lo zerox minusx phi2 plusx vdd vss stage_logic_nand5
xzero bothhigh neitherhigh plusx minusx phi2 zerox vdd vss stage_logic_nand5
xminus hib lob plusx zerox phi2 minusx vdd vss stage_logic_nand5
xdp plusx dp dpb vdd vss stage_logic_select
xdz zerox dz dzb vdd vss stage_logic_select
xdm minusx dm dmb vdd vss stage_logic_select

* decisions
xdhi1 qhi dhib vdd vss stage_logic_inv wn=0.42
xdhi2 dhib dhi vdd vss stage_logic_inv wn=1
xdlo1 qlo dlob vdd vss stage_logic_inv wn=0.42
xdlo2 dlob dlo vdd vss stage_logic_inv wn=1
.ends

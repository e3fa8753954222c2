.subckt boost_p fp fn pgp pgn vbp hgp hmp htp nbias en enb hold holdb start vdd vss
* one amplifier a side, each holding its folding node at vbp
xap fp pgp vbp hgp hmp htp nbl en enb hold holdb vdd vss boost_p_half
xan fn pgn vbp hgp hmp htp nbl en enb hold holdb vdd vss boost_p_half

* LOCAL BIAS LINE
* a copy of nbias refreshed while off, as in boost_n
xrf nbl enb nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie nbl vdd nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu nbl start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl nbl vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg vss nbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
.ends boost_p

.subckt boost_p_half sense out ref held mirror thold nbias en enb hold holdb vdd vss
* NMOS pair with an LVT mirror: a regular PMOS diode would sit so low that the reference side of the pair drops out of saturation
* While off the pair and the mirror are cut at their drains and the inner nodes sit at their on levels,
* as in boost_n: the tail at the replica's tail, the mirror gate at the replica's mirror gate and its
* source on vdd. A mirror cut at its top and a floating tail left both far from their on levels.
* The tail source's own foot, cut by the power switch, still floats up while off.
* The output branch's drain switches follow the hold, and the steering switches below keep that branch
* on the mirror's diode from the enable to phi2.

* TAIL AND POWER SWITCH
* twelve N units, 60 uA, because the wide PMOS cascode gate is the heavier load; at 45 uA a line
* released off its level settled too slowly over mismatch (attempt 18 of the wake note)
* fingers of the replica's width, so that both fall in the same model bin
xtl tail nbias foot vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
xsw foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* holds the tail at the replica's tail while off; no current flows, as the pair's drains are cut
xth tail enb thold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PAIR
* small gates, because their inversion charge comes from vbp at every wake
xn1 n1d ref tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xn2 n2d sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* drain switches, four to one against the replica's; about 10 mV at 30 uA
xq1 dref en n1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xq2 out holdb n2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* MIRROR
xm1 m1d dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xm2 m2d dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* drain switches, about 15 mV at 30 uA
xr1 dref enb m1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xr2 out hold m2d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4

* STEERING
* From the enable to phi2 the output branch runs into the mirror's diode beside the reference branch,
* so that the booster wakes whole, with its mirror at the level of half its tail current, but does not
* drive the held output while the folding node is still coming up. At phi2 the branch moves to the
* output, and the booster takes over from a balanced start. Switching the pair's sense gate instead
* kicked that gate by 100 mV through the drawn wiring of the hold lines.
xs1 n2d hold n2w vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2 n2w en dref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3 m2d holdb m2w vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4 m2w enb dref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held at the replica's mirror level while off, as in boost_n
xmhn dref enb mirror vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp dref en mirror vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
xcc out vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* HOLD
* keeps the cascode gate at the replica level until phi2 rises; twice boost_n's width, so that it
* returns the charge that the enable's edges leave on the wide cascode gate before phi2
* The PMOS dummy is full size: with a half-size one the opening hold lifted pgp about 7 mV at phi2,
* which carried the booster past its level. The NMOS dummy is half size, as in boost_n.
xhn out hold held vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhp out holdb held vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn out holdb out vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp out hold out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends boost_p_half

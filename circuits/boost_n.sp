.subckt boost_n xnp xnn ngp ngn vbn hgn hmn htn pbias en enb hold holdb start vdd vss
* one amplifier a side, each holding its NMOS cascode source at vbn
xap xnp ngp vbn hgn hmn htn pbl en enb hold holdb vdd vss boost_n_half
xan xnn ngn vbn hgn hmn htn pbl en enb hold holdb vdd vss boost_n_half

* LOCAL BIAS LINE
* The tails take gate charge at every wake and give it back at every power-off. Their gates sit on a
* copy of pbias that is refreshed only while off, so that this charge never reaches pbias, which the
* replica and the references share. The long device ties the copy to pbias for the operating point
* and under test_hold.
xrf pbl enb pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie pbl vdd pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu pbl start pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* about 10 pF of gate, so that each wake moves the copy by a few mV
xcg vdd pbl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
.ends boost_n

.subckt boost_n_half sense out ref held mirror thold pbias en enb hold holdb vdd vss
* PMOS pair for a sense node near 0.25 V; the high PMOS threshold lets the output reach the cascode gate
* The pair's body is vdd, not its tail: a well on the tail node doubles what the tail current must
* charge at the enable, and the booster then settles after phi2 instead of before it.
* While off every branch is cut at both ends of the pair and at the mirror's drains, and the inner
* nodes sit at their on levels: the tail at the replica's tail, the mirror gate at the replica's
* mirror gate and its source on vss. The booster then wakes with its own currents from the first
* instant. A mirror cut at its foot let the foot float up by 0.55 V, and a tail cut at its drain let
* the tail sink by 0.47 V; at the enable the first turned the mirror hard on and the second left the
* pair short of current, and the booster's inner nodes took about 3.5 ns to come back (ss_hot).

* TAIL AND POWER SWITCH
* twelve P units, 60 uA, so that the cascode gate recovers from the phi2 edge within about 2 ns
xtl tsd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=6
* The switch sits at the tail's drain. At its source it moved the tail's source by 0.3 V at every
* wake, which kicked the local pbias copy up by 11 mV and left the booster 10 mV off the replica.
xsw tail enb tsd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* holds the tail at the replica's tail while off; no current flows, as the pair's drains are cut
xth tail en thold vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PAIR
* small gates, because their inversion charge comes from vbn at every wake
* fingers of the replica's width, so that both fall in the same model bin
xp1 p1d ref tail vdd sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 m=3
xp2 p2d sense tail vdd sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92 m=3
* drain switches, one a finger as in the replica; about 50 mV at 10 uA, taken from the pair's spare drain voltage
xq1 dref enb p1d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xq2 out enb p2d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

* MIRROR
* small, so that its gate charges within the 2 ns before phi2
xm1 m1d dref vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92 m=3
xm2 m2d dref vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92 m=3
* drain switches, about 4 mV; their drains dump charge opposite to the pair's drain switches at the enable
xr1 dref en m1d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xr2 out en m2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
* the mirror gate is held at the level of the replica's booster while off, so that the mirror starts at
* its own current
xmhn dref enb mirror vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp dref en mirror vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* HOLD
* keeps the cascode gate at the replica level until phi2 rises; half-size dummies take back the
* channel charge that the switch leaves on the output as it opens
xhn out hold held vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp out holdb held vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn out holdb out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp out hold out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boost_n_half

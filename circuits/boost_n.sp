.subckt boost_n xnp xnn ngp ngn vbn hgn pbias en enb hold holdb vdd vss
* one amplifier a side, each holding its NMOS cascode source at vbn
xap xnp ngp vbn hgn pbias en enb hold holdb vdd vss boost_n_half
xan xnn ngn vbn hgn pbias en enb hold holdb vdd vss boost_n_half
.ends boost_n

.subckt boost_n_half sense out ref held pbias en enb hold holdb vdd vss
* PMOS pair for a sense node near 0.25 V; the high PMOS threshold lets the output reach the cascode gate
* The pair's body is vdd, not its tail: a well on the tail node doubles what the tail current must
* charge at the enable, and the booster then settles after phi2 instead of before it.

* POWER SWITCH AND TAIL
* a PMOS switch at the top, because the tail sits near 1.0 V with room to spare
xsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* six P units, 30 uA, for a loop crossing near three times the amplify loop's
xtl tail pbias top vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=3

* PAIR
* small gates, because their inversion charge comes from vbn at every wake
xp1 dref ref tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 out sense tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* MIRROR
* small, so that its gate charges within the 2 ns before phi2
xm1 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Clamp the mirror gate while off. Left floating near its threshold, the output device sinks enough
* from the held line through the off phase to pull the replica level 10 mV low.
xdc dref enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

.subckt boost_n xnp xnn ngp ngn vbn hgn pbias en enb hold holdb vdd vss
* one amplifier a side, each holding its NMOS cascode source at vbn
xap xnp ngp vbn hgn pbias en enb hold holdb vdd vss boost_n_half
xan xnn ngn vbn hgn pbias en enb hold holdb vdd vss boost_n_half
.ends boost_n

.subckt boost_n_half sense out ref held pbias en enb hold holdb vdd vss
* PMOS pair for a sense node near 0.3 V; the high PMOS threshold lets the output reach the cascode gate

* POWER SWITCH AND TAIL
* a PMOS switch at the top, because the tail sits near 1.4 V with room to spare
xsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two P units, 10 uA
xtl tail pbias top vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* PAIR
xp1 dref ref tail tail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 out sense tail tail sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* MIRROR
xm1 dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
ccomp out vss 80f

* HOLD
* keeps the cascode gate at the replica level until phi2 rises
xhn out hold held vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp out holdb held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boost_n_half

.subckt boost_p fp fn pgp pgn vbp hgp nbias en enb hold holdb vdd vss
* one amplifier a side, each holding its folding node at vbp
xap fp pgp vbp hgp nbias en enb hold holdb vdd vss boost_p_half
xan fn pgn vbp hgp nbias en enb hold holdb vdd vss boost_p_half
.ends boost_p

.subckt boost_p_half sense out ref held nbias en enb hold holdb vdd vss
* NMOS pair with an LVT mirror: a regular PMOS diode would sit so low that the reference side of the pair drops out of saturation

* TAIL AND POWER SWITCH
* two N units, 10 uA
xtl tail nbias foot vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw foot en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PAIR
xn1 dref ref tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MIRROR
xm1 dref dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2 out dref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* COMPENSATION
ccomp out vdd 80f

* HOLD
xhn out hold held vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhp out holdb held vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends boost_p_half

.subckt boost_p fp fn pgp pgn vbp hgp hmp nbias en enb hold holdb start vdd vss
* one amplifier a side, each holding its folding node at vbp
xap fp pgp vbp hgp hmp nbl en enb hold holdb vdd vss boost_p_half
xan fn pgn vbp hgp hmp nbl en enb hold holdb vdd vss boost_p_half

* LOCAL BIAS LINE
* a copy of nbias refreshed while off, as in boost_n
xrf nbl enb nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtie nbl vdd nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu nbl start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcl nbl vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcg vss nbl vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
.ends boost_p

.subckt boost_p_half sense out ref held mirror nbias en enb hold holdb vdd vss
* NMOS pair with an LVT mirror: a regular PMOS diode would sit so low that the reference side of the pair drops out of saturation

* TAIL AND POWER SWITCH
* nine N units, 45 uA, because the wide PMOS cascode gate is the heavier load
xtl tail nbias foot vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
xsw foot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* PAIR
* small gates, because their inversion charge comes from vbp at every wake
xn1 dref ref tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 out sense tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* MIRROR
* cut at its top while off, so that its gate keeps its on level and does not rise toward vdd
xm1 dref dref top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xm2 out dref top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
xts top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* held at the replica's mirror level while off, as in boost_n
xmhn dref enb mirror vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp dref en mirror vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMPENSATION
xcc out vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* HOLD
xhn out hold held vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp out holdb held vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn out holdb out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp out hold out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends boost_p_half

.subckt prop_fc vip vin vop von cmc ngp ngn pgp pgn xnp xnn fp fn nbias pbias vcm en enb rst rstb vdd vss

* INPUT PAIR
* moderate inversion, gm 1.44 mS at 74 uA; the amplify loop crosses unity near 21 MHz at tt
* every device is drawn in 16 fingers (tail 32) of the finger width that replica uses, so that
* both fall in the same model bin and the held levels fit
xin1 fn vip tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58
xin2 fp vin tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.25 nf=16 ad=9.28 as=9.28 pd=64.58 ps=64.58

* TAIL AND POWER SWITCH
* 148 uA; half-length units keep the gate charge that wake takes from nbias small
xtail tail nbias tsw vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=32 ad=13.92 as=13.92 pd=96.58 ps=96.58
* drop under 5 mV at 150 uA
xtsw tsw en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=32 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS FOLDING SOURCES AND POWER SWITCHES
* 160 uA each, held near 0.28 V below vdd by the boosters; half length for the same reason
xsrcp fp pbias svp vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=16 ad=20.88 as=20.88 pd=144.58 ps=144.58
xsrcn fn pbias svn vdd sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=16 ad=20.88 as=20.88 pd=144.58 ps=144.58
* Cutting the sources at the top as well leaves every inner node floating near its operating level
* while off, so the cascode gates and bias lines see little charge at wake. The drop is about 5 mV.
xpswp svp enb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=27.84 as=27.84 pd=192.58 ps=192.58
xpswn svn enb vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=32 ad=27.84 as=27.84 pd=192.58 ps=192.58

* PMOS CASCODES
* low threshold and wide, so that the gate sits where boost_p can reach it and the cascode
* keeps 0.2 V of drain swing to a 1.2 V output at 1.71 V
xpcp vop pgp fp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=64 ad=69.6 as=69.6 pd=480.58 ps=480.58
xpcn von pgn fn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.5 nf=64 ad=69.6 as=69.6 pd=480.58 ps=480.58

* NMOS CASCODES
xncp vop ngp xnp vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.3 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
xncn von ngn xnn vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.3 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58

* SINKS AND POWER SWITCHES
* about 86 uA each at the CMFB level; wide enough to stay saturated at 0.3 V at ss_hot
xsnp xnp cmc snp vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
xsnn xnn cmc snn vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=16 ad=18.56 as=18.56 pd=128.58 ps=128.58
xssp snp en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16 ad=3.48 as=3.48 pd=24.58 ps=24.58
xssn snn en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=16 ad=3.48 as=3.48 pd=24.58 ps=24.58

* OUTPUT RESET
* pulls both outputs to vcm between phi1e falling and phi2 rising, once the amplifier is on
* wide enough to hold the outputs at vcm against the branch currents as the opamp turns on
xrpn vop rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpp vop rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnn von rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnp von rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* WIRE LOADS
cwop vop vss 20f
cwon von vss 20f
cwfp fp vss 15f
cwfn fn vss 15f
cwxp xnp vss 10f
cwxn xnn vss 10f
cwtl tail vss 10f
.ends prop_fc

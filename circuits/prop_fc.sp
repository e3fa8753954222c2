.subckt prop_fc vip vin vop von cmc ngp ngn pgp pgn xnp xnn fp fn nbias pbias vcm en enb rst rstb start vdd vss

* LOCAL BIAS LINES
* The tail and the folding sources take gate charge at every wake and give it back at every power-off.
* Their gates sit on copies of nbias and pbias that are refreshed only while off, so that this charge
* never reaches the master lines, which the replica and the references share, and every wake starts
* from the same levels however long the opamp was off. The long devices tie each copy to its master
* for the operating point and under test_hold.
xrfn nbl enb nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfp pbl enb pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtin nbl vdd nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtip pbl vdd pbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Through start-up the copies stay on their masters, so that the bias generator's kick pulls them down
* with pbias. Copies left at their power-up levels dumped their charge into the masters at the first refreshes.
xsun nbl start nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsup pbl start pbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 8 pF each; the sources' own gates add about 5 pF on pbl
xcnl nbl vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xcpl pbl vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* INPUT PAIR
* moderate inversion, gm 1.44 mS at 74 uA; the amplify loop crosses unity near 21 MHz at tt
* every device is drawn in 26 fingers (tail 52) of the finger width that replica uses, so that
* both fall in the same model bin and the held levels fit
xin1 fn vip tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26
xin2 fp vin tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26

* TAIL AND POWER SWITCH
* 148 uA; half-length units keep the gate charge that wake takes from nbias small
* The switch sits at the drain, so the tail's source never moves and its gate charge stays put at wake.
xtail tsw nbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=52
* drop under 5 mV at 150 uA
xtsw tail en tsw vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=52

* PMOS FOLDING SOURCES AND POWER SWITCHES
* 240 uA each, held near 0.28 V below vdd by the boosters; 1 um long, because their output
* conductance at the folding node sets most of the gain at ss_hot
* Sources switched at the drain kick their gate line down by about 13 mV at every wake and sources
* switched at the top kick it up, and the local copy keeps that kick through the on phase. Two thirds
* of the units are switched at the drain and one third at the top, so the kicks cancel to a few mV.
xsrcp svp pbl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=17
xsrcn svn pbl vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=17
* drain switches, drop about 5 mV
xpswp fp enb svp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=34
xpswn fn enb svn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=34
* top switches, wide so that their drop takes little from the gate drive
xsrtp fp pbl stp vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=9
xsrtn fn pbl stn vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=9
xptsp stp enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=27
xptsn stn enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=27

* FOLDING-NODE KEEPERS
* While off the folding nodes sink through the held cascodes towards the reset outputs: from the DC off
* state fp sat at 1.11 V against 1.28 V after a 100 ns off phase and 1.51 V on, and the first wake spent
* its window charging it. A narrow device on the sources' gate line that is never switched feeds each
* node about 0.8 uA while off (1.67 uA for both in the wake bench at tt) and holds it where the cascode
* passes that current, near 1.3 V after any off time; on, it adds about 0.5% to the folding current.
xkp fp pbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkn fn pbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PMOS CASCODES
* low threshold and wide, so that the gate sits where boost_p can reach it and the cascode
* keeps 0.2 V of drain swing to a 1.2 V output at 1.71 V
xpcp vop pgp fp vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=104
xpcn von pgn fn vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=104

* NMOS CASCODES
xncp vop ngp xnp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=26
xncn von ngn xnn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=26

* SINKS AND POWER SWITCHES
* about 150 uA each at the CMFB level; wide enough to stay saturated at 0.3 V at ss_hot
* The sink gates are the held CMFB line. A drain switch lifts the sink out of triode at wake and kicks
* that line up, and a foot switch pulls the source down and kicks it down by about twice as much, so
* two thirds of the units are switched at the drain and one third at the foot and the kicks cancel.
* The foot switches are wide, so that their drop takes little from the gate drive.
xsnp snp cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17
xsnn snn cmc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=17
xssp xnp en snp vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=17
xssn xnn en snn vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=17
xsfp xnp cmc sfp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
xsfn xnn cmc sfn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
xsffp sfp en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9
xsffn sfn en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9

* OUTPUT RESET
* holds both outputs at vcm while phi2 is low, through the off phase and the wake window; every
* branch is cut while off, so no current flows into vcm
* wide enough to hold the outputs at vcm against the branch currents as the opamp turns on
xrpn vop rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpp vop rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnn von rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrnp von rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=26 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends prop_fc

.subckt cdcomp inp inn refp refn vcm c1 c1b c1e c1eb c2 c2b q vdd vss

* INPUT CAPACITORS
* Unit of 5 x 5 um (53 fF). Cin is four units and Cref one, so the ratio holds to the unit's mismatch.
xcinp1 topp botinp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinp2 topp botinp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinp3 topp botinp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinp4 topp botinp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrefp topp botrefp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn1 topn botinn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn2 topn botinn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn3 topn botinn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcinn4 topn botinn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcrefn topn botrefn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* bottom-plate and wire parasitics
cbotinp botinp vss 11f
cbotinn botinn vss 11f
cbotrefp botrefp vss 2.7f
cbotrefn botrefn vss 2.7f
ctopp topp vss 5f
ctopn topn vss 5f

* SAMPLING SWITCHES
* Each Cref samples the opposite reference, so straight references give a threshold of +(refp - refn)/4.
xsinpn botinp c1 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; tracks for 97 ns, tau a few ns is enough
xsinpp botinp c1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinnn botinn c1 inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinnp botinn c1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsrefpn botrefp c1 refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; quarter load
xsrefpp botrefp c1b refn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrefnn botrefn c1 refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsrefnp botrefn c1b refp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TOP-PLATE RESET
xresetpn topp c1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; small, to keep injection low
xresetpp topp c1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetnn topn c1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xresetnp topn c1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REDISTRIBUTION
* The bottom plates of each pair are shorted in c2. The Cin switch is four times the Cref switch so that
* both paths settle with one time constant and the top-plate difference keeps its sign while it settles.
xsshinn botinp c2 botinn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; settled in 0.3 ns at ss_cold
xsshinp botinp c2b botinn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsshrefn botrefp c2 botrefn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsshrefp botrefp c2b botrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STROBE DELAY
* Long channels set about 0.55 ns at tt (0.4 to 0.8 ns over the corners), several redistribution time constants.
xdl1n dl1 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           ; slow on purpose
xdl1p dl1 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl2n dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl2p dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl3n dl3 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdl3p dl3 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdl4n strobe dl3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         ; drives tail and resets
xdl4p strobe dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cstrobe strobe vss 3f

* STRONGARM LATCH
* The higher top plate pulls its own side low. topn rises above topp when the input is above the threshold.
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            ; q 1.1 ns after c2 at 3 mV, tt
xinp diffa topn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; sigma(dVth) 5.5 mV, LVT for headroom at 0.9 V
xinn diffb topp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcrossna outa outb diffa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; short for fast regeneration
xcrossnb outb outa diffb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrosspb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsta outa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; 97 ns to reset, small load
xrstb outb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstda diffa strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstdb diffb strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
couta outa vss 2f
coutb outb vss 2f

* OUTPUT SENSE
* The latch outputs sit together near mid-rail while a small input regenerates, so each is sensed by an
* inverter with a low trip point. This keeps a slow decision from setting both SR inputs and glitching q.
xsensean senseda outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsenseap senseda outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; weak against 2 um nfet, low trip
xsensebn sensedb outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensebp sensedb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* Both sense outputs are low while the latch is in reset, which holds the NOR pair until the next decision.
xnorqn1 latchq sensedb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pfets doubled for the series pair
xnorqn2 latchq latchqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorqp1 latchqmid sensedb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorqp2 latchq latchqb latchqmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorqbn1 latchqb senseda vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorqbn2 latchqb latchq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorqbp1 latchqbmid senseda vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorqbp2 latchqb latchq latchqbmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT
xoutn q latchqb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58               ; drives the decoder input
xoutp q latchqb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cdcomp

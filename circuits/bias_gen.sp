.subckt bias_gen iref pd nbias ncas pbias pcas vdd vss

* STANDBY
xpd_inv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xpd_inv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xiref_switch iref pdb nbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, nbias is 0.8 V at ss_cold
* Return the bench current to vdd in standby, so the pin never floats above the rail.
xiref_park iref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks 10 uA with little drop
xnbias_park nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage
xncas_park ncas pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage
xpbias_park pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage
xpcas_park pcas pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long for low leakage

* N REFERENCE, 10 UA
xref_cascode1 nbias ncas nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N cascodes
xref_cascode2 nbias ncas nref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N cascodes
xref_unit1 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N units
xref_unit2 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two N units

* P REFERENCE, 5 UA
xpref_unit pref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P unit
xpref_cascode pbias pcas pref vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P cascode
xpref_sink_cascode pbias ncas psink vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N cascode
xpref_sink_unit psink nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N unit

* N CASCODE LEVEL
xncas_unit nsource pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P unit
xncas_cascode ncas pcas nsource vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P cascode
xncas_diode ncas ncas nstack vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the N cascode
xncas_triode nstack ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops Vdsat + 0.1 V at every corner

* P CASCODE LEVEL
xpcas_diode pcas pcas pstack vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the P cascode
xpcas_triode pstack pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops Vsdsat + 0.1 V at every corner
* Leave this sink without a cascode, because pcas sits near 0.25 V at ss_cold.
xpcas_sink pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N unit

* START-UP
* With ncas at vss the reference cascodes and every branch above carry no current, and iref only lifts nbias.
* While ncas is low, kick pulls pbias down and the P mirror then charges ncas. Once ncas is up, kick_gate falls.
xkick_load kick_gate pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 to 0.8 uA over the corners
xkick_sense kick_gate ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the load above 0.7 V
xkick pbias kick_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA out of pbias when on
xkick_nbias vdd kick_gate nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts nbias faster than iref alone
xkick_park kick_gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* DECOUPLING
xnbias_cap nbias vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
xncas_cap ncas vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
xpbias_cap pbias vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
xpcas_cap pcas vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF
cpbias_plate vdd vss 0.125p $ bottom plate, 5 %
cpcas_plate vdd vss 0.125p $ bottom plate, 5 %

* WIRING
cnbias_wire nbias vss 20f
cncas_wire ncas vss 20f
cpbias_wire pbias vss 20f
cpcas_wire pcas vss 20f
ciref_wire iref vss 10f

.ends bias_gen

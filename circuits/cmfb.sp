.subckt cmfb vop von cmc hcm vcm c1 c1b c2 c2b hold holdb vdd vss
* sense capacitors are held between vcm and the replica level while the opamp is off and
* take the outputs from phi2 rising; the refresh pair keeps the loop defined when hold never comes

* SENSE CAPACITORS
xcsp lp cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsn ln cmc sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xsp1 lp vcm hold holdb vdd vss cmfb_tg
xsn1 ln vcm hold holdb vdd vss cmfb_tg
xsp2 lp vop holdb hold vdd vss cmfb_tg
xsn2 ln von holdb hold vdd vss cmfb_tg
xsc cmc hcm hold holdb vdd vss cmfb_tg

* REFRESH CAPACITORS
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xrp1 rtp hcm c1 c1b vdd vss cmfb_tg
xrn1 rtn hcm c1 c1b vdd vss cmfb_tg
xrp2 rbp vcm c1 c1b vdd vss cmfb_tg
xrn2 rbn vcm c1 c1b vdd vss cmfb_tg
xrp3 rtp cmc c2 c2b vdd vss cmfb_tg
xrn3 rtn cmc c2 c2b vdd vss cmfb_tg
xrp4 rbp vop c2 c2b vdd vss cmfb_tg
xrn4 rbn von c2 c2b vdd vss cmfb_tg

* PARASITICS
cbp lp vss 10f
cbn ln vss 10f
cbrp rbp vss 5f
cbrn rbn vss 5f
cwc cmc vss 15f
.ends cmfb

.subckt cmfb_tg a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb_tg

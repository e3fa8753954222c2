* SWITCHES
* Every switch is an LVT transmission gate sized at ss_cold, where the worst level is near 1.0 V.

.subckt mdac_net_input a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 300 ohm worst with the pfet, so (R+50)*2p = 0.7 ns at ss_cold
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ carries 1.0 to 1.2 V, where the lvt nfet is off at ss_cold
.ends

.subckt mdac_net_top a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ smaller than the input gate for less channel charge on the sum node
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ still keeps (R+50)*2p under 1 ns at ss_cold
.ends

.subckt mdac_net_flip a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ in the feedback path, 0.3 ns with Cf against a 5 to 7 ns loop
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ same gate as the input switch
.ends

.subckt mdac_net_dac a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.4 ns with Cs, under a tenth of the loop time constant
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ passes vrefp, where the nfet is off at ss_cold
.ends

* CAPACITOR ARRAY, ONE HALF
* Cs and Cf of 4 units each. A unit of 11.03 um square is 250 fF.

.subckt mdac_net_array top sample feedback vss
xs1 top sample sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs2 top sample sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs3 top sample sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs4 top sample sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xf1 top feedback sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xf2 top feedback sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xf3 top feedback sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xf4 top feedback sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* bottom plate to substrate, 5% of the MIM value
cbs sample vss 50f
cbf feedback vss 50f

* wires
cws sample vss 10f
cwf feedback vss 10f
cwt top vss 20f
.ends

* MDAC NETWORK

.subckt mdac_net vinp vinn sump sumn voutp voutn vrefp vcm vrefn c1 c1b c1e c1eb c2 c2b dp dpb dz dzb dm dmb vdd vss

* p half
xarrayp sump samplep feedbackp vss mdac_net_array
xinsp vinp samplep c1 c1b vdd vss mdac_net_input
xinfp vinp feedbackp c1 c1b vdd vss mdac_net_input
xtopp sump vcm c1e c1eb vdd vss mdac_net_top
xflipp voutp feedbackp c2 c2b vdd vss mdac_net_flip
xdacpp vrefp samplep dp dpb vdd vss mdac_net_dac
xdaczp vcm samplep dz dzb vdd vss mdac_net_dac
xdacmp vrefn samplep dm dmb vdd vss mdac_net_dac

* n half, references swapped
xarrayn sumn samplen feedbackn vss mdac_net_array
xinsn vinn samplen c1 c1b vdd vss mdac_net_input
xinfn vinn feedbackn c1 c1b vdd vss mdac_net_input
xtopn sumn vcm c1e c1eb vdd vss mdac_net_top
xflipn voutn feedbackn c2 c2b vdd vss mdac_net_flip
xdacpn vrefn samplen dp dpb vdd vss mdac_net_dac
xdaczn vcm samplen dz dzb vdd vss mdac_net_dac
xdacmn vrefp samplen dm dmb vdd vss mdac_net_dac

* wires
cwinp vinp vss 20f
cwinn vinn vss 20f
cwoutp voutp vss 20f
cwoutn voutn vss 20f
cwrefp vrefp vss 30f
cwrefn vrefn vss 30f
cwcm vcm vss 30f
cwc1 c1 vss 30f
cwc1b c1b vss 30f
cwc1e c1e vss 15f
cwc1eb c1eb vss 15f
cwc2 c2 vss 20f
cwc2b c2b vss 20f
cwdp dp vss 15f
cwdpb dpb vss 15f
cwdz dz vss 15f
cwdzb dzb vss 15f
cwdm dm vss 15f
cwdmb dmb vss 15f
.ends

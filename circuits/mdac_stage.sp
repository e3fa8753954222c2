.include circuits/prop_amp.sp

.subckt mdac_stage vinp vinn voutp voutn vrefp vrefn vcm iref pd phi1 phi1e phi2
+ test_hold force_en force_hi force_lo dhi dlo vdd vss

* CONTROL
xlogic phi1 phi1e phi2 test_hold force_en force_hi force_lo pd qhi qlo c1 c1b c1e c1eb c2 c2b
+ en enb hold holdb rst rstb dp dpb dz dzb dm dmb dhi dlo vdd vss stage_logic

* COMPARATORS
xchi vinp vinn vrefp vrefn vcm c1 c1b c1e c1eb c2 c2b qhi vdd vss cdcomp
xclo vinp vinn vrefn vrefp vcm c1 c1b c1e c1eb c2 c2b qlo vdd vss cdcomp

* MDAC
* the p half's summing node goes to the inverting input of its own output
xnet vinp vinn sump sumn voutp voutn vrefp vcm vrefn c1 c1b c1e c1eb c2 c2b dp dpb dz dzb dm dmb vdd vss mdac_net
xamp sumn sump voutp voutn cmc hcm vcm nbias ncas pbias pcas en enb hold holdb rst rstb vdd vdd vss prop_amp
xcmfb voutp voutn cmc hcm vcm c1 c1b c2 c2b hold holdb vdd vss cmfb

* BIAS
xbias iref pd nbias ncas pbias pcas vdd vss bias_gen

* WIRE LOADS
* bias lines run across the amplifier, clock lines across the capacitor array
cwnb nbias vss 30f
cwpb pbias vss 30f
cwhcm hcm vss 20f
cwc1 c1 vss 40f
cwc1b c1b vss 40f
cwc2 c2 vss 40f
cwc2b c2b vss 40f
cwen en vss 30f
.ends mdac_stage

opamp wake from off in the MDAC at 5 MHz
* prop_fc and its boosters run from their own supply source; the replica, bias and network from vdd
* The input is held at zero with code 0, so the residue does not move and the figure shows the wake
* alone. With a residue step the booster outputs carry the charging current of the load and follow the
* signal settling, which the stage bench measures.

.include circuits/prop_amp.sp

* SUPPLIES AND REFERENCES
vdd0 vdd 0 {vdd}
vddfc0 vddfc0 0 {vdd}
rddfc vddfc0 vddfc 1
vrefp0 vrefp0 0 1.2
vrefn0 vrefn0 0 0.6
vcm0 vcm0 0 0.9
rrefp vrefp0 vrefp 50
rrefn vrefn0 vrefn 50
rcm vcm0 vcm 50
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 0
vin_p vinp0 0 0.9
vin_n vinn0 0 0.9
rinp vinp0 vinp 50
rinn vinn0 vinn 50

* CONTROL
* the stage timing: en = not phi1e, hold = rst = not phi2, dz = phi2
vc1 c10 0 pulse(0 {vdd} 0 0.2n 0.2n 97.2n 200n)
vc1b c1b0 0 pulse({vdd} 0 0 0.2n 0.2n 97.2n 200n)
vc1e c1e0 0 pulse(0 {vdd} 0 0.2n 0.2n 96.7n 200n)
vc1eb c1eb0 0 pulse({vdd} 0 0 0.2n 0.2n 96.7n 200n)
vc2 c20 0 pulse(0 {vdd} 98.9n 0.2n 0.2n 99.3n 200n)
vc2b c2b0 0 pulse({vdd} 0 98.9n 0.2n 0.2n 99.3n 200n)
ven en0 0 pulse(0 {vdd} 96.9n 0.2n 0.2n 102.8n 200n)
venb enb0 0 pulse({vdd} 0 96.9n 0.2n 0.2n 102.8n 200n)
vhold hold0 0 pulse({vdd} 0 98.9n 0.2n 0.2n 99.3n 200n)
vholdb holdb0 0 pulse(0 {vdd} 98.9n 0.2n 0.2n 99.3n 200n)
vrst rst0 0 pulse({vdd} 0 98.9n 0.2n 0.2n 99.3n 200n)
vrstb rstb0 0 pulse(0 {vdd} 98.9n 0.2n 0.2n 99.3n 200n)
rc1 c10 c1 50
rc1b c1b0 c1b 50
rc1e c1e0 c1e 50
rc1eb c1eb0 c1eb 50
rc2 c20 c2 50
rc2b c2b0 c2b 50
ren en0 en 50
renb enb0 enb 50
rhold hold0 hold 50
rholdb holdb0 holdb 50
rrst rst0 rst 50
rrstb rstb0 rstb 50
vlo lo 0 0
vhi hi 0 {vdd}

* NETWORK AND BIAS
xnet vinp vinn sump sumn voutp voutn vrefp vcm vrefn c1 c1b c1e c1eb c2 c2b lo hi c2 c2b lo hi vdd 0 mdac_net
xcmfb voutp voutn cmc hcm vcm c1 c1b c2 c2b hold holdb vdd 0 cmfb
xbias iref pd nbias ncas pbias pcas vdd 0 bias_gen

* OPAMP
xamp sumn sump voutp voutn cmc hcm vcm nbias ncas pbias pcas en enb hold holdb rst rstb vddfc vdd 0 prop_amp

* NEXT STAGE INPUT NETWORK
* samples while phi2 is high, with code 0 in its own amplify phase
xnnet voutp voutn nsump nsumn vcm vcm vrefp vcm vrefn c2 c2b c2 c2b c1 c1b lo hi c1 c1b lo hi vdd 0 mdac_net
xnchi voutp voutn vrefp vrefn vcm c2 c2b c2 c2b c1 c1b nqhi vdd 0 cdcomp
xnclo voutp voutn vrefn vrefp vcm c2 c2b c2 c2b c1 c1b nqlo vdd 0 cdcomp

* INITIAL STATE
* Both networks and the next stage's comparators start at the levels that a cycle with a zero residue
* leaves at the cycle boundary, as in the stage testbenches, so the first wake starts from a real off
* state and not from the floating plates of the DC solution.
.ic v(sump)=0.906 v(sumn)=0.906
+ v(xnet.samplep)=0.910 v(xnet.samplen)=0.910 v(xnet.feedbackp)=0.907 v(xnet.feedbackn)=0.907
+ v(nsump)=0.910 v(nsumn)=0.910
+ v(xnnet.samplep)=0.901 v(xnnet.samplen)=0.901 v(xnnet.feedbackp)=0.901 v(xnnet.feedbackn)=0.901
+ v(xnchi.topp)=0.902 v(xnchi.topn)=0.919 v(xnchi.botinp)=0.896 v(xnchi.botinn)=0.910
+ v(xnchi.botrefp)=0.598 v(xnchi.botrefn)=1.228
+ v(xnclo.topp)=0.919 v(xnclo.topn)=0.902 v(xnclo.botinp)=0.910 v(xnclo.botinn)=0.896
+ v(xnclo.botrefp)=1.228 v(xnclo.botrefn)=0.598

* SOLVER
.options klu

.control
save i(vddfc0) v(en) v(hold) v(cmc) v(xamp.ngp) v(xamp.ngn) v(xamp.pgp) v(xamp.pgn) v(xamp.vbn) v(xamp.vbp) v(hcm)
+ v(xamp.hgn) v(xamp.hgp)
* measure.py interpolates each line's entry into its band, so steps of up to 0.5 ns keep every wake
* within 0.04 ns of 0.1 ns steps (12.45 against 12.48 ns at tt) at a third of the run time. The run
* ends 2 ns after the fifth on-phase, so that this phase is judged too.
tran 0.05n 1002n 0 0.5n
let idd = -i(vddfc0)
meas tran off_a avg idd from=230n to=290n
meas tran on_a avg idd from=300n to=390n
let fc_off_ua = off_a * 1e6
let fc_on_ua = on_a * 1e6
echo "fc_off_ua = $&fc_off_ua"
echo "fc_on_ua = $&fc_on_ua"
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata wake.dat v(en) v(hold) idd v(cmc) v(hcm) v(xamp.ngp) v(xamp.ngn) v(xamp.pgp) v(xamp.pgn)
+ v(xamp.vbn) v(xamp.vbp) v(xamp.hgn) v(xamp.hgp)
.endc
.end

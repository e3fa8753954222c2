* STAGE UNDER TEST AND ITS SURROUNDINGS
* included by the stage, supply, power and start-up testbenches and the model's decks; each deck drives
* vdd0, vinp0, vinn0, thold0, fen0, fhi0, flo0 and sets clock_start, the moment at which the clocks begin

.include circuits/mdac_stage.sp

* REFERENCES AND BIAS
vrefp0 vrefp0 0 1.2
vrefn0 vrefn0 0 0.6
vcm0 vcm0 0 0.9
rrefp vrefp0 vrefp 50
rrefn vrefn0 vrefn 50
rcm vcm0 vcm 50
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 0

* CLOCKS
* 0.2 ns edges through 50 ohm, 50% points: phi1 0 to 97.5, phi1e 0 to 97.0, phi2 99.0 to 198.5, phi2e 99.0 to 198.0
vphi1 phi10 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n 97.2n 200n)
vphi1e phi1e0 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n 96.7n 200n)
vphi2 phi20 0 pulse(0 {vdd} {clock_start+98.9n} 0.2n 0.2n 99.3n 200n)
vphi2e phi2e0 0 pulse(0 {vdd} {clock_start+98.9n} 0.2n 0.2n 98.8n 200n)
rphi1 phi10 phi1 50
rphi1e phi1e0 phi1e 50
rphi2 phi20 phi2 50
rphi2e phi2e0 phi2e 50

* INPUT AND TEST PINS
rinp vinp0 vinp 50
rinn vinn0 vinn 50
rthold thold0 test_hold 50
rfen fen0 force_en 50
rfhi fhi0 force_hi 50
rflo flo0 force_lo 50

* STAGE
xdut vinp vinn voutp voutn vrefp vrefn vcm iref pd phi1 phi1e phi2 test_hold force_en force_hi force_lo
+ dhi dlo vdd 0 mdac_stage

* NEXT STAGE INPUT NETWORK
* samples on phi2 with its top plates opened by phi2e, and runs codes +1 and 0 in turn in its own
* amplify phase; its switches are driven from the bench and its opamp outputs are stood in by vcm
vnc1 nc10 0 pulse(0 {vdd} {clock_start+98.9n} 0.2n 0.2n 99.3n 200n)
vnc1b nc1b0 0 pulse({vdd} 0 {clock_start+98.9n} 0.2n 0.2n 99.3n 200n)
vnc1e nc1e0 0 pulse(0 {vdd} {clock_start+98.9n} 0.2n 0.2n 98.8n 200n)
vnc1eb nc1eb0 0 pulse({vdd} 0 {clock_start+98.9n} 0.2n 0.2n 98.8n 200n)
vnc2 nc20 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n 97.2n 200n)
vnc2b nc2b0 0 pulse({vdd} 0 {clock_start} 0.2n 0.2n 97.2n 200n)
vndp ndp0 0 pulse(0 {vdd} {clock_start} 0.2n 0.2n 97.2n 400n)
vndpb ndpb0 0 pulse({vdd} 0 {clock_start} 0.2n 0.2n 97.2n 400n)
vndz ndz0 0 pulse(0 {vdd} {clock_start+200n} 0.2n 0.2n 97.2n 400n)
vndzb ndzb0 0 pulse({vdd} 0 {clock_start+200n} 0.2n 0.2n 97.2n 400n)
rnc1 nc10 nc1 50
rnc1b nc1b0 nc1b 50
rnc1e nc1e0 nc1e 50
rnc1eb nc1eb0 nc1eb 50
rnc2 nc20 nc2 50
rnc2b nc2b0 nc2b 50
rndp ndp0 ndp 50
rndpb ndpb0 ndpb 50
rndz ndz0 ndz 50
rndzb ndzb0 ndzb 50
vndm ndm 0 0
vndmb ndmb 0 {vdd}
xnnet voutp voutn nsump nsumn vcm vcm vrefp vcm vrefn nc1 nc1b nc1e nc1eb nc2 nc2b ndp ndpb ndz ndzb ndm ndmb
+ vdd 0 mdac_net
xnchi voutp voutn vrefp vrefn vcm nc1 nc1b nc1e nc1eb nc2 nc2b nqhi vdd 0 cdcomp
xnclo voutp voutn vrefn vrefp vcm nc1 nc1b nc1e nc1eb nc2 nc2b nqlo vdd 0 cdcomp

* INITIAL STATE
* The DC solution leaves every floating plate wherever the solver puts it, and the first amplify phase
* would start from there. Both networks and the next stage's comparators start instead at the levels
* that a cycle with a zero residue leaves at the cycle boundary (read at 800 ns of a zero-input run at tt).
.ic v(xdut.sump)=0.906 v(xdut.sumn)=0.906
+ v(xdut.xnet.samplep)=0.910 v(xdut.xnet.samplen)=0.910 v(xdut.xnet.feedbackp)=0.907 v(xdut.xnet.feedbackn)=0.907
+ v(nsump)=0.910 v(nsumn)=0.910
+ v(xnnet.samplep)=0.901 v(xnnet.samplen)=0.901 v(xnnet.feedbackp)=0.901 v(xnnet.feedbackn)=0.901
+ v(xnchi.topp)=0.902 v(xnchi.topn)=0.919 v(xnchi.botinp)=0.896 v(xnchi.botinn)=0.910
+ v(xnchi.botrefp)=0.598 v(xnchi.botrefn)=1.228
+ v(xnclo.topp)=0.919 v(xnclo.topn)=0.902 v(xnclo.botinp)=0.910 v(xnclo.botinn)=0.896
+ v(xnclo.botrefp)=1.228 v(xnclo.botrefn)=0.598

* SOLVER
* The clock edges force short steps, so the decks that include this file let the step grow to 10 ns
* between them. Against 1 ns steps with the sparse solver, the worst residue error of the stage and
* supply benches moved by 0.016 mV or less at every corner.
.options klu

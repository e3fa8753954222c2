mdac_stage transfer at seven held inputs, for the model fit
* two inputs in each code region and zero; each level steps 50 ns before its sampling phase

vdd0 vdd 0 {vdd}
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* INPUT LEVELS
* -0.55, -0.20, -0.12, 0, +0.12, +0.20 and +0.55 V differential in cycles 1 to 7
vvinp vinp0 0 pwl(0n 0.900 150n 0.900 151n 0.625 350n 0.625 351n 0.800 550n 0.800 551n 0.840
+ 750n 0.840 751n 0.900 950n 0.900 951n 0.960 1150n 0.960 1151n 1.000 1350n 1.000 1351n 1.175)
vvinn vinn0 0 pwl(0n 0.900 150n 0.900 151n 1.175 350n 1.175 351n 1.000 550n 1.000 551n 0.960
+ 750n 0.960 751n 0.900 950n 0.900 951n 0.840 1150n 0.840 1151n 0.800 1350n 0.800 1351n 0.625)

.param clock_start=0
.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
* The settling fit needs a few points a time constant, so steps stay at 2 ns here.
tran 1n 1600n 0 2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata transfer.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
.endc
.end

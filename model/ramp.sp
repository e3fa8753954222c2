mdac_stage over a slow ramp across full scale, for the model comparison
* the differential input rises 1.18 V in 23 cycles, from -0.59 V at the sampling edge of cycle 1

vdd0 vdd 0 {vdd}
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* RAMP
vvinp vinp0 0 pwl(0n 0.56691 5000n 1.20821)
vvinn vinn0 0 pwl(0n 1.23309 5000n 0.59179)

.param clock_start=0
.include benches/stage_fixture.sp

* The comparators' top plates float from their reset to the decision. At the default tolerance their
* charge drifts enough to move a decision by 17 mV or more on this ramp, so the tolerance is tightened.
.option reltol=1e-4

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
tran 1n 5000n 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ramp.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
.endc
.end

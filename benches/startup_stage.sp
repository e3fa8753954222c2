mdac_stage conversion after the supply ramps from zero in 100 ns
* the clocks run from the start; cycles 11 to 13 are converted once bias and replica have settled

vdd0 vdd 0 pwl(0 0 100n {vdd})
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* INPUT
* +450, -250 and +50 mV in cycles 11 to 13
vvinp vinp0 0 pwl(0 0.9 2150n 0.9 2151n 1.125 2350n 1.125 2351n 0.775 2550n 0.775 2551n 0.925)
vvinn vinn0 0 pwl(0 0.9 2150n 0.9 2151n 0.675 2350n 0.675 2351n 1.025 2550n 1.025 2551n 0.875)

.param clock_start=0
.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
tran 1n 2800n 0 10n

* WAVEFORMS
* measure.py samples each cycle from these, and prints the bias and held lines at every sampling moment
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup_stage.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
.endc
.end

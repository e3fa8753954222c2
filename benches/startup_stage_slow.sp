mdac_stage conversion after the supply ramps from zero in 10 us
* the clocks stand still during the ramp and start with cycle 50 as it ends; cycles 55 to 57 are converted
* 1 us after the ramp ends, once bias, replica and held lines have settled

vdd0 vdd 0 pwl(0 0 10u {vdd})
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* INPUT
* +450, -250 and +50 mV in cycles 55 to 57
vvinp vinp0 0 pwl(0 0.9 10950n 0.9 10951n 1.125 11150n 1.125 11151n 0.775 11350n 0.775 11351n 0.925)
vvinn vinn0 0 pwl(0 0.9 10950n 0.9 10951n 0.675 11150n 0.675 11151n 1.025 11350n 1.025 11351n 0.875)

* The fast ramp runs its clocks through the ramp. Here they start only at 10 us, because 50 idle cycles
* of clock edges cost most of the run and the bias and replica start alike with the switches at rest.
.param clock_start=10u
.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
* Steps of up to 10 ns cross the 10 us ramp in a thousand points. At ff_cold they moved the figure by
* +0.0095 LSB against 2 ns steps and +0.0035 LSB against 1 ns steps with the clocks running.
tran 1n 11600n 0 10n

* WAVEFORMS
* measure.py samples each cycle from these, and prints the bias and held lines at every sampling moment
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup_stage_slow.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
.endc
.end

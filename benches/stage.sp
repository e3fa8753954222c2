mdac_stage conversion over 24 cycles at 5 MS/s
* inputs span full scale, sit within 2 mV of both thresholds and reach the ends; one cycle of warm-up

vdd0 vdd 0 {vdd}
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* INPUT STAIRCASE
* each level steps 50 ns before the sampling phase begins
vvinp vinp0 0 pwl(0n 0.90000 150n 0.90000 151n 0.60000 350n 0.60000 351n 1.20000 550n 1.20000 551n 0.65000 750n
+ 0.65000 751n 1.15000 950n 1.15000 951n 0.75000 1150n 0.75000 1151n 1.05000 1350n 1.05000 1351n
+ 0.82425 1550n 0.82425 1551n 0.82575 1750n 0.82575 1751n 0.97425 1950n 0.97425 1951n 0.97575 2150n
+ 0.97575 2151n 0.90000 2350n 0.90000 2351n 0.60500 2550n 0.60500 2551n 1.19500 2750n 1.19500 2751n
+ 0.77500 2950n 0.77500 2951n 1.02500 3150n 1.02500 3151n 0.87500 3350n 0.87500 3351n 0.92500 3550n
+ 0.92500 3551n 0.70000 3750n 0.70000 3751n 1.10000 3950n 1.10000 3951n 0.82400 4150n 0.82400 4151n
+ 0.97600 4350n 0.97600 4351n 0.82600 4550n 0.82600 4551n 0.97400 4750n 0.97400 4751n 1.00000
+ )
vvinn vinn0 0 pwl(0n 0.90000 150n 0.90000 151n 1.20000 350n 1.20000 351n 0.60000 550n 0.60000 551n 1.15000 750n
+ 1.15000 751n 0.65000 950n 0.65000 951n 1.05000 1150n 1.05000 1151n 0.75000 1350n 0.75000 1351n
+ 0.97575 1550n 0.97575 1551n 0.97425 1750n 0.97425 1751n 0.82575 1950n 0.82575 1951n 0.82425 2150n
+ 0.82425 2151n 0.90000 2350n 0.90000 2351n 1.19500 2550n 1.19500 2551n 0.60500 2750n 0.60500 2751n
+ 1.02500 2950n 1.02500 2951n 0.77500 3150n 0.77500 3151n 0.92500 3350n 0.92500 3351n 0.87500 3550n
+ 0.87500 3551n 1.10000 3750n 1.10000 3751n 0.70000 3950n 0.70000 3951n 0.97600 4150n 0.97600 4151n
+ 0.82400 4350n 0.82400 4351n 0.97400 4550n 0.97400 4551n 0.82600 4750n 0.82600 4751n 0.80000
+ )

.param clock_start=0
.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
tran 1n 5000n 0 10n

* WAVEFORMS
* measure.py samples each cycle from these, and prints the bias and held lines at every sampling moment
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata stage.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
+ v(xdut.nbias) v(xdut.ncas) v(xdut.pbias) v(xdut.pcas) v(xdut.hcm)
+ v(xdut.xamp.hgn) v(xdut.xamp.hgp) v(xdut.xamp.vbn) v(xdut.xamp.vbp)
.endc
.end

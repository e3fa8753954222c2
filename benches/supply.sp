mdac_stage residue under 50 mV supply steps at 5 MS/s
* one vdd edge in each amplify phase through 1 ohm: landings 0.5 ns after phi2 rises, at 10, 50 and
* 90% of the phase, and 3 ns and 1 ns before phi2e falls, each rising and falling, each with the
* residue near +0.6 V and near -0.6 V; one cycle of warm-up

* SUPPLY STEPS
vdd0 vdd0 0 pwl(0 {vdd-0.025} 299.0n {vdd-0.025} 300.0n {vdd+0.025} 499.0n {vdd+0.025}
+ 500.0n {vdd-0.025} 699.0n {vdd-0.025} 700.0n {vdd+0.025} 899.0n {vdd+0.025} 900.0n {vdd-0.025}
+ 1108.4n {vdd-0.025} 1109.4n {vdd+0.025} 1308.4n {vdd+0.025} 1309.4n {vdd-0.025} 1508.4n
+ {vdd-0.025} 1509.4n {vdd+0.025} 1708.4n {vdd+0.025} 1709.4n {vdd-0.025} 1948.0n {vdd-0.025}
+ 1949.0n {vdd+0.025} 2148.0n {vdd+0.025} 2149.0n {vdd-0.025} 2348.0n {vdd-0.025} 2349.0n
+ {vdd+0.025} 2548.0n {vdd+0.025} 2549.0n {vdd-0.025} 2787.6n {vdd-0.025} 2788.6n {vdd+0.025}
+ 2987.6n {vdd+0.025} 2988.6n {vdd-0.025} 3187.6n {vdd-0.025} 3188.6n {vdd+0.025} 3387.6n
+ {vdd+0.025} 3388.6n {vdd-0.025} 3594.5n {vdd-0.025} 3595.5n {vdd+0.025} 3794.5n {vdd+0.025}
+ 3795.5n {vdd-0.025} 3994.5n {vdd-0.025} 3995.5n {vdd+0.025} 4194.5n {vdd+0.025} 4195.5n
+ {vdd-0.025} 4396.5n {vdd-0.025} 4397.5n {vdd+0.025} 4596.5n {vdd+0.025} 4597.5n {vdd-0.025}
+ 4796.5n {vdd-0.025} 4797.5n {vdd+0.025} 4996.5n {vdd+0.025} 4997.5n {vdd-0.025}
+ )
rvdd vdd0 vdd 1
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* INPUT
* +-0.59 V, so that each landing meets a residue near +0.6 V and near -0.6 V
vvinp vinp0 0 pwl(0n 0.9000 150n 0.9000 151n 1.1950 350n 1.1950 351n 0.6050 550n 0.6050 551n 0.6050 750n 0.6050
+ 751n 1.1950 950n 1.1950 951n 1.1950 1150n 1.1950 1151n 0.6050 1350n 0.6050 1351n 0.6050 1550n
+ 0.6050 1551n 1.1950 1750n 1.1950 1751n 1.1950 1950n 1.1950 1951n 0.6050 2150n 0.6050 2151n
+ 0.6050 2350n 0.6050 2351n 1.1950 2550n 1.1950 2551n 1.1950 2750n 1.1950 2751n 0.6050 2950n
+ 0.6050 2951n 0.6050 3150n 0.6050 3151n 1.1950 3350n 1.1950 3351n 1.1950 3550n 1.1950 3551n
+ 0.6050 3750n 0.6050 3751n 0.6050 3950n 0.6050 3951n 1.1950 4150n 1.1950 4151n 1.1950 4350n
+ 1.1950 4351n 0.6050 4550n 0.6050 4551n 0.6050 4750n 0.6050 4751n 1.1950
+ )
vvinn vinn0 0 pwl(0n 0.9000 150n 0.9000 151n 0.6050 350n 0.6050 351n 1.1950 550n 1.1950 551n 1.1950 750n 1.1950
+ 751n 0.6050 950n 0.6050 951n 0.6050 1150n 0.6050 1151n 1.1950 1350n 1.1950 1351n 1.1950 1550n
+ 1.1950 1551n 0.6050 1750n 0.6050 1751n 0.6050 1950n 0.6050 1951n 1.1950 2150n 1.1950 2151n
+ 1.1950 2350n 1.1950 2351n 0.6050 2550n 0.6050 2551n 0.6050 2750n 0.6050 2751n 1.1950 2950n
+ 1.1950 2951n 1.1950 3150n 1.1950 3151n 0.6050 3350n 0.6050 3351n 0.6050 3550n 0.6050 3551n
+ 1.1950 3750n 1.1950 3751n 1.1950 3950n 1.1950 3951n 0.6050 4150n 0.6050 4151n 0.6050 4350n
+ 0.6050 4351n 1.1950 4550n 1.1950 4551n 1.1950 4750n 1.1950 4751n 0.6050
+ )

.param clock_start=0
.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
tran 1n 5000n 0 10n

* WAVEFORMS
* measure.py samples each cycle from these
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata supply.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
.endc
.end

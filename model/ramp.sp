mdac_stage over a slow ramp across full scale, for the model comparison
* the differential input rises 1.18 V in 31 cycles, from -0.59 V at the sampling edge of cycle 1

vdd0 vdd 0 {vdd}
vthold thold0 0 0
vfen fen0 0 0
vfhi fhi0 0 0
vflo flo0 0 0

* RAMP
vvinp vinp0 0 pwl(0n 0.57675 6600n 1.20480)
vvinn vinn0 0 pwl(0n 1.22325 6600n 0.59520)

.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
tran 1n 6600n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ramp.dat v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
.endc
.end

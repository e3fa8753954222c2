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

.include benches/stage_fixture.sp

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(dhi) v(dlo)
tran 1n 2800n

* PER-CYCLE SAMPLES
* every entry starts at 1e9, which the post script refuses, so a failed measure cannot pass as a value
let cycles = 3
let vin_at = vector(cycles) * 0 + 1e9
let hi_at = vector(cycles) * 0 + 1e9
let lo_at = vector(cycles) * 0 + 1e9
let res_at = vector(cycles) * 0 + 1e9
let vind = v(vinp) - v(vinn)
let resd = v(voutp) - v(voutn)
let k = 0
while k < cycles
  let tsample = (k + 11) * 200e-9 + 97e-9
  let tdecide = (k + 11) * 200e-9 + 197e-9
  let tread = (k + 11) * 200e-9 + 198e-9
  unlet mvin mhi mlo mres
  meas tran mvin find vind at=$&tsample
  meas tran mhi find v(dhi) at=$&tdecide
  meas tran mlo find v(dlo) at=$&tdecide
  meas tran mres find resd at=$&tread
  let vin_at[k] = mvin
  let hi_at[k] = mhi
  let lo_at[k] = mlo
  let res_at[k] = mres
  let k = k + 1
end

setplot new
let cycle = vector(3)
let vin = tran1.vin_at
let dhi = tran1.hi_at
let dlo = tran1.lo_at
let res = tran1.res_at
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup_stage.dat vin dhi dlo res
.endc
.end

mdac_stage power at 5 MS/s, normal and held on by test_hold
* cycles 0 to 3 normal, test_hold from 790 ns; codes -1, 0 and +1 forced in cycles 9 to 11 with a
* zero input, once the held-on CMFB has settled; cycles 12 to 15 held on with the comparators' codes;
* power is averaged over whole cycles

vdd0 vdd 0 {vdd}
vthold thold0 0 pwl(0 0 789.5n 0 790.5n {vdd})
vfen fen0 0 pwl(0 0 1749.5n 0 1750.5n {vdd} 2449.5n {vdd} 2450.5n 0)
vfhi fhi0 0 pwl(0 0 2249.5n 0 2250.5n {vdd})
vflo flo0 0 pwl(0 0 2049.5n 0 2050.5n {vdd})

* INPUT
* 200 mV except in the forced cycles
vvinp vinp0 0 pwl(0 1.0 1749.5n 1.0 1750.5n 0.9 2409.5n 0.9 2410.5n 1.0)
vvinn vinn0 0 pwl(0 0.8 1749.5n 0.8 1750.5n 0.9 2409.5n 0.9 2410.5n 0.8)

.param clock_start=0
.include benches/stage_fixture.sp

.control
save i(vdd0) v(vdd) v(voutp) v(voutn)
+ v(nsump) v(nsumn) v(xnnet.samplep) v(xnnet.samplen) v(xnnet.feedbackp) v(xnnet.feedbackn)
tran 1n 3200n 0 10n
let pdd = -i(vdd0) * v(vdd)
* residue held across the next stage's capacitors, between its top-plate and bottom-plate edges
let resd = (v(xnnet.samplep) + v(xnnet.feedbackp)) / 2 - v(nsump) - (v(xnnet.samplen) + v(xnnet.feedbackn)) / 2 + v(nsumn)
let outcm = (v(voutp) + v(voutn)) / 2

* POWER
meas tran normal_w avg pdd from=200n to=800n
meas tran hold_w avg pdd from=2400n to=3200n
let avg_mw = normal_w * 1000
let hold_mw = hold_w * 1000
let saving_pct = (hold_mw - avg_mw) / hold_mw * 100
echo "avg_mw = $&avg_mw"
echo "hold_mw = $&hold_mw"
echo "saving_pct = $&saving_pct"

* HELD-ON COMMON MODE
meas tran hold_cm find outcm at=3198n
let hold_cm_mv = (hold_cm - 0.9) * 1000
echo "hold_cm_mv = $&hold_cm_mv"

* FORCED CODES
* the residue of a zero input must be -D * 0.6 V for D = -1, 0 and +1
meas tran forced_minus find resd at=1998.35n
meas tran forced_zero find resd at=2198.35n
meas tran forced_plus find resd at=2398.35n
let error_minus = abs(forced_minus - 0.6) * 1000
let error_zero = abs(forced_zero) * 1000
let error_plus = abs(forced_plus + 0.6) * 1000
let forced_error_mv = error_minus
if error_zero > forced_error_mv
  let forced_error_mv = error_zero
end
if error_plus > forced_error_mv
  let forced_error_mv = error_plus
end
echo "forced_error_mv = $&forced_error_mv"
.endc
.end

stage_logic edges, DAC decode and test modes with its mdac_net and comparator loads

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 0.9
vrefpsrc vrefpsrc 0 1.2
vrefnsrc vrefnsrc 0 0.6
rcm vcmsrc vcm 50
rrefp vrefpsrc vrefp 50
rrefn vrefnsrc vrefn 50

* CLOCKS
* Times are the 50% points of the stage timing, 200 ns period.
vphi1 phi1src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 102.3n 200n)
vphi1e phi1esrc 0 pulse({vdd} 0 96.9n 0.2n 0.2n 102.8n 200n)
vphi2 phi2src 0 pulse(0 {vdd} 98.9n 0.2n 0.2n 99.3n 200n)
rphi1 phi1src phi1 50
rphi1e phi1esrc phi1e 50
rphi2 phi2src phi2 50

* DECISIONS
* Codes (hi, lo) after 101 ns in cycles 0 to 4: (1,1), (0,0), (0,1), (1,1), (0,0). Each cycle
* starts with the previous decision, as the comparators hold it. In cycle 4 qlo leads qhi by
* 0.1 ns, which passes the mixed code (1,0) on the way.
vqhi qhisrc 0 pwl(0 0 100.9n 0 101.1n {vdd} 300.9n {vdd} 301.1n 0 700.9n 0 701.1n {vdd} 900.9n {vdd} 901.1n 0)
vqlo qlosrc 0 pwl(0 0 100.9n 0 101.1n {vdd} 300.9n {vdd} 301.1n 0 500.9n 0 501.1n {vdd} 900.8n {vdd} 901n 0)
rqhi qhisrc qhi 50
rqlo qlosrc qlo 50

* TEST PINS
* Forced codes (1,1), (0,1), (0,0), (1,0) in cycles 5 to 8, test_hold in cycle 9, pd from
* cycle 10. Each pin moves at 50 ns into a cycle, inside phi1.
vforce forcesrc 0 pwl(0 0 1049.9n 0 1050.1n {vdd} 1849.9n {vdd} 1850.1n 0)
vforcehi forcehisrc 0 pwl(0 0 1049.9n 0 1050.1n {vdd} 1249.9n {vdd} 1250.1n 0 1649.9n 0 1650.1n {vdd} 1849.9n {vdd} 1850.1n 0)
vforcelo forcelosrc 0 pwl(0 0 1049.9n 0 1050.1n {vdd} 1449.9n {vdd} 1450.1n 0)
vhold holdsrc 0 pwl(0 0 1849.9n 0 1850.1n {vdd} 2049.9n {vdd} 2050.1n 0)
vpd pdsrc 0 pwl(0 0 2049.9n 0 2050.1n {vdd})
rforce forcesrc force_en 50
rforcehi forcehisrc force_hi 50
rforcelo forcelosrc force_lo 50
rhold holdsrc test_hold 50
rpd pdsrc pd 50

* DEVICE UNDER TEST
xlogic phi1 phi1e phi2 test_hold force_en force_hi force_lo pd qhi qlo
+ c1 c1b c1e c1eb c2 c2b en enb hold holdb rst rstb dp dpb dz dzb dm dmb dhi dlo vdd 0 stage_logic

* LOADS
* Switch and comparator gates are the real ones. The opamp side is estimated.
rinp vcm inp 50
rinn vcm inn 50
routp vcm outp 50
routn vcm outn 50
xnet inp inn sump sumn outp outn vrefp vcm vrefn c1 c1b c1e c1eb c2 c2b dp dpb dz dzb dm dmb vdd 0 mdac_net
xcomphi inp inn vrefp vrefn vcm c1 c1b c1e c1eb c2 c2b comphi vdd 0 cdcomp
xcomplo inp inn vrefn vrefp vcm c1 c1b c1e c1eb c2 c2b complo vdd 0 cdcomp
cen en 0 1p
cenb enb 0 1p
chold hold 0 300f
choldb holdb 0 300f
crst rst 0 300f
crstb rstb 0 300f
cdhi dhi 0 50f
cdlo dlo 0 50f

.control
save vdd phi1 phi2 qhi qlo c1 c1b c1e c1eb c2 c2b en enb hold holdb rst rstb
save dp dpb dz dzb dm dmb dhi dlo
tran 0.05n 2200n 0 0.5n

let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9

* CLOCK EDGES, CYCLE 2
meas tran c1_up when v(c1)=$&half rise=1 td=399n
meas tran c1b_down when v(c1b)=$&half fall=1 td=399n
meas tran c1_down when v(c1)=$&half fall=1 td=450n
meas tran c1b_up when v(c1b)=$&half rise=1 td=450n
meas tran c1e_up when v(c1e)=$&half rise=1 td=399n
meas tran c1eb_down when v(c1eb)=$&half fall=1 td=399n
meas tran c1e_down when v(c1e)=$&half fall=1 td=450n
meas tran c1eb_up when v(c1eb)=$&half rise=1 td=450n
meas tran c2_up when v(c2)=$&half rise=1 td=450n
meas tran c2b_down when v(c2b)=$&half fall=1 td=450n
meas tran c2_down when v(c2)=$&half fall=1 td=550n
meas tran c2b_up when v(c2b)=$&half rise=1 td=550n
meas tran c1_next when v(c1)=$&half rise=1 td=599n

let c1_delay_ns = (c1_up - 400n) * 1e9
let skew_c1_ps = max(abs(c1_up - c1b_down), abs(c1_down - c1b_up)) * 1e12
let skew_c1e_ps = max(abs(c1e_up - c1eb_down), abs(c1e_down - c1eb_up)) * 1e12
let skew_c2_ps = max(abs(c2_up - c2b_down), abs(c2_down - c2b_up)) * 1e12
let c1e_lead_ns = (c1_down - c1e_down) * 1e9
let c1_c2_gap_ns = (c2_up - c1_down) * 1e9
let c2_c1_gap_ns = (c1_next - c2_down) * 1e9

* ENABLE, HOLD AND RESET, CYCLE 2
meas tran en_down when v(en)=$&half fall=1 td=399n
meas tran enb_up when v(enb)=$&half rise=1 td=399n
meas tran en_up when v(en)=$&half rise=1 td=450n
meas tran enb_down when v(enb)=$&half fall=1 td=450n
meas tran hold_down when v(hold)=$&half fall=1 td=450n
meas tran holdb_up when v(holdb)=$&half rise=1 td=450n
meas tran hold_up when v(hold)=$&half rise=1 td=550n
meas tran holdb_down when v(holdb)=$&half fall=1 td=550n
meas tran rst_up when v(rst)=$&half rise=1 td=350n
meas tran rstb_down when v(rstb)=$&half fall=1 td=350n
meas tran rst_down when v(rst)=$&half fall=1 td=450n
meas tran rstb_up when v(rstb)=$&half rise=1 td=450n

let en_rise_ns = (en_up - 497n) * 1e9
let en_fall_ns = (en_down - 400n) * 1e9
let skew_en_ps = max(abs(en_up - enb_down), abs(en_down - enb_up)) * 1e12
let hold_fall_ns = (hold_down - 499n) * 1e9
let skew_hold_ps = max(abs(hold_down - holdb_up), abs(hold_up - holdb_down)) * 1e12
let rst_rise_ns = (rst_up - 398.5n) * 1e9
let rst_fall_ns = (rst_down - 499n) * 1e9
let skew_rst_ps = max(abs(rst_up - rstb_down), abs(rst_down - rstb_up)) * 1e12

echo "c1_delay_ns = $&c1_delay_ns"
echo "skew_c1_ps = $&skew_c1_ps"
echo "skew_c1e_ps = $&skew_c1e_ps"
echo "skew_c2_ps = $&skew_c2_ps"
echo "c1e_lead_ns = $&c1e_lead_ns"
echo "c1_c2_gap_ns = $&c1_c2_gap_ns"
echo "c2_c1_gap_ns = $&c2_c1_gap_ns"
echo "en_fall_ns = $&en_fall_ns"
echo "en_rise_ns = $&en_rise_ns"
echo "skew_en_ps = $&skew_en_ps"
echo "hold_fall_ns = $&hold_fall_ns"
echo "skew_hold_ps = $&skew_hold_ps"
echo "rst_rise_ns = $&rst_rise_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "skew_rst_ps = $&skew_rst_ps"

* DAC SELECTS AFTER A NEW DECISION
* Cycle 1 goes from dp to dm, cycle 2 from dm to dz, cycle 3 from dz to dp, and cycle 4 from
* dp to dm through the mixed code, where dz must stay low. Settled is the new select above 90%
* and its complement below 10%.
meas tran p1_down when v(dp)=$&half fall=1 td=300n
meas tran pb1_up when v(dpb)=$&half rise=1 td=300n
meas tran m1_up when v(dm)=$&half rise=1 td=300n
meas tran m1_set when v(dm)=$&high rise=1 td=300n
meas tran mb1_set when v(dmb)=$&low fall=1 td=300n
meas tran mb1_down when v(dmb)=$&half fall=1 td=300n
meas tran m2_down when v(dm)=$&half fall=1 td=500n
meas tran z2_up when v(dz)=$&half rise=1 td=500n
meas tran z2_set when v(dz)=$&high rise=1 td=500n
meas tran zb2_set when v(dzb)=$&low fall=1 td=500n
meas tran z3_down when v(dz)=$&half fall=1 td=700n
meas tran p3_up when v(dp)=$&half rise=1 td=700n
meas tran p3_set when v(dp)=$&high rise=1 td=700n
meas tran pb3_set when v(dpb)=$&low fall=1 td=700n
meas tran p4_down when v(dp)=$&half fall=1 td=900n
meas tran m4_up when v(dm)=$&half rise=1 td=900n
meas tran m4_set when v(dm)=$&high rise=1 td=900n
meas tran mb4_set when v(dmb)=$&low fall=1 td=900n

let settle1 = max(m1_set, mb1_set) - 200n
let settle2 = max(z2_set, zb2_set) - 400n
let settle3 = max(p3_set, pb3_set) - 600n
let settle4 = max(m4_set, mb4_set) - 800n
let dac_settled_ns = max(max(settle1, settle2), max(settle3, settle4)) * 1e9
let dac_follow_ns = max(max(m1_up - 301n, z2_up - 501n), max(p3_up - 701n, m4_up - 901n)) * 1e9
let dac_break_ns = min(min(m1_up - p1_down, z2_up - m2_down), min(p3_up - z3_down, m4_up - p4_down)) * 1e9
let skew_dac_ps = max(abs(m1_up - mb1_down), abs(p1_down - pb1_up)) * 1e12
meas tran mixed_peak max v(dz) from=900n to=910n
let mixed_dz_v = mixed_peak
echo "dac_follow_ns = $&dac_follow_ns"
echo "dac_settled_ns = $&dac_settled_ns"
echo "dac_break_ns = $&dac_break_ns"
echo "skew_dac_ps = $&skew_dac_ps"
echo "mixed_dz_v = $&mixed_dz_v"

* DECODE OF EVERY CYCLE
* Rising edges of each select in each cycle, against the codes held and decided, forced or
* not. A select that is not low while phi2 is low is counted too.
compose expect_p values 1 1 0 1 1 1 0 0 0 0 0
compose expect_z values 0 0 1 1 0 0 1 0 1 0 0
compose expect_m values 1 1 1 0 1 0 0 1 0 1 1
let points = length(time)
let stamp = time[1, points - 1]
let rise_p = (v(dp)[1, points - 1] gt half) * (v(dp)[0, points - 2] le half)
let rise_z = (v(dz)[1, points - 1] gt half) * (v(dz)[0, points - 2] le half)
let rise_m = (v(dm)[1, points - 1] gt half) * (v(dm)[0, points - 2] le half)
let decode_errors = 0
let idle_errors = 0
let cycle = 0
while cycle < 11
  let start = cycle * 200n
  let window = (stamp ge start) * (stamp lt start + 200n)
  let count_p = mean(rise_p * window) * length(window)
  let count_z = mean(rise_z * window) * length(window)
  let count_m = mean(rise_m * window) * length(window)
  let misses = (abs(count_p - expect_p[cycle]) gt 0.5) + (abs(count_z - expect_z[cycle]) gt 0.5) + (abs(count_m - expect_m[cycle]) gt 0.5)
  let decode_errors = decode_errors + misses
  let idle = (stamp ge start + 1n) * (stamp lt start + 98.8n)
  let idle_max = max(vecmax(v(dp)[1, points - 1] * idle), max(vecmax(v(dz)[1, points - 1] * idle), vecmax(v(dm)[1, points - 1] * idle)))
  if idle_max gt low
    let idle_errors = idle_errors + 1
  end
  let cycle = cycle + 1
end
echo "decode_errors = $&decode_errors"
echo "idle_errors = $&idle_errors"

* DECISIONS AND TEST MODES
* dhi and dlo follow qhi and qlo, forced or not. test_hold keeps en high and hold and rst low;
* pd keeps en low, while rst goes on resetting the outputs with phi2.
let mode_errors = 0
let cycle = 0
while cycle < 11
  let at = (stamp ge cycle * 200n + 150n) * (stamp lt cycle * 200n + 150.5n)
  let count = mean(at) * length(at)
  let dhi_at = mean(v(dhi)[1, points - 1] * at) * length(at) / count
  let qhi_at = mean(v(qhi)[1, points - 1] * at) * length(at) / count
  let dlo_at = mean(v(dlo)[1, points - 1] * at) * length(at) / count
  let qlo_at = mean(v(qlo)[1, points - 1] * at) * length(at) / count
  if abs(dhi_at - qhi_at) gt half
    let mode_errors = mode_errors + 1
  end
  if abs(dlo_at - qlo_at) gt half
    let mode_errors = mode_errors + 1
  end
  let cycle = cycle + 1
end
meas tran held_en min v(en) from=1860n to=2040n
meas tran held_hold max v(hold) from=1860n to=2040n
meas tran held_rst max v(rst) from=1860n to=2040n
meas tran down_en max v(en) from=2060n to=2200n
let mode_errors = mode_errors + (held_en lt high) + (held_hold gt low) + (held_rst gt low)
let mode_errors = mode_errors + (down_en gt low)
echo "mode_errors = $&mode_errors"
.endc

.end

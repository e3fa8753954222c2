cdcomp thresholds of both signs on slow input staircases

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefpsrc vrefpsrc 0 1.2
vrefnsrc vrefnsrc 0 0.6
vcmsrc vcmsrc 0 0.9
rrefp vrefpsrc vrefp 50
rrefn vrefnsrc vrefn 50
rcm vcmsrc vcm 50

* CLOCKS
* Times are the 50% points of the stage timing, 200 ns period.
vc1 c1src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 102.3n 200n)
vc1b c1bsrc 0 pulse(0 {vdd} 97.4n 0.2n 0.2n 102.3n 200n)
vc1e c1esrc 0 pulse({vdd} 0 96.9n 0.2n 0.2n 102.8n 200n)
vc1eb c1ebsrc 0 pulse(0 {vdd} 96.9n 0.2n 0.2n 102.8n 200n)
vc2 c2src 0 pulse(0 {vdd} 98.9n 0.2n 0.2n 99.3n 200n)
vc2b c2bsrc 0 pulse({vdd} 0 98.9n 0.2n 0.2n 99.3n 200n)
rc1 c1src c1 50
rc1b c1bsrc c1b 50
rc1e c1esrc c1e 50
rc1eb c1ebsrc c1eb 50
rc2 c2src c2 50
rc2b c2bsrc c2b 50

* INPUT STAIRCASES
* Each input steps once a cycle, in 1 ns at 150 ns into the cycle while the bottom plates are off the input.
* mode 0 is a coarse staircase of 8 mV steps from 150 - 88 mV (hi) or -150 + 88 mV (lo) outwards,
* mode 1 a fine one of 1 mV steps from a given start, and mode 2 alternates 3 mV below and above a
* given centre, starting below.
.param mode=0 starthi=0 startlo=0 centerhi=150 centerlo=-150
.func stepfrac(u) {min(200*(u - floor(u)), 1)}
.func stair(u) {floor(u) + stepfrac(u)}
.func toggle(u) {(1 - 2*(floor(u) - 2*floor(floor(u)/2)))*(2*stepfrac(u) - 1)}
bstairhi stairhi 0 v = mode < 0.5 ? 62m + 8m*stair((time-150n)/200n) :
+ (mode < 1.5 ? starthi*1m + 1m*stair((time-150n)/200n) : centerhi*1m + 3m*toggle((time-150n)/200n))
bstairlo stairlo 0 v = mode < 0.5 ? -62m - 8m*stair((time-150n)/200n) :
+ (mode < 1.5 ? startlo*1m - 1m*stair((time-150n)/200n) : centerlo*1m + 3m*toggle((time-150n)/200n))
bhip hipsrc 0 v = 0.9 + v(stairhi)/2
bhin hinsrc 0 v = 0.9 - v(stairhi)/2
blop lopsrc 0 v = 0.9 + v(stairlo)/2
blon lonsrc 0 v = 0.9 - v(stairlo)/2
rhip hipsrc hip 50
rhin hinsrc hin 50
rlop lopsrc lop 50
rlon lonsrc lon 50

* COMPARATORS
xhi hip hin vrefp vrefn vcm c1 c1b c1e c1eb c2 c2b qhi vdd 0 cdcomp
xlo lop lon vrefn vrefp vcm c1 c1b c1e c1eb c2 c2b qlo vdd 0 cdcomp

* decoder input load
cqhi qhi 0 5f
cqlo qlo 0 5f

* The top plates float while they hold a few mV, and the default tolerance lets their charge drift
* by about that much, so the tolerance is tightened.
.option reltol=1e-4

.control
save v(qhi) v(qlo)

* COARSE STAIRCASE
* 23 levels up to 238 mV. The input seen by a cycle was set 50 ns before it started.
tran 1n 4.6u 0 10n
meas tran coarsehi when v(qhi)=0.9 rise=1 td=120n
meas tran coarselo when v(qlo)=0.9 fall=1 td=120n
let fromhi = 62 + 8*floor(coarsehi/200n) - 9
let fromlo = -62 - 8*floor(coarselo/200n) + 9

* FINE STAIRCASE
* 11 levels from 1 mV before the last coarse level that did not change q to 1 mV past the one that did.
* The threshold is taken halfway between the last level before the change and the level that changed it.
alterparam starthi = $&fromhi
alterparam startlo = $&fromlo
alterparam mode = 1
reset
tran 1n 2.2u 0 10n
meas tran finehi when v(qhi)=0.9 rise=1 td=120n
meas tran finelo when v(qlo)=0.9 fall=1 td=120n
let thrhi = tran1.fromhi + floor(finehi/200n) - 0.5
let thrlo = tran1.fromlo - floor(finelo/200n) + 0.5
let errhi = abs(thrhi - 150)
let errlo = abs(thrlo + 150)
let errworst = max(errhi, errlo)
echo "threshold_hi_mv = $&thrhi"
echo "threshold_lo_mv = $&thrlo"
echo "threshold_error_mv = $&errworst"

* DELAY
* The decision at the crossing has an arbitrary small overdrive, so the delay is measured
* on a last run that toggles each input 3 mV around its own threshold for four edges.
alterparam centerhi = $&thrhi
alterparam centerlo = $&thrlo
alterparam mode = 2
reset
tran 1n 1u 0 10n
meas tran hirise1 when v(qhi)=0.9 rise=1 td=200n
meas tran hifall1 when v(qhi)=0.9 fall=1 td=400n
meas tran hirise2 when v(qhi)=0.9 rise=1 td=600n
meas tran hifall2 when v(qhi)=0.9 fall=1 td=800n
meas tran lorise1 when v(qlo)=0.9 rise=1 td=200n
meas tran lofall1 when v(qlo)=0.9 fall=1 td=400n
meas tran lorise2 when v(qlo)=0.9 rise=1 td=600n
meas tran lofall2 when v(qlo)=0.9 fall=1 td=800n
let delayhi = max(max(hirise1 - 299n, hifall1 - 499n), max(hirise2 - 699n, hifall2 - 899n))
let delaylo = max(max(lorise1 - 299n, lofall1 - 499n), max(lorise2 - 699n, lofall2 - 899n))
let delayworst = 1e9*max(delayhi, delaylo)

echo "delay_ns = $&delayworst"
.endc

.end

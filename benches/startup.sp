bias_gen start-up from zero supply and standby

.subckt startup_load nbias ncas pbias pcas vdd ncasc_drain pcasc_drain nplain_drain pplain_drain vss
xncasc_unit nmid nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncasc_cascode ncasc_drain ncas nmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcasc_unit pmid pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpcasc_cascode pcasc_drain pcas pmid vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnplain_unit nplain_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpplain_unit pplain_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* opamp gates
cngate nbias vss 2p
cpgate pbias vdd 2p
cnwire nbias vss 50f
cpwire pbias vss 50f
.ends startup_load

.subckt startup_copy vdd pd vss
vcore vdd core 0
iref core iref 10u
riref core iref 10meg
xbias iref pd nbias ncas pbias pcas core vss bias_gen
xload nbias ncas pbias pcas vdd ncasc pcasc nplain pplain vss startup_load
vncasc vdd ncasc 0
vpcasc pcasc vss 0
vnplain nplain vss 0.25
vpplain vdd pplain 0.25
.ends startup_copy

* SUPPLIES
* The standby copy holds pd high until 8 us and is then released.
vslow vdd_slow 0 pwl(0 0 10u {vdd})
vfast vdd_fast 0 pwl(0 0 100n {vdd})
vstandby vdd_standby 0 pwl(0 0 100n {vdd})

* STANDBY PIN
vpd_low pd_low_src 0 0
rpd_low pd_low_src pd_low 50
vpd_high pd_high_src 0 pwl(0 {vdd} 8u {vdd} 8.0002u 0)
rpd_high pd_high_src pd_high 50

xslow vdd_slow pd_low 0 startup_copy
xfast vdd_fast pd_low 0 startup_copy
xstandby vdd_standby pd_high 0 startup_copy

.control
save vstandby#branch
save v.xslow.vcore#branch v.xslow.vncasc#branch v.xslow.vpcasc#branch v.xslow.vnplain#branch v.xslow.vpplain#branch
save v.xfast.vncasc#branch v.xfast.vpcasc#branch v.xfast.vnplain#branch v.xfast.vpplain#branch
save v.xstandby.vncasc#branch v.xstandby.vpcasc#branch v.xstandby.vnplain#branch v.xstandby.vpplain#branch
tran 5n 16u

* UNIT CURRENTS
meas tran slow_ncasc find v.xslow.vncasc#branch at=14u
meas tran slow_pcasc find v.xslow.vpcasc#branch at=14u
meas tran slow_nplain find v.xslow.vnplain#branch at=14u
meas tran slow_pplain find v.xslow.vpplain#branch at=14u
meas tran fast_ncasc find v.xfast.vncasc#branch at=4u
meas tran fast_pcasc find v.xfast.vpcasc#branch at=4u
meas tran fast_nplain find v.xfast.vnplain#branch at=4u
meas tran fast_pplain find v.xfast.vpplain#branch at=4u
meas tran restore_ncasc find v.xstandby.vncasc#branch at=15u
meas tran restore_pcasc find v.xstandby.vpcasc#branch at=15u
meas tran restore_nplain find v.xstandby.vnplain#branch at=15u
meas tran restore_pplain find v.xstandby.vpplain#branch at=15u

* SUPPLY CURRENTS
meas tran supply_slow find v.xslow.vcore#branch at=14u
meas tran standby_total find vstandby#branch at=7u

* ERRORS
* Each step names a new vector, so a failed measure leaves every figure that uses it undefined and unprinted.
let slow_ncasc_ua = abs(slow_ncasc) * 1e6
let slow_pcasc_ua = abs(slow_pcasc) * 1e6
let slow_nplain_ua = abs(slow_nplain) * 1e6
let slow_pplain_ua = abs(slow_pplain) * 1e6
let fast_ncasc_ua = abs(fast_ncasc) * 1e6
let fast_pcasc_ua = abs(fast_pcasc) * 1e6
let fast_nplain_ua = abs(fast_nplain) * 1e6
let fast_pplain_ua = abs(fast_pplain) * 1e6
let restore_ncasc_ua = abs(restore_ncasc) * 1e6
let restore_pcasc_ua = abs(restore_pcasc) * 1e6
let restore_nplain_ua = abs(restore_nplain) * 1e6
let restore_pplain_ua = abs(restore_pplain) * 1e6

let slow_ncasc_error = abs(slow_ncasc_ua / 5 - 1) * 100
let slow_pcasc_error = abs(slow_pcasc_ua / 5 - 1) * 100
let slow_nplain_error = abs(slow_nplain_ua / 5 - 1) * 100
let slow_pplain_error = abs(slow_pplain_ua / 5 - 1) * 100
let fast_ncasc_error = abs(fast_ncasc_ua / 5 - 1) * 100
let fast_pcasc_error = abs(fast_pcasc_ua / 5 - 1) * 100
let fast_nplain_error = abs(fast_nplain_ua / 5 - 1) * 100
let fast_pplain_error = abs(fast_pplain_ua / 5 - 1) * 100
let restore_ncasc_error = abs(restore_ncasc_ua / 5 - 1) * 100
let restore_pcasc_error = abs(restore_pcasc_ua / 5 - 1) * 100
let restore_nplain_error = abs(restore_nplain_ua / 5 - 1) * 100
let restore_pplain_error = abs(restore_pplain_ua / 5 - 1) * 100

let ramp_worst1 = (slow_ncasc_error + slow_pcasc_error + abs(slow_ncasc_error - slow_pcasc_error)) / 2
let ramp_worst2 = (ramp_worst1 + slow_nplain_error + abs(ramp_worst1 - slow_nplain_error)) / 2
let ramp_worst3 = (ramp_worst2 + slow_pplain_error + abs(ramp_worst2 - slow_pplain_error)) / 2
let ramp_worst4 = (ramp_worst3 + fast_ncasc_error + abs(ramp_worst3 - fast_ncasc_error)) / 2
let ramp_worst5 = (ramp_worst4 + fast_pcasc_error + abs(ramp_worst4 - fast_pcasc_error)) / 2
let ramp_worst6 = (ramp_worst5 + fast_nplain_error + abs(ramp_worst5 - fast_nplain_error)) / 2
let ramp_worst7 = (ramp_worst6 + fast_pplain_error + abs(ramp_worst6 - fast_pplain_error)) / 2
let bias_error_pct = ramp_worst7

let restore_worst1 = (restore_ncasc_error + restore_pcasc_error + abs(restore_ncasc_error - restore_pcasc_error)) / 2
let restore_worst2 = (restore_worst1 + restore_nplain_error + abs(restore_worst1 - restore_nplain_error)) / 2
let restore_worst3 = (restore_worst2 + restore_pplain_error + abs(restore_worst2 - restore_pplain_error)) / 2
let restore_error_pct = restore_worst3

let supply_ua = abs(supply_slow) * 1e6
let pd_current_na = abs(standby_total) * 1e9

* FIGURES
foreach figure bias_error_pct restore_error_pct slow_ncasc_ua slow_pcasc_ua slow_nplain_ua slow_pplain_ua fast_ncasc_ua fast_pcasc_ua fast_nplain_ua fast_pplain_ua restore_ncasc_ua restore_pcasc_ua restore_nplain_ua restore_pplain_ua supply_ua pd_current_na
  if length($figure) > 0
    let shown = $figure
    echo "$figure = $&shown"
  end
end
.endc

.end

amplify-phase loop gains of the stage, differential and common mode
* the differential loop is broken at the opamp inputs, the common-mode loop at the sink gates

.include benches/amp_fixture.sp

xamp ain_n ain_p voutp voutn cmc_a hcm vcm nbias ncas pbias pcas hi lo lo hi lo hi vdd vdd 0 prop_amp

* LOOP BREAKS
vtp ain_p sump dc 0 ac 0
vtn ain_n sumn dc 0 ac 0
vtc cmc_a cmc_f dc 0 ac 0
itc 0 cmc_a dc 0 ac 0

* At ss_cold the direct solution fails and gmin stepping fails after it before source stepping
* succeeds, for every operating point of the deck. Going straight to source stepping finds the same
* outputs (-1.13 mV) in 54 s instead of 132 s there, and costs up to 33 s more at the other corners.
.options gminsteps=0

.control
save v(voutp) v(voutn) v(sump) v(sumn) v(ain_p) v(ain_n) v(cmc_a) v(cmc_f) i(vtc)
op
let outp_mv = (v(voutp) - 0.9) * 1000
let outn_mv = (v(voutn) - 0.9) * 1000
echo "op_outp_mv = $&outp_mv"
echo "op_outn_mv = $&outn_mv"
if abs(outp_mv) > 10 or abs(outn_mv) > 10
  echo "operating point: an output is more than 10 mV from vcm"
  quit 1
end

* DIFFERENTIAL
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 1k 10g
let loopgain = -v(sump,sumn) / v(ain_p,ain_n)
let mag = db(loopgain)
let phase = cph(loopgain) * 180 / pi
meas ac dc_gain_db find mag at=1k
meas ac ugf when mag=0 fall=1
meas ac phase_ugf find phase when mag=0 fall=1
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db = $&dc_gain_db"
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata loop.dat mag phase

* COMMON MODE
* Both sides of this break are capacitive (sink gates against the sense capacitors), so a voltage
* injection alone reads their ratio at high frequency. Voltage and current injections are combined
* into the return ratio, T = (Tv Ti - 1) / (Tv + Ti + 2).
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(cmc_f) / v(cmc_a)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let ti = i(vtc) / (1 - i(vtc))
let cmgain = (ac2.tv * ti - 1) / (ac2.tv + ti + 2)
let cmmag = db(cmgain)
let cmphase = cph(cmgain) * 180 / pi
meas ac cm_ugf when cmmag=0 fall=1
meas ac cm_phase_ugf find cmphase when cmmag=0 fall=1
let cm_pm = 180 + cm_phase_ugf
let cm_ugf_mhz = cm_ugf / 1e6
echo "cm_pm_deg = $&cm_pm"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end

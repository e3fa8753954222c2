loop gains of the replica boosters
* the replica is built from its parts so that each booster loop can be broken at its output

vdd0 vdd 0 {vdd}
vcm0 vcm 0 0.9
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 0
xbias iref pd nbias ncas pbias pcas vdd 0 bias_gen
.include circuits/replica.sp

* REPLICA
xrefs nbias ncas pbias pcas vbn vbp vdd 0 replica_refs
xhalf vcm nbias pbias hgn hgp hcm xr fr vdd 0 replica_half
xan xr hgn_a vbn pbias vdd 0 replica_amp_n
xap fr hgp_a vbp nbias vdd 0 replica_amp_p
xchn hgn_a 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xchp hgp_a vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xchc hcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
cbhn hgn_a 0 100f
cbhp hgp_a 0 100f
cbhc hcm 0 100f

* LOOP BREAKS
* the hold lines also carry the prop_amp cascode gates while it is off
vtn hgn hgn_a dc 0 ac 0
vtp hgp hgp_a dc 0 ac 0
cgn hgn 0 120f
cgp hgp 0 250f

.control
save all
op
echo "op_xr_v = $&v(xr)"
echo "op_vbn_v = $&v(vbn)"
echo "op_fr_v = $&v(fr)"
echo "op_vbp_v = $&v(vbp)"
echo "op_hcm_v = $&v(hcm)"
echo "op_hgp_v = $&v(hgp)"
echo "op_hgn_v = $&v(hgn)"

alter @vtn[acmag] = 1
ac dec 40 1k 10g
let tn = -v(hgn_a) / v(hgn)
let tn_mag = db(tn)
let tn_phase = cph(tn) * 180 / pi
meas ac n_ugf when tn_mag=0 fall=1
meas ac n_phase find tn_phase when tn_mag=0 fall=1
let pm_n = 180 + n_phase

alter @vtn[acmag] = 0
alter @vtp[acmag] = 1
ac dec 40 1k 10g
let tp = -v(hgp_a) / v(hgp)
let tp_mag = db(tp)
let tp_phase = cph(tp) * 180 / pi
meas ac p_ugf when tp_mag=0 fall=1
meas ac p_phase find tp_phase when tp_mag=0 fall=1
let pm_p = 180 + p_phase

let pm_n = ac1.pm_n
echo "pm_n_deg = $&pm_n"
echo "pm_p_deg = $&pm_p"
let pm = pm_n
if pm_p < pm_n
  let pm = pm_p
end
echo "pm_deg = $&pm"
.endc
.end

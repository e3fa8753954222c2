loop gains of the replica's always-on loops
* The replica is built from its parts and each loop is broken at an amplifier output, where a high
* amplifier output impedance meets a hold capacitor. Neither side is low impedance there, so each
* loop gain is the return ratio from a voltage and a current injection, T = (Tv Ti - 1) / (Tv + Ti + 2).

vdd0 vdd 0 {vdd}
vcm0 vcm 0 0.9
iref vdd iref 10u
rref vdd iref 10meg
vpd pd 0 0
xbias iref pd nbias ncas pbias pcas vdd 0 bias_gen
.include circuits/replica.sp

* REPLICA
xrefs nbias ncas pbias pcas vbn vbp vdd 0 replica_refs
xhalf vcm nbias pbias hgn hgp hcm xr fr ro vdd 0 replica_half
xan xr hgn_a vbn hmn htn pbias vdd 0 replica_amp_n
xap fr hgp_a vbp hmp htp nbias vdd 0 replica_amp_p
xacm ro hcm_a vcm nbias vdd 0 replica_amp_cm
xchn hgn 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xchp hgp vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xchc hcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcgc 0 hcm 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=25

* LOOP BREAKS
vtn hgn_a hgn dc 0 ac 0
itn 0 hgn dc 0 ac 0
vtp hgp_a hgp dc 0 ac 0
itp 0 hgp dc 0 ac 0
vtc hcm_a hcm dc 0 ac 0
itc 0 hcm dc 0 ac 0

* HELD GATES AND DRAWN WIRING
* the hold lines also carry the prop_amp cascode gates and the CMFB while it is off, and their drawn
* wiring (estimates, the wiring part from the extracted layout of prop_amp)
cgn hgn 0 500f
cgp hgp 0 710f
cgc hcm 0 1.09p

.control
save all
op
echo "op_xr_v = $&v(xr)"
echo "op_vbn_v = $&v(vbn)"
echo "op_fr_v = $&v(fr)"
echo "op_vbp_v = $&v(vbp)"
echo "op_ro_v = $&v(ro)"
echo "op_hcm_v = $&v(hcm)"
echo "op_hgp_v = $&v(hgp)"
echo "op_hgn_v = $&v(hgn)"

* N BOOSTER
alter @vtn[acmag] = 1
ac dec 40 1k 10g
let tv = -v(hgn_a) / v(hgn)
alter @vtn[acmag] = 0
alter @itn[acmag] = 1
ac dec 40 1k 10g
let ti = -i(vtn) / (1 + i(vtn))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = db(t)
let tph = cph(t) * 180 / pi
meas ac n_ugf when tmag=0 fall=1
meas ac n_phase find tph when tmag=0 fall=1
let pm_n = 180 + n_phase
alter @itn[acmag] = 0

* P BOOSTER
alter @vtp[acmag] = 1
ac dec 40 1k 10g
let tv = -v(hgp_a) / v(hgp)
alter @vtp[acmag] = 0
alter @itp[acmag] = 1
ac dec 40 1k 10g
let ti = -i(vtp) / (1 + i(vtp))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tmag = db(t)
let tph = cph(t) * 180 / pi
meas ac p_ugf when tmag=0 fall=1
meas ac p_phase find tph when tmag=0 fall=1
let pm_p = 180 + p_phase
alter @itp[acmag] = 0

* OUTPUT LEVEL
alter @vtc[acmag] = 1
ac dec 40 1k 10g
let tv = -v(hcm_a) / v(hcm)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 1k 10g
let ti = -i(vtc) / (1 + i(vtc))
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tmag = db(t)
let tph = cph(t) * 180 / pi
meas ac c_ugf when tmag=0 fall=1
meas ac c_phase find tph when tmag=0 fall=1
let pm_c = 180 + c_phase

let pm_n = ac2.pm_n
let pm_p = ac4.pm_p
echo "pm_n_deg = $&pm_n"
echo "pm_p_deg = $&pm_p"
echo "pm_cm_deg = $&pm_c"
let pm = pm_n
if pm_p < pm
  let pm = pm_p
end
if pm_c < pm
  let pm = pm_c
end
echo "pm_deg = $&pm"
.endc
.end

switch on-resistance of the mdac_net switches

* Three networks, each with its own switches closed, carry 10 uA through every closed
* switch from a port held at the level to a port that sinks the current. Every resistance
* is the drop across the switch, read at the inner nets. The currents are small enough
* that both ends of each switch stay at the level.

* SUPPLY AND LEVEL
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlevel level 0 0.9

* INPUT, TOP PLATE, FLIP AND vrefp/vrefn DAC SWITCHES
rinpa level inpa 50
rinna level inna 50
rcma level cma 50
iouta outpa 0 10u
ioutna outna 0 10u
isumpa sumpa 0 10u
isumna sumna 0 10u
irefpa refpa 0 10u
irefna refna 0 10u
xa inpa inna sumpa sumna outpa outna refpa cma refna high 0 high 0 high 0 high 0 0 high 0 high vdd 0 mdac_net

* vcm DAC SWITCHES
rcmz level cmz 50
iinpz inpz 0 10u
iinnz innz 0 10u
xz inpz innz level level level level level cmz level high 0 0 high 0 high 0 high high 0 0 high vdd 0 mdac_net

* SWAPPED REFERENCE DAC SWITCHES
rrefpm level refpm 50
rrefnm level refnm 50
iinpm inpm 0 10u
iinnm innm 0 10u
xm inpm innm level level level level refpm level refnm high 0 0 high 0 high 0 high 0 high high 0 vdd 0 mdac_net

* COMPARATOR SAMPLING AND REDISTRIBUTION SWITCHES
* Sampling and redistribution closed together put three switches in series from each input
* to the other and from each reference to the other. The top-plate reset has no path to a
* port and is not measured here.
rinpc level inpc 50
rrefnc level refnc 50
iinnc innc 0 10u
irefpc refpc 0 10u
xc inpc innc refpc refnc level high 0 0 high high 0 compq vdd 0 cdcomp

.control
save inpa inna sumpa sumna outpa outna refpa refna cma
save xa.samplep xa.samplen xa.feedbackp xa.feedbackn
save inpz innz cmz xz.samplep xz.samplen
save inpm innm refpm refnm xm.samplep xm.samplen
save inpc innc refpc refnc xc.botinp xc.botinn xc.botrefp xc.botrefn
dc vlevel 0.6 1.2 0.1

let r_sp = (v(inpa) - v(xa.samplep)) / 10u
let r_sn = (v(inna) - v(xa.samplen)) / 10u
let r_fp = (v(inpa) - v(xa.feedbackp)) / 10u
let r_fn = (v(inna) - v(xa.feedbackn)) / 10u
let r_input_ohm = max(max(vecmax(r_sp), vecmax(r_sn)), max(vecmax(r_fp), vecmax(r_fn)))

let r_tp = (v(cma) - v(sumpa)) / 10u
let r_tn = (v(cma) - v(sumna)) / 10u
let r_top_ohm = max(vecmax(r_tp), vecmax(r_tn))

let r_flp = (v(xa.feedbackp) - v(outpa)) / 10u
let r_fln = (v(xa.feedbackn) - v(outna)) / 10u
let r_flip_ohm = max(vecmax(r_flp), vecmax(r_fln))

* vrefp, vcm and vrefn switches of both halves
let r_dpp = (v(xa.samplep) - v(refpa)) / 10u
let r_dpn = (v(xa.samplen) - v(refna)) / 10u
let r_dzp = (v(cmz) - v(xz.samplep)) / 10u
let r_dzn = (v(cmz) - v(xz.samplen)) / 10u
let r_dmp = (v(refnm) - v(xm.samplep)) / 10u
let r_dmn = (v(refpm) - v(xm.samplen)) / 10u
let r_dac_p = max(vecmax(r_dpp), vecmax(r_dpn))
let r_dac_z = max(vecmax(r_dzp), vecmax(r_dzn))
let r_dac_m = max(vecmax(r_dmp), vecmax(r_dmn))
let r_dac_ohm = max(r_dac_p, max(r_dac_z, r_dac_m))

* the 50 ohm input source in series, charging Cs and Cf of one half
let tau_sample_ns = (max(r_input_ohm, r_top_ohm) + 50) * 2e-12 * 1e9

* comparator
let r_cip = (v(inpc) - v(xc.botinp)) / 10u
let r_cin = (v(xc.botinn) - v(innc)) / 10u
let r_comp_input_ohm = max(vecmax(r_cip), vecmax(r_cin))
let r_crp = (v(refnc) - v(xc.botrefp)) / 10u
let r_crn = (v(xc.botrefn) - v(refpc)) / 10u
let r_comp_ref_ohm = max(vecmax(r_crp), vecmax(r_crn))
let r_csi = (v(xc.botinp) - v(xc.botinn)) / 10u
let r_csr = (v(xc.botrefp) - v(xc.botrefn)) / 10u
let r_comp_share_ohm = max(vecmax(r_csi), vecmax(r_csr))

echo "r_input_ohm = $&r_input_ohm"
echo "r_top_ohm = $&r_top_ohm"
echo "r_flip_ohm = $&r_flip_ohm"
echo "r_dac_ohm = $&r_dac_ohm"
echo "tau_sample_ns = $&tau_sample_ns"
echo "r_comp_input_ohm = $&r_comp_input_ohm"
echo "r_comp_ref_ohm = $&r_comp_ref_ohm"
echo "r_comp_share_ohm = $&r_comp_share_ohm"
.endc

.end

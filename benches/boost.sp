gain-boost loops of the opamp in the amplify phase
* the opamp is built from its parts and each booster loop is broken at the booster input, where the
* cascode source drives a gate; a break at the booster output would put the high-impedance side first

.include benches/amp_fixture.sp

* OPAMP
xfc ain_n ain_p voutp voutn cmc_f ngp ngn pgp pgn xnp_c xnn_c fp_c fn_c nbias pbias vcm hi lo lo hi start vdd 0 prop_fc
xbn xnp_b xnn_b ngp ngn vbn hgn hmn htn pbias hi lo lo hi start vdd 0 boost_n
xbp fp_b fn_b pgp pgn vbp hgp hmp htp nbias hi lo lo hi start vdd 0 boost_p
xrep vcm nbias ncas pbias pcas vbn vbp hgn hgp hcm hmn hmp htn htp start vdd 0 replica
vsump ain_p sump 0
vsumn ain_n sumn 0

* DRAWN WIRING
* estimates from the extracted layout of prop_amp, which this bench cannot take whole
cwop voutp 0 215f
cwon voutn 0 215f
cwfp fp_c 0 275f
cwfn fn_c 0 275f
cwxp xnp_c 0 110f
cwxn xnn_c 0 110f
cwgnp ngp 0 65f
cwgnn ngn 0 65f
cwgpp pgp 0 155f
cwgpn pgn 0 155f
cwhn hgn 0 300f
cwhp hgp 0 310f
cwhc hcm 0 190f

* LOOP BREAKS
vtnp xnp_b xnp_c dc 0 ac 0
vtnn xnn_b xnn_c dc 0 ac 0
vtpp fp_b fp_c dc 0 ac 0
vtpn fn_b fn_c dc 0 ac 0

.control
save v(voutp) v(voutn) v(xnp_b) v(xnp_c) v(xnn_b) v(xnn_c) v(fp_b) v(fp_c) v(fn_b) v(fn_c)
op
let outp_mv = (v(voutp) - 0.9) * 1000
let outn_mv = (v(voutn) - 0.9) * 1000
echo "op_outp_mv = $&outp_mv"
echo "op_outn_mv = $&outn_mv"
if abs(outp_mv) > 10 or abs(outn_mv) > 10
  echo "operating point: an output is more than 10 mV from vcm"
  quit 1
end

alter @vtnp[acmag] = 1
ac dec 40 10k 20g
let t = -v(xnp_c) / v(xnp_b)
meas ac u1 when vdb(t)=0 fall=1
let ph = cph(t) * 180 / pi
meas ac p1 find ph when vdb(t)=0 fall=1
let pm_np = 180 + p1
echo "pm_np_deg = $&pm_np"

alter @vtnp[acmag] = 0
alter @vtnn[acmag] = 1
ac dec 40 10k 20g
let t = -v(xnn_c) / v(xnn_b)
meas ac u2 when vdb(t)=0 fall=1
let ph = cph(t) * 180 / pi
meas ac p2 find ph when vdb(t)=0 fall=1
let pm_nn = 180 + p2
echo "pm_nn_deg = $&pm_nn"

alter @vtnn[acmag] = 0
alter @vtpp[acmag] = 1
ac dec 40 10k 20g
let t = -v(fp_c) / v(fp_b)
meas ac u3 when vdb(t)=0 fall=1
let ph = cph(t) * 180 / pi
meas ac p3 find ph when vdb(t)=0 fall=1
let pm_pp = 180 + p3
echo "pm_pp_deg = $&pm_pp"

alter @vtpp[acmag] = 0
alter @vtpn[acmag] = 1
ac dec 40 10k 20g
let t = -v(fn_c) / v(fn_b)
meas ac u4 when vdb(t)=0 fall=1
let ph = cph(t) * 180 / pi
meas ac p4 find ph when vdb(t)=0 fall=1
let pm_pn = 180 + p4
echo "pm_pn_deg = $&pm_pn"

* worst of the four
let pm = pm_pn
if ac3.pm_pp < pm
  let pm = ac3.pm_pp
end
if ac2.pm_nn < pm
  let pm = ac2.pm_nn
end
if ac1.pm_np < pm
  let pm = ac1.pm_np
end
let ugf_np_mhz = ac1.u1 / 1e6
let ugf_pp_mhz = ac3.u3 / 1e6
echo "ugf_n_mhz = $&ugf_np_mhz"
echo "ugf_p_mhz = $&ugf_pp_mhz"
echo "pm_deg = $&pm"
.endc
.end

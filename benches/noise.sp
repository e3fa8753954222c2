input-referred noise of the stage, estimated from .noise in both phases
* the sampled noise of the tracking network plus the amplify-phase output noise over a gain of 2

.include benches/amp_fixture.sp

xamp sumn sump voutp voutn cmc_f hcm vcm nbias ncas pbias pcas hi lo lo hi lo hi vdd vdd 0 prop_amp

* SAMPLING PHASE
* the network of a second copy tracks the input; the figure is the charge left on each summing node
vsin_p sinp0 0 dc 0.9 ac 1
vsin_n sinn0 0 0.9
rsinp sinp0 sinp 50
rsinn sinn0 sinn 50
xsnet sinp sinn ssump ssumn soutp soutn vrefp vcm vrefn hi lo hi lo lo hi lo hi lo hi lo hi hi 0 mdac_net
rsoutp soutp vcm 1meg noisy=0
rsoutn soutn vcm 1meg noisy=0
bsample sampled 0 v = 0.5 * (v(xsnet.samplep) + v(xsnet.feedbackp)) - v(ssump)
+ - 0.5 * (v(xsnet.samplen) + v(xsnet.feedbackn)) + v(ssumn)

.control
op
let outp_mv = (v(voutp) - 0.9) * 1000
let outn_mv = (v(voutn) - 0.9) * 1000
echo "op_outp_mv = $&outp_mv"
echo "op_outn_mv = $&outn_mv"
if abs(outp_mv) > 10 or abs(outn_mv) > 10
  echo "operating point: an output is more than 10 mV from vcm"
  quit 1
end

noise v(sampled) vsin_p dec 20 1k 100g
setplot noise2
let sample_uv = onoise_total * 1e6

alter @vin_p[acmag] = 1
noise v(voutp,voutn) vin_p dec 20 1k 100g
setplot noise4
let amp_out_uv = onoise_total * 1e6
let amp_in_uv = amp_out_uv / 2
let sample_uv = noise2.sample_uv
let input_uv = sqrt(sample_uv^2 + amp_in_uv^2)
echo "sample_uv = $&sample_uv"
echo "amp_output_uv = $&amp_out_uv"
echo "input_uv = $&input_uv"
.endc
.end

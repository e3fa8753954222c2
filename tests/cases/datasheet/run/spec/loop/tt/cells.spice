* The cells of bench loop
* prop_amp, extracted by Magic
.subckt prop_amp vip vin vop von
.ends prop_amp

* mdac_net
.subckt mdac_net top sample
.ends mdac_net

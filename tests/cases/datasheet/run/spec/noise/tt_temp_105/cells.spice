* The cells of bench noise
* prop_amp, extracted by Magic
.subckt prop_amp vip vin
.ends prop_amp

* cdcomp
.subckt cdcomp inp inn q
.ends cdcomp

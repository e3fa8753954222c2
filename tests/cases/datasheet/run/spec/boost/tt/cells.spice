* The cells of bench boost
* prop_fc
.subckt prop_fc a b
.ends prop_fc

* boost_n
.subckt boost_n a b
.ends boost_n

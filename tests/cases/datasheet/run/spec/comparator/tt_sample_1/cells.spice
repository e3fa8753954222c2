* The cells of bench comparator
* cdcomp
.subckt cdcomp inp inn q
.ends cdcomp

Output offset from the drawn input wiring
=========================================

The first stage runs on the extracted opamp left a constant differential error of about -1.17 mV
in every cycle at tt (stage bench, extracted, 1.35 mV worst), where the schematic left 0.24 mV. A
constant error in every cycle is an offset, so we summed the extracted coupling capacitance between
the two opamp inputs and every other net. vip coupled 7.03 fF to the tail node of the input pair and
vin only 3.87 fF, because vip's track sat next to the tail's in the input pair's channel. The tail
node swings by about 0.3 V at every wake, so the difference puts about 1 fC of differential charge
on the floating summing nodes.

Adding the missing 3.16 fF from vin to the tail in a copy of the extracted netlist brought the error
of a short stage run at tt from -1.17 mV to -0.32 mV (outside CI), which confirmed the cause.

The layout script now routes twins as mirror images: twin tracks share a height, split at the axis,
or sit side by side between tracks of the row's supply, and every net that belongs to neither half
(the tail, vcm, en, enb, nbias, pbias, hcm) has a trunk on each side of the axis. vip and vin now
differ by 0.21 fF to the tail. The couplings of the folding nodes to vdd and of the cascode sources
to vss still differ by up to 7.6 fF, which we have not traced yet.

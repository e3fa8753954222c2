Replica output loop ringing
===========================

The replica's output is held at vcm by a small amplifier (replica_amp_cm) on its sink gate, with a
triode device tying the output to vcm so that the output pole sits above the loop's crossover. The
first cut used a device of 0.42/8 um, about 130 kOhm. The loop then crossed unity at 32 MHz with
25 deg of margin at tt (replica bench, schematic), and in the wake bench the replica output rang
from 900 mV to 703 mV and 992 mV over 20 ns after every wake, taking the held levels with it.

The gain of that loop is the amplifier's transconductance times the sink's times the tie resistance,
over the 2 pF hold capacitor, so the tie set both the crossover and the second pole. A 0.42/2 um
device, about 30 kOhm, moves the crossover down and the pole up by four times each. The loop now has
77 deg at tt and 56 deg at ss_cold, its worst corner (schematic).

A patch in tests/faults puts the long device back, and the replica_phase_margin row must catch it.

With the replica half at four units the sink's transconductance and the output's capacitance both
grew four times, and the loop fell to 47.9 deg at ss_cold (replica bench). A 0.42/0.5 um tie, about
8 kOhm, scales both back: 79 deg at ss_cold and 84 to 89 deg at the other corners. The patch now
draws the tie 8 um long in place of 0.5 um, which gives 12.5 deg at ss_cold.

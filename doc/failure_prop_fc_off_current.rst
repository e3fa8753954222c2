prop_fc current while off
=========================

The first cut reset both outputs to vcm for the whole sampling phase. With the tail and sinks cut at
their feet, the PMOS folding sources still conduct through the PMOS cascodes into the reset switches,
so about 320 uA flowed from vdd into vcm while the opamp was meant to be off.

We now leave the outputs free while the opamp is off. With no path to ground, they float up to vdd
and the PMOS branches stop conducting. The reset to vcm is kept only for the 2 ns between phi1e
falling and phi2 rising, when the opamp is already on. The wake bench reads the current of prop_fc and
its boosters during the off phase: 0.6 uA at tt.

Reset switch too narrow
-----------------------

With 4 um reset switches the outputs rose from vcm towards 1.3 V during the 2 ns window, because
the branch currents turn on faster than the sinks and the switches could not hold the outputs. The
sum nodes then started the amplify phase 50 to 70 mV above vcm. The switches are now 16 um and the
outputs sit within 10 mV of vcm at phi2 rising.

prop_fc current while off
=========================

The first cut reset both outputs to vcm for the whole sampling phase. With the tail and sinks cut at
their feet, the PMOS folding sources still conduct through the PMOS cascodes into the reset switches,
so about 320 uA flowed from vdd into vcm while the opamp was meant to be off.

The second cut left the outputs free while off. With no path to ground they floated up to vdd and
the PMOS branches stopped conducting, but the folding nodes and outputs then swung by 0.3 V and 0.9 V
at every wake. The PMOS cascodes went from deep triode back to saturation, and their gate charge pulled
the held cascode level (hgp) about 65 mV away from its value.

We now cut the folding sources at the top as well, with a PMOS switch of 48 um under each source. With
every path open, the inner nodes float near their operating levels while off, and the drop across the
switch is about 15 mV. The reset to vcm is kept only for the 2 ns between phi1e falling and phi2
rising, when the opamp is already on. The wake bench reads the current of prop_fc and its boosters
during the off phase (schematic): 0.76 uA at tt, against about 350 uA when on, in the run that the
README names.

Reset switch too narrow
-----------------------

With 4 um reset switches the outputs rose from vcm towards 1.3 V during the 2 ns window, because the
branch currents turn on faster than the sinks and the switches could not hold the outputs. The sum
nodes then started the amplify phase 50 to 70 mV above vcm. The switches are now 16 um.

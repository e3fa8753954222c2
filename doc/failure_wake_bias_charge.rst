Wake time
=========

The wake figure is the later of the prop_fc supply current within 5 % of its on value and every held
line (the CMFB control and the four booster outputs) within 5 mV of its final level. It is still
missed. Four attempts are recorded here, each measured on the schematic by the wake bench.

Attempt 1: outputs floating to vdd while off
--------------------------------------------

The tail and folding sources take gate charge from their bias lines at every wake. With the first
sizes (sources 192/1, tail 64/1) nbias dipped by 26 mV and pbias by 30 mV, and the bias generator's
diodes needed about 100 ns to restore them. The supply current fell by 12 % across the amplify phase
and the wake figure was 100 ns.

Attempt 2: shorter current sources and bias decoupling
------------------------------------------------------

We halved the length of the tail and sources (the replica follows, so the held levels still fit) and
added 8 pF of decoupling on each bias line in the replica. The dips fell to 2.6 mV and 1 mV, and the
supply current is within 1 % of its final value 3 ns after the enable. The figure fell to 31 ns. The
booster outputs were now the late lines, because the held PMOS cascode level had been pulled 65 mV
low by the cascodes leaving deep triode at wake.

Attempt 3: sources cut at the top
---------------------------------

With the folding sources switched at the top as well, the inner nodes hold their levels while off and
the held PMOS cascode level starts 28 mV from its final value instead of 65 mV. The figure is 40 ns at
tt. The NMOS booster outputs now swing by about 120 mV 3 to 5 ns after phi2 rises, when the flip
switches and the next stage's sampling capacitors load the outputs, and then creep by 5 to 7 mV for
another 25 ns with the output common mode. The supply current meets its 5 % band in 2.2 ns and the
CMFB control in 3 to 6 ns.

Attempt 4: slower, higher-gain boosters
---------------------------------------

Doubling the booster device lengths and raising their output compensation to 80 fF met the residue
error row at ss_hot (see the note on that row), but the PMOS boosters now cross unity near 19 MHz at
tt instead of 65 MHz. Their outputs settle later and the wake figure rose to 52 to 60 ns over the
corners. At tt the supply current meets its band in 2.3 ns, the CMFB control in 12 ns and the booster
outputs in 28 to 44 ns. We kept this trade, because the residue error is the figure that the converter sees.

A booster output moves about 30 times as much as the node it regulates, so a 5 mV band on it asks
for the cascode source to be within about 0.2 mV. We have not found a way to meet that within 5 ns,
and the row stays open.

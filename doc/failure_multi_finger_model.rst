Replica off by a multi-finger device
====================================

With the folding sources, tail and sinks written as single devices with ``nf`` fingers, the replica
held levels no longer fit the opamp once the opamp was scaled up. In the loop bench at tt the tail of
prop_fc carried 161 uA while 32 replica units would carry 138 uA, so the sink level that the
replica made (hcm) was 13 mV above the one the opamp needed, and the output common mode sat 15 mV
below vcm, past the bench's 10 mV check.

The cause is in the kit's models. A single device of ``w=48 l=0.5 nf=32`` gives 5.0 uA a finger at
the bias where a lone ``w=1.5 l=0.5`` device gives 4.3 uA, 17 % more, at the same gate and drain
voltages (a small ngspice deck of the three forms at tt, outside the project). A device written with
``m`` copies of the lone finger gives exactly the lone finger's current.

Every multi-finger device of prop_fc, the boosters and the replica is now written as ``m`` copies of
its unit, which is also what the extraction of the drawn opamp gives. The loop bench then puts the
outputs within 2 mV of vcm at tt and within 8.4 mV at ss_hot (schematic). Note that copies made
with ``m`` share one mismatch draw, so a mismatch run sees a large device as one unit with its
whole spread, which is pessimistic.

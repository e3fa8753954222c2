Replica levels off by 47 mV
===========================

The first replica used devices of 1 to 2.5 um width against prop_fc devices of 16 to 192 um in one
finger. The kit's models fall into different width bins for the two, so the replica's sink level
(hcm) sat 47 mV away from the level the prop_fc sinks needed. In the loop bench the output operating
point was 48 mV below vcm and the bench stopped on its own check.

Every prop_fc device is now drawn in 16 fingers (the tail in 32) of exactly the width of its replica
twin, so both use the same bin. The loop bench puts the outputs within 9 mV of vcm at every corner.

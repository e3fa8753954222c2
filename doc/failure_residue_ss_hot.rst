Residue error at ss_hot
=======================

The residue error row was met at tt, ss_cold and ff_cold and missed at ss_hot (1.71 V, 105 C) for four
attempts. The fifth met it. Each attempt was measured on the schematic with the stage bench at all four corners.

Attempt 1: first full run
-------------------------

5.1 mV at ss_hot. The tail, drawn in 1 um fingers to match the replica, carried 97 uA against the
160 uA intended, because narrow fingers fall in a weaker model bin. The amplify loop crossed unity at
11 MHz at ss_hot and the residue was still settling when it was read. The function row failed there
too (2.2 LSB).

Attempt 2: tail in 1.5 um fingers, wider folding sources
--------------------------------------------------------

The tail now carries 147 uA and each folding source 170 uA. The loop crosses unity at 16.8 MHz at
ss_hot and 21 MHz at tt. The error fell to 1.49 mV and the function row is met at every corner.

Attempt 3: more booster gain, longer cascodes
---------------------------------------------

The booster pairs and mirrors were lengthened (boost_n pair 8/1, mirror 1/2; boost_p mirror 4/1), the
NMOS cascodes went from 0.15 to 0.3 um and the PMOS cascodes from 0.35 to 0.5 um. The loop gain at mid
swing rose from 67 to 70 dB at ss_hot, and the error fell to 1.25 mV.

Attempt 4: wider sinks
----------------------

At ss_hot the sinks (16/0.5 in 1 um fingers) had about 0.35 V of overdrive and sat in triode at 0.3 V.
They are now 64/0.5, and the loop gain at mid swing is 73 dB at ss_hot. The error is 1.249 mV.

Larger CMFB sense capacitors (400 fF) were also tried. They brought the output common mode at ss_hot
from 937 to 918 mV, but the heavier load slowed the settling and the error rose to 1.3 mV, so they
were taken out again.

Two further tries did not move the error. A 240 um PMOS cascode with a 96 um top switch gave the high
output more room and was kept. A folding node raised by 20 mV through the reference stack cost loop
gain and was taken out.

Attempt 5: booster gain
-----------------------

The booster pairs and mirrors were doubled in length again (boost_p pair 2/2, mirror 8/2; boost_n
pair 16/2), with the replica boosters following. The loop gain at mid swing rose by about 5 dB at every
corner (78 dB at ss_hot). The boost_n loops then had 40 deg of phase margin, so the compensation
capacitor on each booster output went from 30 fF to 80 fF, which gives 52 deg at ss_cold. The residue
error is now 1.06 mV at ss_hot and the row is met at every corner.

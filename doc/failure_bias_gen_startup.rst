bias_gen start-up attempts
==========================

The wide-swing cascode bias has a zero-current state. With ncas at vss the reference cascodes are off, the P
reference branch draws nothing, pbias stays at vdd, and the P mirror never feeds the ncas diode stack. The bench
current then only lifts nbias. Removing the start-up path from the final circuit confirms it: at tt the cascoded
units carry about 2 pA after both supply ramps.

Diode from nbias to ncas
------------------------

The first start-up path was an NMOS (0.42/1) with gate and drain on nbias and source on ncas. It is off in
operation, because ncas sits about 0.3 V above nbias. It failed at tt for two reasons:

- nbias cannot rise above the gate of the standby switch minus a threshold (about 1.1 V), so the device gave
  ncas only 0.5 V, where the cascodes barely conduct.
- The pin then rose until the standby park PMOS conducted to vdd, so most of iref bypassed the block.

A second version drove an NMOS from vdd into ncas, with its gate held high by a sense on ncas. The sense
released at about 0.62 V on ncas, where the P reference branch carried under 1 uA. That current had to pull
pbias and its 4.5 pF down, so the units reached their current only 6 us after the fast ramp.

We kept the same sense but moved the kick to a pull-down on pbias. The pull-down turns the P reference
fully on at once, so the P mirror charges ncas with several uA. The units settle within
1 % in 0.5 to 0.7 us after the fast ramp and after standby is released, at every corner.

Local bias copies on the lines
------------------------------

The opamp's local copies of nbias and pbias (the note on wake time, attempt 13) are held on their
masters through start-up, so nbias carries about 25 pF until ncas is up. Fed by iref alone it
reached 0.39 V at 700 ns after the fast ramp at ss_cold, against 0.55 V without the copies, and the
conversions after that ramp failed. The kick now also drives an NMOS follower (1/0.5 um) from vdd
into nbias, which lifts it within the kick and lets the N reference pull it back down once ncas is
up. bias_startup reads 1.16 to 3.28 %, as before in the clean-clone run on commit 41cfc67.

Standby switch threshold
------------------------

The series switch between the iref pin and nbias was first a regular nfet_01v8 (1/0.15). At ss_cold its gate
overdrive over a 0.78 V nbias is close to its threshold with body effect, so the pin rose and the shunt of the
bench source took part of the current. The units read 4.48 uA (10.4 % low). An nfet_01v8_lvt of the same size
fixed it, and the error at ss_cold fell to 2.2 %.

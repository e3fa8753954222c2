boost_p headroom
================

boost_p senses the folding node near 1.55 V and must drive the PMOS cascode gate near 1.0 V.

- With a regular PMOS mirror (4/1) the diode sat at 0.68 V, because pfet_01v8 has a threshold near
  1 V. The reference side of the NMOS pair then had 0.15 V across it and left saturation, and the
  replica loop held its folding node 54 mV below its reference while the pair currents looked
  balanced. The mirror is now pfet_01v8_lvt (first 2/0.5, now 8/2) and the loop error fell under
  12 mV.
- With a 40 um cascode the gate had to sit at 0.79 V, under the lowest output of the booster
  (its tail plus a saturation voltage). The cascode went to 80 um of pfet_01v8_lvt and later to
  240/0.5 for the residue error at ss_hot. Its gate sits near 1.01 V at tt (schematic, loop bench).

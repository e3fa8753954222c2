Residue offset from unequal halves of the drawn opamp
=====================================================

The stage bench at tt read a residue error of 0.050 mV on the schematic and 0.546 mV with prop_amp
extracted (commit 685f807). Twenty seeded inputs gave a mean error of +0.50 mV with a spread of
0.05 mV, so the drawn opamp added an offset, not a settling or gain error. Its two halves differed in
the extracted netlist: pgp carried 188 fF against 161 fF on pgn, fp 299 against 288 fF and vop 227
against 220 fF, and enb coupled 1.02 against 1.80 fF into vop and von. Fourteen capacitors of 0.2 to
8.2 fF that balanced those pairs on a copy of the extracted stage deck brought the error to 0.109 mV,
which showed the cause.

Causes
------

We traced each difference to the layout script by its tracks, trunks and capacitor places.

- pgp's compensation capacitor sat 89 um lower in the left column than pgn's in the right, because
  the left column was full. pgp's trunk ran the extra length beside the vcm and nbias trunks, about
  8 fF each. ngp and ngn had the same fault.
- The common-centroid rows repeated their left half on the right (A B B A A B B A), so one twin was
  always outermost, with the longer tracks and the row ends beside it. Where the fingers did not
  divide evenly the left half also took the larger units. This set the fp, vop and enb differences.
- A couple of twins sharing a channel takes turns on the lower track, and the PMOS cascode rows come
  in three, so the turns could not even out.
- A capacitor lead lengthened only the trunk on its own side, and leads of capacitors that exist on
  one side only (xchn, xchp, the boost_n bias copy) crossed the trunks of one half alone.
- Rows were off centre by 5 nm after rounding to the grid.

Fix
---

The right half of every common-centroid row is now the mirror image of the left with the twins
exchanged, so each twin has half its fingers on each side and the centroid stays on the axis. Twin
tracks cross at the axis, one over a short met3 bridge and the other on a met2 jog, the climbing twin
alternating by row. Twin capacitors sit level in the two columns, every trunk reaches as far as its
mirror image, a lead of a one-sided capacitor gets a mirrored stub on the other trunk of its net,
switching-line trunks keep off the slots beside sensitive trunks, and each unit's width is padded to
10 nm so that the rows mirror exactly. The block grew from 248 x 416 um to 280 x 416 um, most of it
for the replica boosters drawn at the same time (the note on wake time).

Pair capacitance
----------------

The tables are printed by ``layout/pair_capacitance.py`` from the netlist of ``signoff extract
signoff/prop_amp.toml prop_amp``. The largest difference is taken over each pair's totals and its
coupling to en, enb, hold, holdb, rst, rstb, vcm, vdd, vss and vddr.

Before, layout of commit 685f807:

.. list-table::
   :header-rows: 1

   * - pair
     - total (fF)
     - largest difference (fF)
     - in
   * - vip / vin
     - 19.6 / 17.8
     - 1.78
     - total
   * - vop / von
     - 226.6 / 220.2
     - 6.43
     - total
   * - fp / fn
     - 298.5 / 287.9
     - 10.57
     - total
   * - xnp / xnn
     - 121.8 / 120.1
     - 3.78
     - vss
   * - ngp / ngn
     - 84.7 / 80.0
     - 4.68
     - total
   * - pgp / pgn
     - 188.4 / 160.7
     - 27.77
     - total
   * - xfc.svp / xfc.svn
     - 139.4 / 138.4
     - 2.88
     - vss
   * - xfc.snp / xfc.snn
     - 66.5 / 61.8
     - 4.72
     - total
   * - xfc.stp / xfc.stn
     - 89.8 / 82.9
     - 6.81
     - total
   * - xfc.sfp / xfc.sfn
     - 29.2 / 24.3
     - 4.87
     - total
   * - xbn.xap.dref / xbn.xan.dref
     - 48.6 / 49.0
     - 0.39
     - total
   * - xbn.xap.m1d / xbn.xan.m1d
     - 10.8 / 10.8
     - 0.04
     - total
   * - xbn.xap.m2d / xbn.xan.m2d
     - 10.9 / 10.9
     - 0.02
     - total
   * - xbn.xap.p1d / xbn.xan.p1d
     - 11.5 / 11.5
     - 0.05
     - total
   * - xbn.xap.p2d / xbn.xan.p2d
     - 11.5 / 11.5
     - 0.05
     - total
   * - xbn.xap.tail / xbn.xan.tail
     - 26.8 / 26.9
     - 0.12
     - total
   * - xbn.xap.tsd / xbn.xan.tsd
     - 25.1 / 25.1
     - 0.01
     - vddr
   * - xbp.xap.dref / xbp.xan.dref
     - 65.7 / 65.5
     - 0.18
     - total
   * - xbp.xap.foot / xbp.xan.foot
     - 11.9 / 11.9
     - 0.06
     - vss
   * - xbp.xap.m1d / xbp.xan.m1d
     - 11.9 / 11.8
     - 0.05
     - total
   * - xbp.xap.m2d / xbp.xan.m2d
     - 16.4 / 16.2
     - 0.17
     - total
   * - xbp.xap.m2w / xbp.xan.m2w
     - 5.6 / 5.5
     - 0.17
     - total
   * - xbp.xap.n1d / xbp.xan.n1d
     - 15.8 / 15.8
     - 0.03
     - total
   * - xbp.xap.n2d / xbp.xan.n2d
     - 21.7 / 21.8
     - 0.04
     - total
   * - xbp.xap.n2w / xbp.xan.n2w
     - 9.7 / 9.7
     - 0.02
     - total
   * - xbp.xap.tail / xbp.xan.tail
     - 25.1 / 25.2
     - 0.07
     - total


After, the layout of this note as it stands with the circuits of attempt 18 of the note on wake time
(boost_p at four fingers a device, its PMOS hold dummy full size, the replica's PMOS cascode at 17
units; the table of commit 5429a41 differed from it by up to 7.3 fF in a total, on boost_p's inner
nets, which grew with its devices, and by at most 0.04 fF in a largest difference):

.. list-table::
   :header-rows: 1

   * - pair
     - total (fF)
     - largest difference (fF)
     - in
   * - vip / vin
     - 19.4 / 19.4
     - 0.07
     - vss
   * - vop / von
     - 226.9 / 226.9
     - 0.11
     - vddr
   * - fp / fn
     - 301.0 / 301.0
     - 0.09
     - vdd
   * - xnp / xnn
     - 132.2 / 132.1
     - 0.18
     - vss
   * - ngp / ngn
     - 81.2 / 81.1
     - 0.15
     - vss
   * - pgp / pgn
     - 176.6 / 176.5
     - 0.09
     - total
   * - xfc.svp / xfc.svn
     - 145.0 / 144.8
     - 0.28
     - vss
   * - xfc.snp / xfc.snn
     - 75.9 / 75.8
     - 0.09
     - total
   * - xfc.stp / xfc.stn
     - 106.6 / 106.3
     - 0.59
     - vss
   * - xfc.sfp / xfc.sfn
     - 36.5 / 36.4
     - 0.08
     - vss
   * - xbn.xap.dref / xbn.xan.dref
     - 55.0 / 55.0
     - 0.02
     - total
   * - xbn.xap.m1d / xbn.xan.m1d
     - 10.3 / 10.3
     - 0.00
     - vss
   * - xbn.xap.m2d / xbn.xan.m2d
     - 10.5 / 10.5
     - 0.00
     - vss
   * - xbn.xap.p1d / xbn.xan.p1d
     - 10.8 / 10.8
     - 0.00
     - vss
   * - xbn.xap.p2d / xbn.xan.p2d
     - 11.4 / 11.4
     - 0.00
     - vddr
   * - xbn.xap.tail / xbn.xan.tail
     - 27.5 / 27.5
     - 0.02
     - total
   * - xbn.xap.tsd / xbn.xan.tsd
     - 24.9 / 24.9
     - 0.00
     - total
   * - xbp.xap.dref / xbp.xan.dref
     - 70.3 / 70.2
     - 0.04
     - total
   * - xbp.xap.foot / xbp.xan.foot
     - 15.8 / 15.8
     - 0.01
     - total
   * - xbp.xap.m1d / xbp.xan.m1d
     - 13.1 / 13.1
     - 0.00
     - vss
   * - xbp.xap.m2d / xbp.xan.m2d
     - 18.3 / 18.3
     - 0.04
     - vddr
   * - xbp.xap.m2w / xbp.xan.m2w
     - 5.2 / 5.2
     - 0.00
     - vss
   * - xbp.xap.n1d / xbp.xan.n1d
     - 18.7 / 18.7
     - 0.00
     - vss
   * - xbp.xap.n2d / xbp.xan.n2d
     - 24.3 / 24.3
     - 0.00
     - vss
   * - xbp.xap.n2w / xbp.xan.n2w
     - 9.4 / 9.4
     - 0.00
     - vss
   * - xbp.xap.tail / xbp.xan.tail
     - 31.4 / 31.4
     - 0.00
     - vss

Result
------

On the stage bench at tt the residue error of the circuits of commit 5429a41 is 0.0591 mV extracted
against 0.0506 mV on the schematic (``signoff sim signoff/nyapipe.toml stage --corner tt``, with and
without ``--schematic``, outside CI), within 0.1 mV as planned. With the circuits of attempt 18 of the
note on wake time (commit 50b0aec) it is 0.0573 mV extracted in the clean-clone run on 50b0aec against
0.0559 mV on the schematic (``signoff sim ... --schematic``, outside CI). The extracted figures of every corner
are in the README.

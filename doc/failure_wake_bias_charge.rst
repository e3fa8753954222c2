Wake time
=========

The wake figure is the later of the prop_fc supply current within 5 % of its on value and every held
line and reference (the CMFB control and its hold level, the four booster outputs, vbn and vbp)
within 5 mV of its level at the end of the phase, worst over five on-phases from a defined off state.
The wake bench also prints each line's error at its release (phi2 rising), its drift between cycles,
and the gap of each held line to its hold level at the end of the phase (``gap_pgp_mv`` is pgp minus
hgp, ``gap_ngp_mv`` ngp minus hgn, ``gap_cmc_mv`` cmc minus hcm).

Present design
--------------

While the opamp is off every held line sits on a replica level: pgp and pgn on hgp, ngp and ngn on
hgn, cmc on hcm. The replica is a 4/26 copy of one prop_fc half (its PMOS cascode one unit more), and
its two booster copies carry a third of one boost_n half and a quarter of one boost_p half, each drawn
as three branches of three fingers in series of the boosters' own finger size, so that they carry the
boosters' current density at nine times the area of one finger. The boosters wake whole in the 2 ns
window between the enable and phi2, with their inner nodes at the replica boosters' levels, and
release their holds at phi2. boost_p runs at 60 uA a half (four fingers a device), and its PMOS hold
has a full-size dummy, so that the hold's opening no longer lifts pgp at phi2 (attempt 18).

The replica's folding current is set about 5 % above its share. The reason is the kick of the window,
read from the nodes of the extracted wake deck at tt (cycle 5, saved by hand): between the enable and
phi2 fp rises from 1.30 V to 1.50 V, which lifts pgp 9 mV above hgp through the hold switch and hgp
itself by about 4 mV. The trim puts hgn and hcm 6 and 14 mV above their on levels, and phi2 carries
ngp, ngn and cmc 4 to 10 mV down, which the NMOS booster and the CMFB remove within the band. It also
puts hgp below the on level of pgp; the replica's PMOS cascode at 17 units in place of 16 lifts hgp
by about 4 mV, so that pgp, no longer lifted at phi2, is released within 1.3 mV of its level at tt.

Figures of the present design (``signoff sim``, extracted, first wake in brackets where it is not the
slowest; release errors are the worst of the five cycles, as the bench prints them, with the sign of
the fifth):

.. list-table::
   :header-rows: 1

   * - corner
     - wake (ns)
     - release error pgp, ngp, cmc (mV)
     - gap pgp, ngp, cmc (mV)
   * - tt
     - 3.01
     - -1.3, +8.2, +8.6
     - +13.0, -6.3, -13.8
   * - ss_hot
     - 2.62
     - +4.5, +8.8, +6.7
     - +10.4, -6.0, -12.4
   * - ss_cold
     - 2.76 (2.10)
     - -8.9, +5.3, +4.9
     - +11.7, -6.5, -11.9
   * - ff_cold
     - 3.74
     - -1.9, +6.6, +10.5
     - +14.7, -6.0, -13.9

Over the ten mismatch samples at tt the wake is 3.04 to 4.45 ns, all within 5 ns. The aim of 3 ns at
tt is missed by 0.01 ns; it was met before attempt 18 (2.74 ns), when one sample missed 5 ns.

Held-level budget
-----------------

Each held line may carry a release error without mismatch plus three sigma of its mismatch part of
14 mV at most, the first part at most 4 mV. Neither part is met for every line. Without mismatch the
release errors of the present design are 1.3 to 8.9 mV on pgp, 5.3 to 8.8 mV on ngp and 4.9 to
10.5 mV on cmc over the corners (2.3 to 12.5, 5.1 to 8.7 and 4.9 to 10.6 mV before attempt 18).
The spread over the ten samples of attempt 16, taken as the standard deviation of each quantity at
the end of the fifth on-phase, is:

.. list-table::
   :header-rows: 1

   * - part (mV)
     - before (commit 685f807)
     - after (attempt 16, commit 5429a41)
   * - opamp's PMOS boosters (fp, fn against vbp)
     - 3.0
     - 3.5
   * - replica PMOS booster (its folding node against vbp)
     - 6.2
     - 1.9
   * - opamp's NMOS boosters (xnp, xnn against vbn)
     - 5.1
     - 5.0
   * - replica NMOS booster (its cascode source against vbn)
     - 5.0
     - 2.9
   * - remainder of the pgp gap (replica half and cascodes)
     - 5.5
     - 3.3
   * - pgp gap
     - 9.3
     - 6.3
   * - ngp gap
     - 9.7
     - 7.7
   * - cmc gap
     - 3.8
     - 1.5

The replica parts fell by the planned factor of about three, and the remainder with the replica half
at four units. The opamp's own boosters, three fingers a device, were then the largest parts: the
PMOS booster's LVT mirror (4/1) carries the most, because the kit's model gives pfet_01v8_lvt a
threshold mismatch coefficient of 10.89e-3 against 5.856e-3 for the regular PMOS and 3.356e-3 for
the regular NMOS. Three sigma of the pgp gap was then 19 mV. The NMOS lines settle from errors of 20 mV and more within 4.4 ns, the PMOS lines from about
20 mV below their level within 5 ns but from 13 mV above only in 6 to 8 ns.

For the present design (attempt 18) the booster nodes were not saved per sample. The bench's own
figures over its ten samples give a spread of 3.0 mV for the pgp gap (3.8 mV for pgn), 10.4 mV for
ngp and 2.0 mV for cmc, and release errors of at most 7.8 mV on pgp and pgn, 23.3 mV on ngp and
12.0 mV on cmc. The NMOS lines settle from such errors within the band in time; the PMOS lines,
no longer lifted at phi2 and driven by a booster a third faster, now do too: all ten samples
are within 5 ns.

The values per sample come from the decks of the ``signoff sim`` runs at tt, rerun by hand with the
booster nodes saved and read at 996 ns. Each booster column is its output node against its reference
and each gap is as printed by the bench. Before, the layout and circuits of commit 685f807:

.. list-table::
   :header-rows: 1

   * - run
     - wake (ns)
     - fp, fn
     - fr
     - xnp, xnn
     - xr
     - pgp gap
     - ngp gap
     - cmc gap
   * - nominal
     - 3.42
     - +0.5, +0.5
     - +1.0
     - +1.3, +1.3
     - -2.5
     - +15.3
     - -5.6
     - -11.7
   * - sample 1
     - 5.26
     - -4.6, -0.0
     - +8.8
     - -0.5, +1.2
     - -0.9
     - -0.8
     - -14.6
     - -18.6
   * - sample 2
     - 4.22
     - +2.1, +3.1
     - -3.1
     - +5.2, +3.3
     - -0.9
     - +15.6
     - -0.4
     - -8.4
   * - sample 3
     - 6.43
     - +3.1, +4.5
     - -10.5
     - -4.7, -2.9
     - -6.4
     - +36.1
     - -6.6
     - -12.2
   * - sample 4
     - 5.38
     - +1.4, -2.2
     - -0.0
     - +1.0, -9.4
     - +2.6
     - +24.0
     - -10.2
     - -12.4
   * - sample 5
     - 4.65
     - +3.6, +6.9
     - -8.3
     - -0.2, -5.5
     - -8.3
     - +17.4
     - -6.7
     - -6.3
   * - sample 6
     - 4.72
     - +1.8, -1.1
     - +0.9
     - -7.5, +10.6
     - -1.8
     - +18.6
     - -16.7
     - -9.8
   * - sample 7
     - 3.94
     - -4.0, -2.2
     - +1.8
     - +6.5, +1.0
     - -9.0
     - +10.0
     - +13.9
     - -15.9
   * - sample 8
     - 4.34
     - +0.8, +1.2
     - +0.8
     - +1.8, -0.2
     - -10.1
     - +18.1
     - +2.6
     - -15.2
   * - sample 9
     - 4.24
     - +3.5, +1.3
     - +8.9
     - +4.8, +2.0
     - +5.7
     - +17.7
     - -7.0
     - -9.0
   * - sample 10
     - 4.19
     - -1.2, +5.3
     - +5.8
     - +8.0, -5.4
     - -5.8
     - +7.4
     - +11.0
     - -7.5

After, the design of attempt 16 (commit 5429a41):

.. list-table::
   :header-rows: 1

   * - run
     - wake (ns)
     - fp, fn
     - fr
     - xnp, xnn
     - xr
     - pgp gap
     - ngp gap
     - cmc gap
   * - nominal
     - 2.74
     - +0.6, +0.6
     - +0.6
     - +1.2, +1.2
     - -2.6
     - +15.6
     - -4.9
     - -11.0
   * - sample 1
     - 4.25
     - -3.8, +3.4
     - +4.4
     - -5.2, -4.2
     - -1.5
     - +11.1
     - -20.7
     - -14.2
   * - sample 2
     - 5.63
     - -1.6, -3.6
     - +4.2
     - +2.9, +6.1
     - -4.2
     - +4.7
     - -2.1
     - -9.7
   * - sample 3
     - 3.39
     - +4.6, +0.3
     - +3.3
     - +8.3, +2.3
     - +4.8
     - +16.6
     - -5.8
     - -11.1
   * - sample 4
     - 3.94
     - +1.6, +0.3
     - -0.3
     - -2.8, +4.0
     - -2.6
     - +19.4
     - -12.8
     - -13.1
   * - sample 5
     - 4.69
     - -8.8, +6.4
     - +0.6
     - -2.5, +6.7
     - -6.2
     - +5.6
     - -5.8
     - -11.4
   * - sample 6
     - 3.72
     - -0.5, -4.0
     - +1.8
     - +3.8, -7.8
     - -4.2
     - +9.9
     - +7.1
     - -9.9
   * - sample 7
     - 4.65
     - +2.9, +4.3
     - -0.8
     - -2.9, +8.0
     - -0.2
     - +26.6
     - -12.8
     - -11.0
   * - sample 8
     - 3.89
     - +1.4, +3.6
     - -0.5
     - +0.9, +1.7
     - -2.1
     - +17.4
     - -3.3
     - -9.2
   * - sample 9
     - 3.52
     - +0.1, +3.0
     - +0.1
     - +9.7, -6.3
     - +0.7
     - +15.7
     - +2.5
     - -9.6
   * - sample 10
     - 2.54
     - +2.3, +0.5
     - +3.0
     - +2.6, +3.6
     - -0.1
     - +15.5
     - -1.4
     - -11.2

In sample 2 of that design, which missed, the opamp's PMOS booster on the fn side sat 4.1 mV below
its nominal offset and the replica's 3.6 mV above it, so the pgn gap was 4.4 mV, against 17.2 mV
without mismatch, and pgn was released 7.2 mV above its level.

Attempt 16: replica boosters and replica half for matching
----------------------------------------------------------

Each trial below was run as the whole wake bench at tt with its ten mismatch samples (``signoff
sim``, extracted). A changed layout draws new mismatch for every sample, so a sample number names a
different draw in each trial and only the spread compares.

- B: replica boosters three by three, replica half 2/26, trim kept. 3.58 ns nominal and 3.42 to
  5.21 ns over the samples, one over 5 ns.
- C: as B without the trim. The release errors without mismatch fell to 1.0 (cmc), 5.6 (ngp) and
  3.6 mV (pgp), but seven samples took 6.6 to 9.4 ns: pgp and pgn released above their level
  settled with a 4 to 5 ns tail, and the first wake's ngp crept after a 9 mV phi2 kick. Not kept.
- E: as B with the replica half at 4/26. 3.06 ns nominal and 3.22 to 5.39 ns, two over.
- F: as B with the trim source taken out and the 4 % longer tail kept, about a third of the trim.
  The release errors were within 5 mV at tt, but the wake was 5.22 ns at tt and 8.40 ns at ss_hot,
  and the samples took up to 8 ns. Not kept.
- G: B on the mirrored layout (the note on the opamp's halves). 3.10, 2.31, 3.22 and 3.31 ns at the
  corners, 2.24 to 7.11 ns over the samples, with sample 2 releasing pgn 13.9 mV above its level.
- H: E on the mirrored layout. 2.70, 2.78, 2.98 and 3.33 ns at the corners and 3.13 to 5.01 ns over
  the samples, one over by 0.01 ns.
- P: H with the replica's output tie at 0.5 um (below), kept: the figures above. The changed tie
  draws new mismatch again.

The PMOS hold and its dummies were then read at sample 2 of G, rerun by hand with boost_p's inner
nodes saved. pgn jumps about 7 mV up within 0.1 ns of phi2, before fn moves, and then falls with a
time constant near 4 ns, which is the slow settling from above. On copies of that deck:

- without the hold dummies the jump stays (+8 mV) and the wake is 6.26 ns;
- with boost_p's PMOS dummies at the switch's full size (8 um) the jump is gone and the wake is
  4.16 ns against 7.11 ns;
- with its NMOS dummies at full size the jump doubles (8.01 ns);
- with boost_n's PMOS dummies at full size as well, ngp and ngn slow to 4.7 ns.

The full-size PMOS dummy did not help the design as a whole, because the trim had been set with the
jump in place:

- I: H with boost_p's PMOS dummies at full size. 4.62, 2.81, 2.98 and 4.80 ns at the corners and
  3.80 to 5.86 ns over the samples, eight over 5 ns: pgp is released about 5 mV below its level and
  no longer lifted by the jump.
- J and K: I with a third of the trim and with none. 5.30 to 8.28 ns at the corners, set by the first
  wake of ngp and ngn, which now start close to their on level and fall about 8 mV at phi2.
- L, N and M: I with the replica's PMOS cascode at 18, 17 and 20 units in place of 16, which lifts
  hgp by about 8, 4 and 15 mV. L gave 2.32, 2.81, 2.98 and 4.10 ns and 3.28 to 5.36 ns over the
  samples (four over), N 3.82, 2.81, 2.98 and 4.52 ns and 3.57 to 5.99 ns (two over), and M 7.44 ns
  at ss_hot.

None of these was kept. The trim of the folding current thus balances three kicks at phi2: pgp and
pgn up by about 7 mV, ngp and ngn down by about 8 mV and cmc down by 4 to 10 mV. Each line is held
on the side from which that kick carries it towards its on level.

The replica's always-on current rose with its half from about 10 to about 39 uA, and power at tt
from 0.869 to 0.924 mW. Four times the sink's gain and four times the capacitance on the replica's
output left its common-mode loop 47.9 degrees at ss_cold (replica bench), so the tie that holds that
output near vcm is now 0.5 um long in place of 2 um, which gives 79 to 89 degrees again.

Attempt 17: a faster PMOS booster
----------------------------------

In the design of attempt 16 sample 2 missed because pgn, released 7.2 mV above its level and lifted
about 7 mV more by the hold's opening, came down to its band only after 5.63 ns. The boost bench (schematic with the
drawn wiring's estimates) gives boost_p a loop crossover of 50 MHz at tt against 94 MHz for boost_n,
a time constant near 3 ns, so a booster with more current should bring a line released off its level
into band sooner. Each trial scales boost_p's tail, pair, mirror and their switches together, so that
every device keeps its current density and the replica's booster copies, at the same density, still
give the same levels. Each was run with ``signoff sim`` (extracted) on a copy of the design of
commit 5429a41:

- R1: boost_p at twice its current (its devices six fingers in place of three, the steering switches
  two). Crossover 73 to 111 MHz and phase margin 57.8 to 64.4 degrees over the corners (boost
  bench). Wake 6.25 ns at tt. The extracted deck, rerun by hand to 402 ns with fp, the booster's
  tail and mirror nodes and the outputs saved, shows why: fp is 18 mV below vbp at phi2, as in the
  design of attempt 16, and the stronger booster lifts pgp 12 mV in 0.25 ns, carries it 5.8 mV past its
  level by 4.5 ns after the enable and fp 3.2 mV past vbp, and both then return with a time constant
  near 3 ns, while the booster's mirror and tail nodes drift by about 2 mV.
- R1b and R1c: R1 with the replica's PMOS cascode at 17 and 18 units, which shrinks the pgp gap from
  17.5 to 13.2 and 9.3 mV. 6.02 and 5.85 ns at tt; pgp still overshoots.
- R4: boost_p at four thirds of its current (four fingers). Crossover 53 to 81 MHz, phase margin
  65.9 to 72.2 degrees. Wake 2.32 ns at tt, 2.76 ns at ss_cold and 2.68 ns at ff_cold, but 6.60 ns at
  ss_hot, where pgp again overshoots to +5.4 mV (the same deck rerun with the booster's nodes saved:
  fp 3.4 mV above vbp at 5 ns, the outputs' common mode 12 mV low at 2.5 ns and 3 mV low at 6 ns).
  Over the ten mismatch samples at tt 3.18 to 7.39 ns, six over 5 ns.

None was kept. A faster booster carries each PMOS line past its level after phi2, and the line then
returns with a slow tail that the booster's crossover does not set. The saved nodes show two parts.
At phi2 pgp is lifted 10.5 mV within 0.5 ns (R4 at ss_hot): the hold's opening and the booster's
first response. Then, from 1.0 to 2.5 ns after phi2, fp is already 1.7 to 3.2 mV above vbp, which
asks the booster to pull pgp down, yet pgp still rises, because the mirror's diode node dref is
still 1.4 to 3.8 mV below its level and the mirror's output device sources the difference. dref dips
about 5 mV at phi2, when the output branch leaves the diode while the reference branch still carries
the larger share (fp is below vbp until then), and returns with the mirror's own time constant. R1
shows the same order (1.5 ns after phi2 fp 1.6 mV above vbp, dref 2.9 mV below its level).

Copies of two decks were then run with dref of both boost_p halves held at its final level from phi2
to the end of the phase by a bench source through a switch, which removes the mirror's lag (and half
of the booster's gain). In R4 at ss_hot pgp still passes its level, by 3.4 mV in place of 5.4 mV, and
fp stays about 2 mV above vbp; in the design of attempt 16 at tt pgp approaches its level from below
without the 1.4 mV overshoot that it has otherwise. The outputs' common mode recovers as before in
both copies. The mirror's lag thus accounts for about 2 mV of the overshoot of R4 at ss_hot and the
jump at phi2 for the rest, so a booster made faster overshoots unless both are removed.

A mirror that is both matched and fast was then sought in the device type. The kit's model gives a
regular PMOS a threshold mismatch coefficient of 5.856e-3 against 10.89e-3 for the LVT device, so a
regular mirror of the same size would spread 1.9 times less, and one of 3/0.75 um would still spread
less and be 1.8 times faster. Both were tried (boost bench, schematic): at ss_cold the regular mirror
sits at 1.33 V source-gate against 0.90 V for the LVT one, which puts the pair's reference side in
triode (31 mV drain-source against 301 mV saturation) and leaves fp 230 mV below vbp. Even with the
LVT mirror that side has only 56 mV of margin at ss_cold, so the mirror can neither take a regular
device nor a larger overdrive. Not kept; the wake benches of these trials were stopped.

Attempt 18: the PMOS hold's jump removed, then a faster PMOS booster
--------------------------------------------------------------------

Attempt 17 split the overshoot of a faster boost_p into the hold's jump at phi2 and the mirror's lag.
The jump is the one that a full-size PMOS dummy removes (attempt 16, trial I), so the two were taken
together, each trial as the whole wake bench at four corners and over the ten samples at tt
(``signoff sim``, extracted):

- T1: boost_p at four thirds of its current (R4) with the full-size PMOS dummy. 3.73, 2.63, 2.79
  and 3.99 ns at the corners, 2.24 to 4.52 ns over the samples, none over 5 ns.
- T2: T1 with the replica's PMOS cascode at 17 units, which lifts hgp by about 4 mV and brings the
  pgp gap from 17.3 to 13.0 mV at tt, so that pgp, no longer lifted at phi2, is released near its
  level. 3.01, 2.62, 2.76 and 3.74 ns at the corners, 3.04 to 4.45 ns over the samples. Kept.
- T3: boost_p at twice its current (R1) with the full-size PMOS dummy. 2.71 and 3.12 ns at tt and
  ff_cold, but 5.83 and 5.14 ns at ss_hot and ss_cold, set by the first two wakes (the later ones
  1.98 ns at ss_hot). Not kept.

With T2 the boost bench gives 66.9 to 72.6 degrees (schematic with the wiring estimates), the replica
bench 78.9 to 84.8 degrees, and DRC and LVS of prop_amp pass (``signoff run signoff/prop_amp.toml
--only drc,lvs``). boost_p's two halves draw 30 uA more while on.

Attempts 1 to 15
----------------

Attempts 1 to 9 were measured on the schematic at tt, by the wake bench or by a copy of it that
saves more nodes and runs 2.5 to 3.5 cycles outside CI. The later attempts name their view, and four
figures in a row are for tt, ss_hot, ss_cold and ff_cold.

Attempt 1 left the outputs floating to vdd while off (sources 192/1, tail 64/1). The gate charge
that the tail and sources take at every wake dipped nbias by 26 mV and pbias by 30 mV, the bias
generator needed about 100 ns to restore them, and the figure was 100 ns.

Attempt 2 halved the length of the tail and sources and put 8 pF on each bias line in the replica.
The dips fell to 2.6 mV and 1 mV and the figure to 31 ns. The booster outputs were then late,
because the cascodes leaving deep triode at wake pulled the held PMOS cascode level 65 mV low.

Attempt 3 also switched the folding sources at the top, so the held PMOS cascode level starts 28 mV
from its final value, but the figure was 40 ns. The NMOS booster outputs swung by about 120 mV 3 to
5 ns after phi2, when the flip and the next stage's capacitors load the outputs, and then crept.

Attempt 4 doubled the booster lengths and raised their compensation to 80 fF. This met the residue
error row at ss_hot, but the PMOS boosters crossed unity near 19 MHz at tt instead of 65 MHz and the
figure rose to 52 to 60 ns over the corners. We kept it, because the residue error is what the
converter sees. The misses were first blamed on the booster gain ratio, wrongly. Cycle 3 at tt
(commit 4e8c4fc) shows xnp and xnn floating up to about 458 mV (246 mV on) and fp and fn down to
about 1255 mV (1514 mV on) while off, because the cascode gates are held and nothing carries
current. The boosters then see a 200 to 260 mV error at every wake, and their pairs' gate charge
kicks the undecoupled vbn to 199 and 359 mV for about 40 ns.

Attempt 5 preset the four cascode sources to vbn and vbp after the enable (rst), drove vbn and vbp
from flipped voltage followers, held the replica's output at vcm with its own loop, cut the tail and
sinks at their drains, and tripled the booster current with half-size dummies on the hold switches.
The figure rose to 56 ns, because the presets passed the floating sources' charge onto vbn (237 to
210 mV) and the followers rang with 2 pF (vbn 201 to 251 mV over 20 ns).

Attempt 6 took the presets out, went back to cascode stacks with 8 pF for vbn and vbp, and drew the
booster pairs 8/1 and 6/1. Sinks switched at the drain kicked hcm up by 26 mV and at the foot down
by 53 mV (leaving the output common mode 55 to 75 mV below vcm), so two thirds are switched at the
drain and one third at the foot, and the kick is gone. With 4 um hold switches the cascode gates
follow their held lines, and the figure was 37 ns in cycle 1 and 29 ns in cycle 2.

Attempt 7 switched the folding sources at their drains. At the top they kicked pbias at each edge
and the bias generator needs about 200 ns to restore it, so pbias sat 17 mV apart between on and off
(643 mV against 660 mV) and vbp and the held PMOS cascode level followed it. The kick fell under
1 mV and the figure to 7.2 to 7.7 ns in cycles 2 and 3 and 18.7 ns in cycle 1. Not kept:

- A capacitor from en onto each NMOS booster output to return the cascode's gate charge (8.2 ns).
- Clamps on the booster mirror nodes while off (8.4 ns).

Attempt 8 drew the folding sources 12/1 um instead of 4.5/0.5 um for 5 dB more loop gain, because
the residue error missed at ss_hot (1.41 mV) with the folding node setting most of the output
conductance. Their four times larger gate kicks pbias down by 13 mV when switched at the drain, so
two thirds are switched at the drain and one third at the top to cancel the kicks to a few mV. The
figure was 7.4 to 8.2 ns in cycles 2 and 3 and 21 ns in cycle 1.

Attempt 9 holds the outputs at vcm whenever phi2 is low. Reset only until phi2, they had followed
the input through the open flip switches, so the off state and the replica lines' kick changed every
cycle. The bench copy gave 8.7 ns in the first cycle and 6.2 to 6.7 ns in the next two. The
clean-clone CI run on commit cfe65b8 gave 12.4, 30.7, 11.1 and 30.5 ns extracted (schematic 8.7,
30.4, 8.9 and 38.4 ns), and 11.6 to 13.8 ns over ten mismatch samples. The NMOS booster outputs were
last (15 to 20 mV off at the release). The cascode gate charge pulls their held line at the enable,
and the flip, the next stage's capacitors and the end of the output reset kick them at phi2. The
boosters settle this most slowly at ss_hot and ff_cold. Three ways were untried at that point:

- Boosters fast enough to settle a phi2 kick within 3 ns (about twice their current).
- Smaller switch charge at phi2 (the flip and reset switches are sized for ss_cold).
- A charge-cancelling device that tracks the cascode's gate charge over corners.

From commit 2f47cb4 the bench starts its floating plates at their zero-residue levels, also judges
hcm, vbn and vbp, and judges five wakes. The clean-clone run on that commit gave 12.4, 13.2, 11.9
and 35.2 ns, with the first wake the slowest at every corner. The schematic decks of commit 823adb1
at tt and ff_cold, rerun with the booster, bias and cascode nodes saved, show two causes:

- The NMOS booster is still off when its hold opens (V1). Its mirror gate, clamped to 0 V while off,
  reaches 800 mV (885 mV on) only 2.5 ns after the enable at ff_cold, and the cascode gate
  overshoots to 833 mV (792 mV on). The PMOS booster's mirror gate is at 1.54 V off and 1.15 V on.
- The switched folding sources and booster tails kick pbias up by 7 to 9 mV at every enable, and
  ncas and vbn follow. At ff_cold ncas slides from 972.6 to 959.9 mV and vbn from 201.1 to 194.1 mV
  over the first on-phase, which is the 35.2 ns first wake (V6, V13).

Attempt 10 removed the clamp and cut boost_n's mirror at its foot and boost_p's at its top, with the
same switches always on in the replica's copies. The schematic wake fell from 8.6 to 6.0 ns at tt,
but the first wake at ff_cold stayed 39.1 ns, set by vbn. An open mirror does not hold its gate,
because the pair, whose tail floats while off, pulls it to the tail level (1.44 V in boost_n and
0.72 V in boost_p at tt).

Attempt 11 fed prop_fc's tail and sources and each booster's tail from local copies of nbias and
pbias (8 pF for prop_fc, 2.5 pF of MIM and 10 pF of MOS gate for a booster). A switch on enb joins
each copy to its master only while off, and a long tie serves the operating point and test_hold.
While on, the copy floats, which keeps the wake's charge off the masters shared by the replica and
references. Each booster's mirror gate is held at the replica booster's level while off, and hcm got
21 pF of MOS gate because the sinks kick cmc down by 7 to 10 mV. On the schematic (``signoff sim
--schematic``, commit 41e4068) the wake was 6.1, 6.4, 5.9 and 6.3 ns, set by the first wake, with
the NMOS booster outputs last. At ff_cold the masters moved by less than 1.3 mV.

Attempt 12 tried four changes on copies of the attempt 11 schematic deck, and none was kept:

- Booster holds released at the enable, not phi2 (5.5 ns at tt, first wake 10.6 ns at ff_cold).
- Mirror gates held until phi2 (5.6 ns at tt, PMOS booster slower, replica's mirror loaded).
- Output-reset PMOS narrowed from 26 to 11 or 5 um (phi2 jump 24 to 11 mV, NMOS boosters no faster).
- boost_n at twice its current (4.1 to 4.6 ns at tt, but first wake 9.3 ns at ff_cold).

The clean-clone ``.ci/run`` on commit ea2602b (attempt 11) gave 8.55 to 10.18 ns over the corners,
extracted, but startup_function read 20.48 LSB at ss_cold and startup_function_slow 89.63 LSB at tt.
The copies follow their capacitors through the supply ramp and dump their charge into the masters at
the first refresh, which is a guess for the fast ramp at ss_cold because its waveforms were not
read. The repair was taken out, back to commit 823adb1, after two trials that failed:

- 2 um ties instead of 8 um (slow ramp passed, fast ramp 10.27 LSB at ss_cold).
- The same with the replica's 8 pF also on each master (fast ramp 101 to 121 LSB at three corners).

Attempt 13 restored commit 41e4068 and read its start-up decks on the schematic. The copies hold
about 25 pF on each master and start on the far side of its level (pbias copy 1.049 V against
0.691 V, slow ramp at tt), which diode nodes fed by 5 to 10 uA cannot move before the conversions,
and on the fast ramp at ss_cold they load nbias (0.39 V at 700 ns against 0.55 V in commit 823adb1).
A trial with 2 um ties and a second kick on pcas read 17 to 90 LSB. The repair holds each copy on
its master through start-up with a 1/0.15 um switch on a start line, which a detector in the replica
(PMOS load against a 1/1 um NMOS on ncas) holds high until ncas is up, and the bias generator's kick
also lifts nbias through an NMOS follower. With a 0.42/20 um load the start-up rows read 0.011 to
0.029 LSB on the schematic at every corner and ramp, but the load is drawn 0.42/4 um because 20 um
put its far diffusion beyond the latch-up tap distance. Its clean-clone run met the start-up rows
(0.182 to 0.296 LSB) but not the wake (8.71 to 10.1 ns, extracted).

Attempt 14 aimed at the NMOS booster outputs, which set the figure at every corner in commit 1bf6508
(8.1 to 9.3 ns at tt, extracted). Trials on schematic decks at tt and ff_cold:

- boost_n at twice its current, pair included (not kept, first wake 18.9 ns at ff_cold, vbn late
  until 17.5 ns). The next trial differs only in the pair's width and leaves vbn alone, so the
  pair's gate charge on vbn is the cause.
- Tail, switch and mirror doubled with the replica booster (not kept, first wake 8.2 ns at ff_cold,
  pbias 659.6 to 663.6 mV over it, because the 2 um ties pass the copies' kicks into the master).
- The same with 8 um ties (kept, 7.05, 7.79, 6.97 and 6.75 ns extracted). The outputs still started
  6 mV (schematic) to 10 mV (extracted) off, as the top switch moves the tail's source by 0.3 V at
  each wake and leaves the pbias copy 11 mV high.

Moving boost_n's switch to the tail's drain, with pair and mirror in the replica's finger widths,
moved the copy by -5.5 mV at the wake and brought the outputs within 7 mV at tt (extracted). Commit
41cfc67 then gave 2.26, 5.26 and 3.71 ns at tt, ss_hot and ff_cold on the schematic, and 6.05, 5.18,
5.31 and 6.10 ns extracted (``signoff sim``). The boost and replica loops keep 71.8 and 82.9 degrees
or more. Three trials on boost_p were not kept:

- Switch at the tail's drain with replica widths (3.3 to 5.1 ns at tt against 1.3 to 2.1 ns).
- Twice the current with the switch at the foot (4.2 ns at tt in later cycles, 5.7 ns at ss_hot).
- Hold switches twice as wide (5.3 to 5.5 ns at ss_hot against 2.1 to 5.3 ns).

Attempt 15 started from the extracted decks of commit 41cfc67 at tt and ss_hot with the booster
nodes saved. A 1.67 uA trickle into fp and fn while off (0.42/1 um on the sources' gate line) raised
fp from 1.107 to 1.308 V in the DC off state, which shows that fp sinks through the held cascode as
guessed, but alone gave 6.71 ns at tt. At ss_hot the NMOS booster's mirror foot and tail drift while
off (0.559 and 1.086 V, on 0.014 and 1.560 V), so pulling the foot to vss at the enable drops the
mirror gate (0.990 to 0.811 V) and ngp (0.889 to 0.842 V) for about 3.5 ns. Enabling both boosters
at phi2 gave 9.2 and 10.6 ns (tt, ss_hot, extracted), so they need the window before phi2. Each
booster was then cut at its pair's and mirror's drains, its tail held at the replica booster's tail
while off. The NMOS booster outputs settled by phi2 at every corner (2.07 to 2.29 ns, schematic),
but the PMOS booster outputs took up to 5.9 ns at tt and 6.3 ns at ss_hot, because the booster drove
its held output about 36 mV high while fp was still below vbp. Trials on the PMOS booster followed:

- Sense gate switched to vbp until phi2, in one or both boosters (schematic 2.2 to 4.3 ns, extracted
  6.5 to 7.3 ns). The drawn wiring puts 4.5 fF of holdb on that gate, which jumped from 1.515 to
  1.617 V at phi2 (tt).
- Output branch steered onto the mirror's diode from the enable to phi2, so the booster wakes
  without driving the held output. Kept, with replica finger widths, hold switches twice as wide and
  the trickle, it gave 4.48, 7.25, 4.15 and 2.36 ns extracted, 3.30 to 9.75 ns over mismatch.
- The same steering in the NMOS booster (not kept, ngp 3.0 to 3.7 ns against 1.1 to 3.2 ns).
- The NMOS booster's hold switches twice as wide (not kept, 5.1 to 7.5 ns at ss_hot extracted).
- The PMOS booster at twice its current (not kept, schematic 4.6 ns against 4.0 ns at ss_hot).

The prop_fc copies keep their kicks through the on phase (1.9 mV above pbias, 3.8 mV above nbias at
ss_hot), but shifting the replica's source and tail gates by those amounts in the deck gave 6.6 and
7.7 ns (tt, ss_hot). The other way, for about 5 % more replica folding current, gave 2.26, 4.54,
2.16 and 3.65 ns, so the replica's share is a few percent short, for a reason not shown by a run. A
0.42/1.4 um trim source and a 0.52 um tail set it about 5 % high. The held cascode gates and CMFB
control start 2.3 to 10.8 mV from their on levels and are in band 2.9 to 4.2 ns after the enable.

Ways left
---------

wake_mismatch is met with attempt 18; these would give it margin and meet the budget's parts.

- Reduce the other phi2 kicks at their source (ngp and ngn down by about 8 mV, cmc by 4 to 10 mV),
  and set the held levels again for the lines that are then released without a kick, so that the
  trim can go and each release error without mismatch is within 4 mV.
- Grow the opamp's boosters where the budget needs it, with the charge budgets of vbn and vbp and the
  boosters' speed recomputed for the larger gates. boost_p's LVT mirror is the only device that fits
  the headroom at ss_cold, and its lag carries a faster booster past its level (attempt 17), so it
  needs a booster whose output does not pass through the mirror during its first nanoseconds, or a
  pair with more room.

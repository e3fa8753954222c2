Wake time
=========

The wake figure is the later of the prop_fc supply current within 5 % of its on value and every held
line and reference (the CMFB control and its hold level, the four booster outputs, vbn and vbp)
within 5 mV of its level at the end of the phase, worst over five on-phases from a defined off state.
Fifteen attempts are recorded here. The first nine were measured on the schematic
by the wake bench or by a copy of it that saves more nodes and runs 2.5 to 3.5 cycles at tt outside
CI, the later ones as their sections say.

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

Why the first four attempts missed
----------------------------------

The note closed here with the booster gain ratio as the cause. That was wrong. Reading the nodes that
the boosters regulate (cycle 3 of the wake bench at tt, commit 4e8c4fc) shows the cause: while the
opamp is off, the NMOS cascode sources (xnp, xnn) float up to about 458 mV against their 246 mV level
and the folding nodes (fp, fn) down to about 1255 mV against 1514 mV, because the cascode gates are
held at their on levels and nothing carries current. At every wake the boosters see a 200 to 260 mV
error and swing off the held level, and the booster reference vbn, from a stack of a few uA with no
decoupling, is kicked from 246 mV to 199 and 359 mV by the booster pairs' gate charge and takes
about 40 ns to return.

Attempt 5: presets, low-impedance references, replica output at vcm
-------------------------------------------------------------------

We preset the four cascode sources to vbn and vbp in the window after the enable (rst), drove vbn and
vbp from flipped voltage followers with 2 pF, held the replica's output at vcm with its own small
loop, cut the tail and sinks at their drains, and gave the boosters three times the current with
half-size dummies on their hold switches. The figure rose to 56 ns in cycle 2 at tt. The waveforms
show why: the presets pass the charge of the floating sources onto vbn (xnp falls from 484 mV to
160 mV, vbn is pulled from 237 mV to 210 mV), and the followers ring with 2 pF on their outputs
(vbn goes from 201 mV to 251 mV over 20 ns).

Attempt 6: no presets, decoupled references, drain switches
------------------------------------------------------------

We took the presets out, went back to cascode stacks for vbn and vbp with 8 pF each, and drew the
booster pairs with less gate (8/1 and 6/1). The sinks at the drain kicked the held CMFB line up by
26 mV at wake (at the foot they kick it down by 53 mV), which left the output common mode 55 to 75 mV
below vcm. Two thirds of the sinks are now switched at the drain and one third at the foot, and the
kick on hcm is gone. With wider hold switches (4 um) the main cascode gates follow their held lines
closely. The figure was 37 ns in cycle 1 and 29 ns in cycle 2 at tt.

Attempt 7: folding sources switched at the drain
------------------------------------------------

pbias sat 17 mV higher while the opamp was on than while it was off (643 mV against 660 mV at tt),
because the folding sources, switched at the top, kick it at each edge and the bias generator takes
about 200 ns to bring it back. vbp and the held PMOS cascode level followed it through the whole
amplify phase. With the sources switched at their drains the kick fell under 1 mV, and the figure
was 7.2 to 7.7 ns in cycles 2 and 3 at tt and 18.7 ns in cycle 1. A small capacitor from en onto
each NMOS booster output, meant to put back the gate charge of the cascode, made it worse (8.2 ns)
and was taken out, and so were clamps on the booster mirror nodes while off (8.4 ns).

Attempt 8: longer folding sources for gain
------------------------------------------

The residue error missed at ss_hot after attempt 7 (1.41 mV), because the folding node's conductance
set most of the output conductance. Sources of 12/1 um in place of 4.5/0.5 raise the loop gain by
5 dB, but their gate is four times larger, and switched at the drain they kick pbias down by 13 mV.
Two thirds of them are switched at the drain and one third at the top, so that the kicks cancel to
a few mV. The figure is 7.4 to 8.2 ns in cycles 2 and 3 at tt and 21 ns in cycle 1.

Attempt 9: outputs held at vcm while off
----------------------------------------

The outputs were reset only from the enable to phi2 rising and floated through the rest of the off
phase, following the input through the open flip switches. The off state of every inner node then
depended on the last input, and the replica lines carried a different kick in every cycle. With the
outputs held at vcm whenever phi2 is low (see the note on outputs floating while off), the copy of the
bench gave 8.7 ns in the first cycle at tt and 6.2 to 6.7 ns in the next two.

State after attempt 9
---------------------

In the clean-clone CI run on commit cfe65b8, on the extracted opamp, the figure is 12.4 ns at tt, 11.1 ns
at ss_cold, 30.5 ns at ff_cold and 30.7 ns at ss_hot, and 11.6 to 13.8 ns over ten mismatch samples
at tt. The schematic gave 8.7, 8.9, 38.4 and 30.4 ns. The wake deck now limits its step to 0.1 ns
in place of 0.05 ns, which moved the tt figure from 12.52 to 12.42 ns and halved its run time. The supply
current and the CMFB control meet their bands within about 2.2 ns and the PMOS booster outputs within
about 5.3 ns at tt. The NMOS booster outputs are last: at the release they are 15 to 20 mV from their
final level over the corners. As xnp falls from about 480 mV to 215 mV at the enable, the cascode
gate charge still pulls the held line down by a few mV with 20 pF of MOS gate on it, and at phi2
rising the flip, the next stage's capacitors and the end of the output reset kick the outputs, so
the cascode currents and the booster outputs move by tens of mV and settle with the boosters' own
time constant, which is longest at ss_hot and ff_cold.

Three ways remain that we have not tried: boosters fast enough to settle a phi2 kick within 3 ns
(about twice their present current), smaller switch charge at phi2 (the flip and reset switches are
sized for ss_cold), or a charge-cancelling device that tracks the cascode's gate charge over corners.

Judged from a defined start
---------------------------

From commit 2f47cb4 on, the bench starts its floating plates from their zero-residue levels, judges
hcm, vbn and vbp as well, interpolates each line's entry into its band and ends after the fifth
on-phase, so it judges five wakes (the note on the first cycle). In the clean-clone run on that
commit the figure is 12.4 ns at tt, 13.2 ns at ss_hot, 11.9 ns at ss_cold and 35.2 ns at ff_cold.
The first wake is the slowest at every corner. At ff_cold it comes from vbn and the NMOS booster
outputs, which follow the slow shift of the bias lines between the off and on phases. The later wakes take 9.1 to 12.3 ns, set by the NMOS booster outputs as described above.

What the waveforms of commit 823adb1 show
-----------------------------------------

We ran the wake deck of commit 823adb1 on the schematic at tt and ff_cold with ``signoff sim
--schematic`` and then again by hand with the booster, bias and cascode nodes saved, 1002 ns each.

- The NMOS booster is still off when its hold opens (V1 in the design review). Its mirror gate is
  clamped to 0 V while off, and the falling enb pulls it to -220 mV through the clamp at tt. At
  ff_cold it reaches 800 mV only 2.5 ns after the enable, against 885 mV on, so the output device
  cannot sink at the release. The cascode gate then overshoots to 833 mV against 792 mV at ff_cold
  and to 894 mV against 830 mV at tt, 3 to 3.5 ns after the enable. The PMOS booster's mirror gate
  sits at 1.54 V (ff_cold) and 1.79 V (tt) while off, against 1.15 and 1.08 V on.
- pbias is kicked up by 7 to 9 mV at every enable (656.4 to 662.9 mV in the second cycle at
  ff_cold) and falls back through the off phase. ncas and vbn follow it. From the DC off state
  ncas slides from 972.6 to 959.9 mV over the first on-phase at ff_cold and vbn from 201.1 to
  194.1 mV, which is the 35.2 ns first wake (V6 and V13). The kick is the gate charge of the
  switched folding sources and of the booster tails, all on pbias.

Attempt 10: booster mirrors cut at their feet
---------------------------------------------

We removed the clamp and cut boost_n's mirror at its foot and boost_p's at its top, with the same
switches always on in the replica's copies. On the schematic the wake fell from 8.6 to 6.0 ns at
tt, and the later wakes took 3.4 to 4.5 ns at tt and 2.1 to 3.9 ns at ff_cold. The first wake at
ff_cold was still 39.1 ns, set by vbn. The saved nodes showed that an open mirror does not keep its
gate at the on level: the pair, whose tail floats while off, charges boost_n's mirror gate up to
the tail level (1.44 V at tt) and pulls boost_p's down to it (0.72 V).

Attempt 11: local bias lines and held mirror gates
--------------------------------------------------

- The tail and folding sources of prop_fc and the tails of each booster take their gates from
  local copies of nbias and pbias. Each copy is connected to its master only while the opamp is
  off, through a small switch on enb, and carries 8 pF (prop_fc) or 2.5 pF of MIM and 10 pF of
  MOS gate (boosters). While on it floats, so the charge that the wake puts on it comes back at
  the power-off and never reaches the master lines, which the replica and the references share.
  A long device in parallel ties each copy to its master for the operating point and under
  test_hold. We first tried this on copies of the deck, with copies of 8 to 60 pF, and found that
  the master lines stayed within about 1 mV.
- Each booster's mirror gate is held at the replica booster's mirror level while off, through a
  small transmission gate on enb.
- hcm carries 21 pF of MOS gate beside its MIM, because the sinks kick cmc down by 7 to 10 mV at
  every wake while it is still tied to hcm.

On the schematic (``signoff sim --schematic``, commit 41e4068) the wake is 6.1 ns at tt, 6.4 ns at
ss_hot, 5.9 ns at ss_cold and 6.3 ns at ff_cold, each set by the first wake, and the later wakes
take 3.8 to 5.4 ns. The master lines move by less than 1.3 mV at ff_cold (pbias 658.4 to
660.6 mV over five cycles), and at ff_cold the local copies step by +2.1 mV (nbias copy of
prop_fc), +2.9 to +5.3 mV (its pbias copy), +5.0 to +5.9 mV (boost_n) and -3.3 to -3.9 mV
(boost_p) at each wake and are back at the power-off. The NMOS booster outputs are now the last
line at every corner.

Attempt 12: trials that were not kept
-------------------------------------

Each trial below was a change to a copy of the attempt 11 schematic deck at tt, and some at
ff_cold, with more nodes saved. None was taken into the circuits.

- Booster holds released at the enable instead of at phi2: the later wakes at tt rose to 5.5 ns,
  and the first wake at ff_cold to 10.6 ns.
- Mirror gates held until phi2 instead of until the enable: 5.6 ns at tt against 6.1 ns, with the
  PMOS booster outputs slower (2.0 to 3.3 ns against 1.3 to 2.1 ns). The booster's own mirror then
  loads the replica's mirror node in the window, so we kept the release at the enable.
- Output-reset PMOS devices narrowed from 26 to 11 or 5 um: the outputs' jump at phi2 fell from
  24 to 11 mV, but the NMOS booster outputs settled no faster.
- boost_n at twice its current: 4.1 to 4.6 ns at tt, but 9.3 ns for the first wake at ff_cold,
  against 6.4 ns.

Attempt 11 in the clean-clone run, and why it was taken out
-----------------------------------------------------------

The clean-clone ``.ci/run`` on commit ea2602b (attempt 11) gave a wake of 8.55 to 10.18 ns over the
four corners and 8.66 to 10.28 ns over the ten mismatch samples, extracted. It failed two rows that
had been met: startup_function read 20.48 LSB at ss_cold and startup_function_slow 89.63 LSB at tt.
In the slow run at tt the bias lines at the three conversions were far off (pbias 0.80 to 0.74 V,
ncas 0.71 to 0.78 V, vbn 25 to 48 mV). The local copies follow their capacitors through the supply
ramp while their refresh switches and ties are off, and the charge that they hold when the clocks
start goes into the master lines at the first refresh. Two trials followed, on the same benches:

- Ties 2 um long in place of 8 um: the slow ramp passed at tt and ss_cold (0.245 and 0.198 LSB), the
  fast ramp still failed at ss_cold (10.27 LSB, with pbias at 0.34 to 0.40 V and hgp at 0.63 to
  0.65 V at the conversions). The wake moved by less than 0.15 ns.
- The same with the replica's 8 pF kept on each master line as well: the fast ramp failed at ss_cold,
  ss_hot and ff_cold (101 to 121 LSB).

Why the fast ramp fails at ss_cold has not been read from its waveforms, so the charge dump is a
guess for that case. The repair was taken out again, and the circuits are those of commit 823adb1.

Attempt 13: a defined start for the local bias copies
-----------------------------------------------------

We put the design of commit 41e4068 back and read the failed start-up decks on the schematic
(``signoff sim --schematic``, then the same decks with the bias generator, the copies and the held
lines saved).

- Slow ramp at tt. The clocks stand still through the ramp with phi1e low, so the opamp is enabled
  and the copies are cut off from their masters except through the 8 um ties. At 9.99 us the pbias
  copy of prop_fc sits at 1.049 V against 0.691 V on pbias, and the nbias copy at 0.580 V against
  0.719 V. The first refreshes after the clocks start pull pbias up to 0.868 V within 100 ns, ncas
  falls from 0.905 to 0.72 V, and nbias rises to 0.92 V as its cascodes starve. At the conversions
  vbn is 33 to 83 mV.
- Fast ramp at ss_cold. The copies follow pbias down within two cycles, but they load nbias, which
  reaches 0.39 V at 700 ns against 0.55 V in commit 823adb1, so pcas comes down later and ncas
  comes up near 2.0 us against 1.5 us. At the conversions hgn is 0.23 to 0.73 V against 0.94 V.
- The copies hold about 25 pF on each master line and start on the far side of their levels. The
  master lines are diode nodes fed by 5 to 10 uA, which cannot move that charge in the microsecond
  before the conversions. With 2 um ties and a second kick on pcas, the six start-up runs of that
  trial read 17 to 90 LSB, with pbias up to 0.99 V and ncas down to 0.62 V at the conversions.

The repair holds each copy on its master through start-up. A detector in the replica (a 0.42/4 um
PMOS load against a 1/1 um NMOS on ncas) keeps a start line high until ncas is up, and a 1/0.15 um
switch on that line sits beside each refresh switch. The bias generator's kick also lifts nbias
through an NMOS follower, so that nbias no longer waits on iref alone with the copies attached.
With a 0.42/20 um load the start-up rows read 0.011 to 0.029 LSB on the schematic at all four
corners and on both ramps (``signoff sim --schematic``). The drawn load is 0.42/4 um, because the
20 um channel left its far diffusion beyond the latch-up tap distance. Its clean-clone ``.ci/run`` was green apart
from the two wake rows, with the start-up rows at 0.182 to 0.296 LSB extracted, the wake at 8.71 to
10.1 ns over the corners and 8.87 to 10.2 ns over the mismatch samples.

Attempt 14: the NMOS booster
----------------------------

In commit 1bf6508 the NMOS booster outputs set the figure at every corner (8.1 to 9.3 ns at tt,
extracted). Each trial below changed copies of the wake decks at tt and ff_cold on the schematic.

- boost_n at twice its current, pair included: 4.0 to 4.7 ns at tt, but the first wake at ff_cold
  took 18.9 ns, with vbn out of its band until 17.5 ns. The next trial differs only in the pair's
  width and leaves vbn alone, so the larger pair's gate charge, taken from vbn, is the cause.
- Tail, switch and mirror doubled, pair kept, and the replica's booster scaled with them: 3.9 to
  5.2 ns at tt and a first wake of 8.2 ns at ff_cold, set by the booster outputs. pbias rose from
  659.6 to 663.6 mV over that first on-phase. The 2 um ties pass the copies' kicks into the master.
- The same with 8 um ties: 4.0 to 5.1 ns at tt and 1.9 to 5.7 ns at ff_cold. Extracted, 7.05 ns at
  tt, 7.79 ns at ss_hot, 6.97 ns at ss_cold and 6.75 ns at ff_cold. The saved nodes at tt show why
  the outputs still start 6 mV (schematic) to 10 mV (extracted) from their on level: the booster's
  pbias copy is 11 mV above pbias while on, because the top switch moves the tail's source by 0.3 V
  at every wake. The booster's mirror then sits at 0.905 V against the replica's 0.949 V, and the
  replica holds its own cascode source 8 mV below vbn while the opamp holds its own 1 mV above.

We kept the last trial and moved boost_n's switch to the tail's drain, as in prop_fc, with the pair
and mirror drawn in fingers of the replica's widths. The copy now moves by -5.5 mV at the wake, and
on the schematic at tt the NMOS booster outputs start within 2 mV of their on level (7 mV
extracted). On the schematic (commit 41cfc67)
the wake is 2.26 ns at tt, 5.26 ns at ss_hot and 3.71 ns at ff_cold, and extracted it is 6.05 ns at
tt, 5.18 ns at ss_hot, 5.31 ns at ss_cold and 6.10 ns at ff_cold (``signoff sim``). The boost and
replica loops keep 71.8 and 82.9 degrees or more.

These trials on boost_p were not kept:

- The switch at its tail's drain with pair and tail in the replica's widths: the PMOS booster outputs
  took 3.3 to 5.1 ns at tt against 1.3 to 2.1 ns.
- Twice the current, switch at the foot: 4.2 ns at tt in the later cycles and 5.7 ns at ss_hot in
  every cycle.
- Hold switches twice as wide: the PMOS booster outputs took 5.3 to 5.5 ns at ss_hot against 2.1
  to 5.3 ns.

Attempt 15: the boosters' inner nodes, their window, and the replica's share
---------------------------------------------------------------------------

We read the extracted wake decks of commit 41cfc67 at tt and ss_hot again, rerun with the booster
nodes saved. Each trial below changed copies of those decks, or of the schematic decks, unless it
names a commit.

- The folding node. A trickle into fp and fn from a 0.42/1 um device on the folding sources' gate
  line (1.67 uA for both while off, from the wake bench's off current at tt),
  set fp to 1.308 V in the DC off state against 1.107 V without it, and to 1.316 V after a 100 ns
  off phase. So fp does sink through the held cascode while off, as the previous note guessed. Alone
  the trickle did not help: the first wake at tt took 6.71 ns, with pgp falling 9 mV below its on
  level after phi2.
- The NMOS booster at ss_hot, second wake. Its mirror foot had floated up to 0.559 V while off and
  its tail down to 1.086 V (on: 0.014 V and 1.560 V). At the enable the foot is pulled to vss: the
  mirror gate fell from 0.990 to 0.811 V and ngp from 0.889 to 0.842 V. The tail took about 3.5 ns to
  reach its level, and the mirror gate was within 2 mV of its on level only 3.5 ns after the enable.
- Both boosters enabled at phi2 instead of at the enable: 9.2 ns at tt and 10.6 ns at ss_hot,
  extracted. The boosters need the window before phi2.

The first repair cuts each booster branch at its drains: the pair's and the mirror's, with the tail
held at the replica booster's tail through a 0.42 um switch while off and the mirror's source on its
rail. The replica's boosters get the same switches, always on. On the schematic the NMOS booster
outputs then settled by phi2 at every corner (2.07 to 2.29 ns). The PMOS booster outputs took up
to 5.9 ns at tt and 6.3 ns at ss_hot: with its inner nodes at their on levels, the PMOS booster drove
its held output about 36 mV above the hold before phi2 at tt and ss_hot, because fp is still below
vbp then.

- The pair's sense gate switched to vbp until phi2: in both boosters, 2.2 to 2.7 ns on the schematic
  but 6.5 ns at ss_hot. In the PMOS booster alone, with its hold switches twice as wide, 2.2 to
  4.3 ns on the schematic but 6.5 to 7.3 ns extracted. The drawn wiring puts 4.5 fF of holdb on that
  gate, and at phi2 the gate jumped from 1.515 to 1.617 V at tt.
- The same booster's output branch steered onto its mirror's diode from the enable to phi2, through
  two series switches, with its output drain switches following the hold. The booster then wakes
  whole without driving the held output, and at phi2 takes over from a balanced start. We kept this,
  with the PMOS booster's pair and tail in the replica's finger widths, its hold switches twice as
  wide, and the trickle on fp and fn. Extracted (``signoff sim``): 4.48 ns at tt, 7.25 ns at
  ss_hot, 4.15 ns at ss_cold, 2.36 ns at ff_cold, and 3.30 to 9.75 ns over the ten mismatch
  samples.
- Not kept: the same steering in the NMOS booster (ngp took 3.0 to 3.7 ns on the schematic, against
  1.1 to 3.2 ns), the NMOS booster's hold switches twice as wide (5.1 to 7.5 ns at ss_hot,
  extracted), and the PMOS booster at twice its current (4.6 ns at ss_hot and up to 3.75 ns at
  ff_cold on the schematic, against 4.0 and 2.3 ns).

At ss_hot the held PMOS cascode gate was then 5.3 mV below the opamp's on level (hgp 0.9418 V
against pgp 0.9471 V), and at tt the release error of pgp was 6.2 mV. The local bias copies carry
their kicks through the on phase (at ss_hot the prop_fc copies sit 1.9 mV above pbias and 3.8 mV
above nbias), but moving the replica's source and tail gates by those amounts, through sources in
the deck, made the wake 6.6 ns at tt and 7.7 ns at ss_hot. Moving them the other way, so that the replica's folding
current rises by about 5 %, made it 2.26 ns at tt, 4.54 ns at ss_hot, 2.16 ns at ss_cold and
3.65 ns at ff_cold. The replica's share of the folding current is therefore short by a few percent
of the opamp's. What makes it short has not been shown by a run. We set the replica's folding
current about 5 % above its share with a 0.42/1.4 um trim source beside its source and its tail
0.52 um long. The held PMOS cascode gate then starts 2.3 to 10.7 mV from its on level, the NMOS ones
5.3 to 9.2 mV and the CMFB control 4.9 to 10.8 mV, and all of them are inside their bands 2.9 to
4.2 ns after the enable.

Where it stands
---------------

The circuits are those of commit 0368680 (attempt 15). In the clean-clone run on commit 4f47ac5,
which carries them, the wake row is met: 3.42 ns at tt, 2.90 ns at ss_hot, 2.87 ns at ss_cold and
4.16 ns at ff_cold on the extracted opamp. On the schematic (``signoff sim --schematic``) it is 3.18,
2.30, 2.79 and 3.35 ns, so the drawn opamp is within 0.81 ns of its
schematic at every corner. The first wake is still the slowest at tt (3.42 ns against 2.31 to
2.32 ns later, set by the CMFB control) and at ff_cold (4.16 ns against 3.59 to 3.65 ns), set there by the PMOS booster
outputs. Every held line drifts by at most 0.83 mV between cycles. The aim of 3 ns at tt is not
reached.

The wake over the ten mismatch samples at tt is 3.95 to 6.43 ns in that run, and three samples miss
5 ns. Their
release errors reach 26.9 mV on pgp, 19.5 mV on ngp and 15.0 mV on the CMFB control, against at most
10.8 mV at the four corners without mismatch. The held levels come from the replica, a 1/26 copy of
one half, and from the replica boosters, a third of one booster half each, so every mismatch between
a replica and its twin moves a held level away from its on level. That these release errors set the
figure of the missing samples is our reading of the release lines; no run has saved their
waveforms, so it is a guess. Larger replica devices, or boosters fast enough to settle 25 mV within 2 ns
after phi2, are the ways left; neither has been tried. The trim of the replica's folding current
is set from the four corners and has no cause shown by a run.

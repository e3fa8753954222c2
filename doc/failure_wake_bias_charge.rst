Wake time
=========

The wake figure is the later of the prop_fc supply current within 5 % of its on value and every held
line (the CMFB control and the four booster outputs) within 5 mV of its final level. It is still
missed. Nine attempts are recorded here, each measured on the schematic by the wake bench or by a
copy of it that saves more nodes and runs 2.5 to 3.5 cycles at tt outside CI.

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

Where it stands
---------------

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

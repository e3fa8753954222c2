Design review
=============

The stage plan went through a review before any circuit was drawn, by reviewers who had no part in
it and saw only the requirements and the plan. A second reading of the plan later added three cases
(S1 to S3). Each row gives the failing case, its severity, the fix in this project and the test or run
that checks it. Figures quoted come from the schematic runs named in ``README.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Regular 1.8 V switches passing 0.9 V are nearly off at ss_cold (67 kOhm for a 4/0.15 NMOS), so the
       top plates never recover after a full-scale step.
     - high
     - Every switch on vcm or the signal is an nfet_01v8_lvt and pfet_01v8_lvt transmission gate, sized at
       ss_cold for a sampling time constant under 1 ns.
     - ``switch`` bench at every corner (on-resistance from 0.6 to 1.2 V), ``stage`` bench at ss_cold.
   * - R2
     - Switching bias lines at wake takes charge from held lines, which then recover in microseconds.
     - high
     - No bias line is switched. The tail and sinks of prop_fc are cut at their feet, its folding sources
       at the top, and the booster tails by series switches. Each held line has a hold capacitor of about
       2 pF in the replica, and nbias and pbias carry 8 pF each.
     - ``wake`` bench, whose figure includes the held lines.
   * - R3
     - The CMFB control node parked at a rail shifts the output common mode at wake.
     - high
     - The sink gates are held at the replica level (hcm) while off and released at phi2 rising. The
       sense capacitors are held between vcm and hcm.
     - ``wake`` bench (held lines), ``stage`` bench at ss_cold.
   * - R4
     - .ac and .noise have no operating point, because the CMFB and Cf carry no DC.
     - high
     - Bench-only, noiseless 1 GOhm paths across each Cf and across each sense capacitor in series with
       its held voltage. The AC benches print the output operating point and stop when an output is more
       than 10 mV from vcm.
     - ``loop``, ``boost`` and ``noise`` benches.
   * - R5
     - No supply edge lands near the sampling instant.
     - high
     - Landings at 0.5 ns after phi2 rises, at 10, 50 and 90 % of the phase, and 3 ns and 1 ns before phi2e
       falls, each rising and falling.
     - ``supply`` bench.
   * - R6
     - A model with noise cannot agree with a silent transistor transient within 0.5 mV.
     - high
     - The model noise is switched by a parameter. It is off in the model bench and on, sized from the
       noise simulation at the same corner, in the pipeline bench.
     - ``model`` bench (model_agreement, model_residue_error) and ``pipeline`` bench (pipeline_sndr).
   * - R7
     - With test_hold high the passive CMFB has no reset, so the held-on common mode drifts.
     - medium
     - With test_hold high the sense capacitors stay on the outputs and a refresh pair runs as a
       conventional switched-capacitor CMFB on phi1 and phi2. The output reset is off in that mode.
     - ``power`` bench prints the held-on output common mode (``hold_cm_mv``).
   * - R8
     - Decisions reset at phi1 rising cannot be captured by the test register.
     - medium
     - Each cdcomp holds its decision in a latch until the next evaluation.
     - ``stage`` bench reads the decisions 2 ns before phi2 falls. The sequencer captures them at phi1
       rising, and its testbench around the model checks every step's register field
       (sequencer_bench); the model holds its decisions over the same window.
   * - R9
     - A wake time from supply current alone misses a held line that settles late.
     - medium
     - Wake time is the later of the supply current within 5 % of its on value and every held line within
       5 mV of its final level.
     - ``wake`` bench and ``benches/measure.py``.
   * - S1
     - With the outputs reset to vcm while off, the PMOS folding sources keep about 320 uA flowing into vcm,
       so the opamp is not off.
     - high
     - Every branch of prop_fc is cut while off: the tail at its drain, the sinks and folding sources
       at their drains, feet or tops (see W8), so no branch conducts. With every branch cut, the outputs
       can stay reset to vcm whenever phi2 is low, which keeps the off state independent of the last
       residue (see the note on outputs floating while off).
     - Own row ``off_current`` on the ``wake`` bench: prop_fc and its boosters draw at most 5 uA while
       off, at every corner.
   * - S2
     - No transistor bench drives the forced codes, so swapped force pins pass every row.
     - medium
     - The decode maps the illegal (hi, lo) = (1, 0) to code 0, so a swap cannot short the references. The
       held-on run forces -1, 0 and +1 with a zero input.
     - Own row ``forced_codes`` on the ``power`` bench: each forced residue within 5 mV of -D Vref.
   * - S3
     - Each supply landing meets one input only, so the worst residue (near +-0.6 V) may never meet the
       latest landing.
     - medium
     - Every landing and polarity is run with the residue near +0.6 V and again near -0.6 V (24 cycles).
     - ``supply`` bench.

Review of the landed stage and of the wake repair
-------------------------------------------------

The landed stage was run again and its waveforms read, which gave findings W1 to W5 and three more
(F3 to F5). A reader who had no part in the plan then added W6 to W9. Figures are from the schematic
and extracted runs named in ``README.md`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - While off the cascode sources float 200 mV or more from their levels, so every booster swings
       at wake.
     - high
     - Presets to vbn and vbp in the window after the enable were built and measured. They moved the
       charge of the floating nodes onto the references and made the wake worse (56 ns), so they were
       taken out. The boosters now settle from the held levels alone, which needed the kicks of W2,
       W3 and W8 removed. The note on wake time keeps the runs.
     - ``wake`` bench at every corner, and its release errors.
   * - W2
     - The booster references have no charge budget.
     - high
     - vbn and vbp are cascode stacks with 8 pF each, and the booster pairs are drawn small (8/1 and
       6/1), so the pairs' gate charge moves the references by under 2 mV. Flipped voltage followers
       were tried and rang with their decoupling.
     - ``wake`` bench.
   * - W3
     - The held PMOS cascode level is 15 mV off, because the replica's output sits at its sink level.
     - medium
     - The replica's output is held at vcm by its own small loop (replica_amp_cm), and every device
       is written as ``m`` copies of its replica twin, so the held levels match the opamp's within 2 mV
       in the loop bench at tt.
     - ``replica`` bench (three loops), ``loop`` bench operating point.
   * - W4
     - The boosters are slower than the amplify loop.
     - high
     - The boosters run at about 24 uA (NMOS) and 49 uA (PMOS) a side with kit capacitors for
       compensation and cross unity at 77 to 97 MHz against a 36 MHz amplify loop at tt.
     - ``boost`` and ``loop`` benches.
   * - W5
     - The amplify loop is slower than the plan, with no room for extraction.
     - high
     - prop_fc is 26/16 of its former size, with 1 um folding sources for gain. The loop crosses unity
       at 37 MHz at tt and 29 MHz at ss_hot on the schematic.
     - ``loop`` bench; ``residue_error`` extracted at every corner.
   * - W6
     - Presets closed while off make a DC path through the cascodes.
     - high
     - No presets are left (W1).
     - ``off_current`` row on the ``wake`` bench.
   * - W7
     - A booster output released at phi2 rising has about 3 ns to settle.
     - high
     - Presets and booster holds release together at phi2. The held lines carry half-size dummies on
       4 um hold switches, the NMOS cascode and PMOS cascode lines carry about 20 pF of MOS gate each,
       and the NMOS booster mirror is clamped while off so that it does not pull its line down. The
       wake bench prints each held line's error at release.
     - ``wake`` bench, ``release_*_mv`` figures.
   * - W8
     - The plan named both foot switches only and switches at the top of the folding sources.
     - medium
     - Measured kicks decided each switch. The tail is switched at its drain. Two thirds of the sinks
       are switched at the drain and one third at the foot, and two thirds of the folding sources at
       the drain and one third at the top, so that the kicks on the CMFB line and on pbias cancel.
     - ``wake`` bench, ``off_current`` row.
   * - W9
     - Once drawn, rows that the specification judges on the schematic lose their schematic figure, and
       the children's wire loads break LVS.
     - medium
     - The children have no wire loads. Every bench that can takes prop_amp and runs the extracted
       opamp. The boost and replica benches take the children and carry the wiring of the extraction
       on the nets they break. ``README.md`` keeps the last schematic figure beside the extracted one.
     - Each row's view in signoff's table; the two columns in ``README.md``.
   * - F3
     - Ideal capacitors inside the IP (booster compensation, replica hold estimates).
     - medium
     - Compensation is kit MIM capacitance. The estimates are gone; the extraction gives the wiring.
     - LVS of prop_amp, which refuses ideal elements.
   * - F4
     - Simulation output was committed under build/.
     - low
     - Removed; build/ is ignored.
     - Reading ``git ls-files build``.
   * - F5
     - The output common mode ends the phase 29 to 37 mV above vcm, which costs swing at 1.71 V.
     - medium
     - The sink kick on the CMFB line is cancelled (W8) and the replica output sits at vcm (W3). The
       stage bench prints the common mode at the residue read time.
     - ``stage.out_cm_mv``.

Review of the drawn stage
-------------------------

The stage was run again on its extracted opamp, its waveforms read and its netlists and benches
checked against the plan, which gave V1 to V7. A reader who had no part in the plan then added V8 to
V12, and the wake bench read again on the repaired benches gave V13. The rows below are those that
the benches carry. V11 belongs to the drawing of the signal path. Figures are extracted and come from
the runs that ``README.md`` and the notes on the read point, the first cycle, the tolerance check
and wake time name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The NMOS booster is still off when its hold releases: its mirror gate is clamped to vss while
       off, so the output device cannot sink at the release and the cascode gate overshoots by 40 to
       60 mV (schematic, tt and ff_cold).
     - high
     - Fixed. boost_n's mirror is cut at its foot and boost_p's at its top, and each mirror gate is
       held at the replica booster's mirror level while off. boost_n runs at twice its current with
       its switch at the tail's drain. Since attempt 15 both boosters are cut at their pair's and
       mirror's drains while off, with the tail held at the replica booster's tail and the mirror's
       source on its rail, so the mirror sinks its own current from the first instant.
     - ``wake`` bench at every corner, extracted, ``release_ngp_mv``; the note on wake time,
       attempts 10 to 15; clean-clone run on commit 4f47ac5.
   * - V2
     - The first cycle of every bench starts from the DC solution, which leaves the summing nodes and
       bottom plates of both networks at 0.13 V (wake bench, ss_hot), so the first wake read 30.75 ns.
     - high
     - The floating plates of both networks and of the next stage's comparators start from their
       zero-residue levels by ``.ic`` in ``benches/stage_fixture.sp`` and ``benches/wake.sp``. The
       first wake at ss_hot is now 13.19 ns. At ff_cold it is still 35.2 ns, set by vbn, which follows
       the bias lines' shift between the off and on phases (V6), as the note on the first cycle shows.
     - ``wake`` bench (``first_time_ns``); the stage, supply, power, start-up and model decks share the
       fixture.
   * - V3
     - The residue is read from the outputs before the next stage samples it, on a claim that no run
       showed.
     - medium
     - ``benches/measure.py`` reads the differential voltage across the next stage's capacitors at
       198.35 ns, between its top-plate and bottom-plate edges, and the power bench reads its forced
       codes there too. On the reference decks the worst residue error moved from 0.652 to 0.686 mV at
       ff_cold and the supply figure from 1.849 to 1.633 mV at ss_hot. Both rows keep their margin.
     - ``stage``, ``supply``, ``startup_stage`` and ``startup_stage_slow`` benches, ``power.forced_error_mv``;
       the note on the read point.
   * - V4
     - The wake figure never judges vbn, vbp or hcm.
     - medium
     - The wake bench writes hcm, vbn and vbp, and every written line is judged. It prints each line's
       error at its release and its drift from cycle to cycle, read 1 ns before each enable edge.
     - ``wake`` bench, ``release_*_mv`` and ``drift_*_mv``.
   * - V5
     - The transient decks run at the default tolerance, so a charge error of the simulator could pass
       for an offset.
     - medium
     - Checked once: the stage bench at tt and ss_hot at ``reltol`` 1e-3 and 1e-4 moved by 0.0015 and
       0.019 mV, and the comparator thresholds at 1e-4 and 1e-5 by 1 mV. Both benches keep their
       tolerances. The model's ramp keeps 1e-4, because at the default 2 of its 24 decisions change.
     - The note on the tolerance check.
   * - V6
     - The bias and replica lines carry the duty cycle: pbias is kicked up by 7 to 9 mV at every
       enable and ncas and vbn follow it, so vbn starts its cycles up to 7 mV apart.
     - medium
     - Fixed. The switched gates sit on local copies of nbias and pbias, refreshed only while off
       and held on their masters until ncas is up, and the bias kick also lifts nbias. In the
       clean-clone run on commit 41cfc67 vbn drifts by at most 0.96 mV between cycles and both
       start-up rows are met (0.179 to 0.298 LSB).
     - ``wake`` bench, ``drift_*`` lines; ``startup_stage`` and ``startup_stage_slow`` benches.
   * - V7
     - CI fails whenever its machine is busy, and on any 2-core machine.
     - high
     - The stage-based decks run on KLU with steps of at most 2 ns, the wake deck steps at most 0.5 ns
       with each band entry interpolated, and the slow start-up holds its clocks until its ramp ends.
       The stage, supply and model benches have time limits of four times their CPU time. No cycle,
       input, landing or sample was dropped. ``make test`` took 117.4 to 124.5 CPU-minutes in five
       clean-clone runs of the same decks alone on the machine, the last on commit 41cfc67 (188 to
       243 before), so the budget is not met with certainty and stays open.
     - The CPU table in the note on CI time; ``.ci/run`` prints the CPU time of
       ``make test``.
   * - V8
     - A bench element that holds the next stage's summing node takes charge that no real next stage
       takes.
     - high
     - Nothing holds these nodes. The 100 MOhm ties to vcm are gone and the initial condition gives
       the DC solution their level.
     - ``stage`` and ``wake`` benches.
   * - V9
     - A tolerance criterion of 0.05 mV cannot be met by a threshold found on a staircase.
     - medium
     - The criterion is 4 % of each row's limit, 2.4 mV for the threshold. The comparator bench's fine
       staircase has 1 mV steps, which is within it, so no bisection was needed.
     - ``comparator`` bench at two tolerances (note on the tolerance check).
   * - V10
     - Successive cheaper decks can each move a figure toward passing.
     - medium
     - Every cheaper deck was compared with one reference, the decks of commit 11b5990 with the next
       stage's plates saved, at each row's deciding corner. The largest move is +0.015 mV of residue
       at ff_cold, under the 0.048 mV criterion.
     - The comparison table in the note on CI time.
   * - V12
     - A warm-up period left out of the wake figure would hide the first wake.
     - medium
     - The wake figure is the worst over every on-phase from the defined start, and the first wake is
       printed on its own line.
     - ``wake.first_time_ns``.
   * - V13
     - The held lines' level depends on how long the opamp was off: from the DC off state vbn sags by
       7 mV over the first on-phase at ff_cold, so the first wake reads 35.2 ns.
     - high
     - Fixed for the corners. vbn and the bias copies were repaired with V1 and V6. The folding
       nodes, which sank to 1.107 V from the DC off state against 1.28 V after a 100 ns off phase,
       now take a trickle of about 0.8 uA that holds them near 1.31 V after any off time, and the PMOS
       booster wakes with its output branch on its mirror diode until phi2 (the note on wake time,
       attempt 15). The first wake
       is 3.42 ns at tt, 2.90 ns at ss_hot, 2.17 ns at ss_cold and 4.16 ns at ff_cold, extracted,
       and every held line drifts by at most 0.83 mV between cycles. Over mismatch the wake is still
       missed (``wake_mismatch``, pending).
     - ``wake.first_time_ns``, ``drift_*`` and the ``release_*`` lines at every corner; clean-clone
       run on commit 4f47ac5.

Review of the woken opamp
-------------------------

The stage of commit 685f807 was run from a clean clone and the wake bench at tt and at three
mismatch samples read again with the booster, replica and held nodes saved, which gave V14 to V16. A
reader who had no part in the plan then read the held-level budget and the later sections of the
plan and added V17 to V21. V17 to V20 belong to rate-scaled duty cycling, which is not built yet, and
come with it. Figures are extracted unless a row says otherwise and come from the ``signoff sim``
runs that the notes on wake time and on the opamp's halves name, each of which the closing
clean-clone run on 50b0aec repeats with the same figures (the residue at tt, 0.0573 mV extracted,
is a row of that run; its schematic figure, 0.0559 mV, is not).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V14
     - The drawn opamp adds a residue offset ten times its schematic's: 0.546 mV against 0.050 mV at
       tt, with pgp carrying 188 fF against 161 fF on pgn and enb coupling unequally into the twins.
     - high
     - Fixed. Every common-centroid row is a mirror image with the twins exchanged, twin tracks
       cross at the axis, twin capacitors sit level and every trunk reaches as far as its mirror
       image. Every twin pair now differs by at most 0.6 fF in total and in its coupling to any
       switching line, vcm or supply.
     - ``stage`` bench at tt, extracted and ``--schematic``; the pair table of the note on the
       opamp's halves (``layout/pair_capacitance.py``).
   * - V15
     - The held PMOS cascode level is set off its on level to cancel the kick of the enable window.
     - medium
     - Partly fixed. The cause is read from the waveforms and named beside the trim in the
       replica: fp rises by 0.2 V in the window and lifts pgp about 9 mV above hgp and hgp by about
       4 mV. The opening PMOS hold's 7 mV jump at phi2 is removed at its source by a full-size dummy,
       and the replica's PMOS cascode one unit over its share sets hgp for a pgp released without it
       (attempt 18 of the note on wake time). The window's kick itself was not reduced, and the
       release errors without mismatch are 1.3 to 8.9 mV (pgp), 5.3 to 8.8 mV (ngp) and 4.9 to
       10.5 mV (cmc) over the corners against the planned 4 mV. The bench prints each line's gap to
       its hold level.
     - ``wake`` bench at every corner, ``release_*`` and ``gap_*`` lines.
   * - V16
     - The replica boosters' single-finger offsets set the wake over mismatch.
     - high
     - Fixed as planned. The replica boosters are three branches of three fingers in series of the
       boosters' finger size, and the replica half is four units of each device. The spread of the
       replica boosters' offsets fell from 6.2 and 5.0 mV to 1.9 and 2.9 mV over the ten samples, and
       the wake over mismatch from 3.95 to 6.43 ns to 2.54 to 5.63 ns. With attempt 18 (V15, V21) it is
       3.04 to 4.45 ns, all ten samples within 5 ns.
     - ``wake_mismatch`` over ten samples at tt; the budget table of the note on wake time.
   * - V21
     - The opamp's own boosters use up the held-level budget.
     - medium
     - Partly fixed. Their offsets spread by 3.5 mV (PMOS) and 5.0 mV (NMOS) over the ten samples of
       attempt 16 and were the largest parts. A faster PMOS booster (attempt 17 of the note on wake
       time) carried pgp past its level, on the PMOS hold's jump at phi2 and the mirror's lag, and a
       regular PMOS mirror, better matched, leaves the pair in triode at ss_cold. With the jump
       removed, boost_p at four fingers a device (60 uA) settles a released line fast enough that
       wake_mismatch is met (attempt 18); by area its offset should shrink by the square root of
       four thirds, which was not read per sample. The pgp gap spreads by 3.0 mV over the ten
       samples and the ngp gap by 10.4 mV, so three sigma of ngp is still over the 14 mV budget;
       boost_n was not grown.
     - ``wake_mismatch`` and ``boost`` at every corner; the budget section of the note on wake time.
   * - V22
     - The start-up rows and the pd pin imply valid first conversions after power-up or standby.
     - medium
     - Both rows name the cycles they judge. The pd pin's datasheet entry counts the failing
       conversions.
     - ``startup_stage`` benches, standby runs outside CI.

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
     - The model noise must be switchable and off for the agreement row.
     - Not built yet: the model and pipeline benches are pending.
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
     - ``stage`` bench reads the decisions 2 ns before phi2 falls; the sequencer bench is pending.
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
     - The folding sources are cut at the top as well as the tail and sinks at the foot, so no branch
       conducts while off and the inner nodes float near their levels. The outputs are reset to vcm only
       between phi1e falling and phi2 rising, when the opamp is already on.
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

Transient tolerance check
=========================

The residue and the comparator thresholds rest on charge held by floating nodes (the summing nodes,
the next stage's plates and the comparators' top plates), so a charge error of the simulator could
pass for an offset of the circuit. We ran the stage bench and the comparator bench once at the
tolerance that they use and once at a tolerance ten times tighter, and take a figure as independent of
the simulator when it moves by less than 4 % of its row's limit (0.048 mV of residue, 2.4 mV of
threshold).

The stage bench ran with ``signoff sim`` outside CI on the decks of commit 3149159 (KLU, steps of at
most 2 ns, the residue held by the next stage) with the extracted opamp, at the default ``reltol`` of
1e-3 and at 1e-4. The comparator bench ran at its ``reltol`` of 1e-4 and at 1e-5, at nominal
mismatch. The present decks let the step grow to 10 ns, which moved the stage figures by 0.016 mV or
less, and were not run again at the tighter tolerance.

======================================  ==========  ==========  ========  =============
figure                                  used        tighter     move      criterion
======================================  ==========  ==========  ========  =============
stage.error_mv, tt                      0.5491      0.5506      +0.0015   0.048
stage.error_mv, ss_hot                  0.4868      0.5058      +0.0190   0.048
stage.recon_error_lsb, tt               0.2343      0.2349      +0.0006   0.04
stage.recon_error_lsb, ss_hot           0.2077      0.2158      +0.0081   0.04
comparator.threshold_hi_mv, tt          150.5       149.5       -1.0      2.4
comparator.threshold_lo_mv, tt          -150.5      -149.5      +1.0      2.4
comparator.threshold_hi_mv, ss_hot      150.5       149.5       -1.0      2.4
comparator.threshold_lo_mv, ss_hot      -150.5      -149.5      +1.0      2.4
======================================  ==========  ==========  ========  =============

Every figure stays within its criterion, so both benches keep their tolerances. Per cycle, the
residue error at ss_hot moves by 0.014 to 0.019 mV with the sign of the residue, which is the size of
the simulator's charge error at the default tolerance. The nearly constant +0.4 to +0.55 mV that every
cycle carries does not move, so it belongs to the circuit (the drawn wiring's offset, see the note on
the input coupling). The comparator thresholds move by one step of the fine staircase (1 mV).

Decisions within 2 mV of a threshold still change with the tolerance. At ss_hot the inputs of
-0.1515, -0.1485, +0.1485 and +0.1515 V take the codes 0, -1, +1 and 0 at the default tolerance and
-1, 0, 0 and +1 at 1e-4. The residue is right for the code taken in both runs, as the redundancy of
the stage allows, so the stage bench is no measure of the thresholds to within a few mV. The
comparator bench is.

The model's ramp deck runs at ``reltol`` 1e-4 (see the note on comparator decisions). Run once at the
default tolerance on the deck of commit 2f47cb4, outside CI, it moved model_agreement by only
-0.009 mV, but 2 of its 24 decisions changed: +128 mV was taken as code +1 and +180 mV as code 0. So
the ramp keeps its tighter tolerance. The stage bench, whose inputs are held for a whole cycle, showed
no such change more than 2 mV from a threshold.

Stage model and its fit
=======================

``model/stage_model.sv`` is a real-number model of the stage in differential volts around vcm. It
runs in Icarus (``iverilog -g2012``). The model bench fits it to transistor simulations at the
corner of the run and then compares it with the transistor stage over one slow ramp.

Equations
---------

At phi1 falling the stage samples ``vs = vin + n_s``. At phi2 rising the comparators decide
``dhi = vs > THRESHOLD_HI`` and ``dlo = vs > THRESHOLD_LO``, and the code is
``D = dhi + dlo - 1``, or the forced code under ``force_en``. The residue settles toward

``v_final = GAIN * vs - DAC_GAIN * D * VREF + OFFSET + n_a``

after a dead time ``DELAY_NS`` with one pole of ``TAU_NS``. Its start is vcm, because the outputs are
reset while phi2 is low. Under ``test_hold`` the outputs are not reset and the opamp is already on,
so the phase starts from the last residue with no dead time. ``n_s`` and ``n_a`` are Gaussian with
rms ``SAMPLE_NOISE`` (input-referred) and ``AMP_NOISE`` (at the output). They are drawn from the
model's own seed and only when ``NOISE`` is 1.

Fit
---

``model/fit.py`` runs three block simulations at the corner through the sign-off header and netlist.
The extracted opamp comes with the netlist, so the decks never include its schematic.

.. list-table::
   :header-rows: 1

   * - Simulation
     - Parameters
   * - ``model/transfer.sp``: the stage with its load at seven held inputs (-0.55, -0.20, -0.12, 0,
       +0.12, +0.20 and +0.55 V), one cycle each after a warm-up cycle
     - GAIN, DAC_GAIN and OFFSET by least squares over the seven residues. DELAY_NS and TAU_NS from
       the output between 20 % and 0.2 % of its step from the final value, in every phase with a step
       of 150 mV or more
   * - ``benches/comparator.sp``: both comparators on slow staircases
     - THRESHOLD_HI and THRESHOLD_LO, to 1 mV
   * - ``benches/noise.sp`` (pipeline bench only)
     - SAMPLE_NOISE from the sampled noise, AMP_NOISE from the amplify-phase output noise

We fit the gain and the DAC gain apart. A finite loop gain scales both, and the pipeline's digital
correction only absorbs their common part.

Comparison
----------

``model/ramp.sp`` runs the transistor stage over a ramp from -0.59 V to +0.59 V in 24 cycles, which
crosses both thresholds. The model is driven with the inputs that the transistor stage sampled. Each
residue error is taken against ``2 * vin - D * VREF`` with its own code, so a decision that differs
next to a threshold does not count as a disagreement. The bench prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``model.agreement_mv``
     - worst difference of the two residue errors over the ramp (row model_agreement)
   * - ``model.model_error_mv``
     - worst residue error of the model over the same inputs
   * - ``model.transistor_error_mv``
     - worst residue error of the transistor stage over the ramp
   * - ``model.fit_residual_mv``
     - worst misfit of the seven transfer points
   * - ``model.gain``, ``dac_gain``, ``offset_mv``, ``threshold_hi_mv``, ``threshold_lo_mv``,
       ``tau_ns``, ``delay_ns``
     - the fitted parameters

Noise stays off in the comparison. The transistor transient is silent, and 280 uV rms of residue
noise would exceed 0.5 mV somewhere on the ramp.

Figures
-------

From the clean-clone CI run on commit 2f47cb4, at tt, with the extracted opamp in every block
simulation and the transistor residue read across the next stage's capacitors:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - GAIN, DAC_GAIN
     - 2.0001, 1.00002
   * - OFFSET
     - 0.518 mV
   * - THRESHOLD_HI, THRESHOLD_LO
     - +150.5 mV, -150.5 mV
   * - DELAY_NS, TAU_NS
     - 3.89 ns, 5.09 ns
   * - worst misfit of the seven transfer points
     - 0.017 mV
   * - worst residue error over the ramp, transistor stage and model
     - 0.47 mV and 0.54 mV
   * - model_agreement
     - 0.123 mV (at most 0.5 mV)

The model's error is 0.03 to 0.12 mV larger than the transistors' at every input of the ramp (see the
residue plot of the datasheet). The transfer points hold each input for a whole cycle while the ramp
moves by 51 mV a cycle, but no run has been made to show whether that is the cause.

The pipeline bench (``model/pipeline_bench.py``) repeats the fit with the noise simulation and runs
the 10-bit pipeline on the model with an ideal 9-bit backend (described in
``doc/pipeline_model.rst``). It also runs the fitted model alone, noise off, over the nominal inputs
of the ramp and prints its worst residue error as ``pipeline.model_error_mv``. The own row
model_residue_error holds it to the stage's 1.2 mV. The planted capacitor fault is aimed at this row
because the pipeline bench takes a few minutes where the model bench takes a quarter of an hour.

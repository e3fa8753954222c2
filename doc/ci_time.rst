CI time
=======

``make test`` must stay within 120 CPU-minutes, so that a 2-core machine ends within CI's 120 minutes,
and no single run may take more than a quarter of its time limit in CPU. This note keeps the
per-bench times and the comparison of the cheaper decks with their reference. The README keeps the
total of the last clean-clone run.

The CPU time of each bench in the clean-clone runs on 7443202 and 7dfba8b, summed over its runs, was read from /proc every 2 s by
a watcher outside the project, so each run reads low by up to 2 s:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes, 7443202 and 7dfba8b
     - longest run
     - time limit of a run
   * - supply
     - 4
     - 22.3, 26.0
     - 8.1 (ff_cold)
     - 40 min
   * - stage
     - 4
     - 21.0, 25.0
     - 8.2 (ff_cold)
     - 40 min
   * - wake, with 10 mismatch samples
     - 14
     - 16.5, 15.6
     - 1.9 (ss_cold)
     - 30 min
   * - startup_stage (100 ns ramp)
     - 4
     - 11.4, 10.8
     - 3.7 (ff_cold)
     - 30 min
   * - model
     - 1
     - 10.9, 11.3
     - 11.3 (tt)
     - 60 min
   * - startup_stage_slow (10 us ramp)
     - 4
     - 9.1, 7.9
     - 2.6 (ff_cold)
     - 30 min
   * - comparator, 30 mismatch samples
     - 30
     - 6.1, 5.8
     - 0.2
     - 30 min
   * - power
     - 1
     - 2.9, 2.9
     - 2.9 (tt)
     - 30 min
   * - loop (nyapipe and prop_amp)
     - 7
     - 4.0, 5.0
     - 1.1 (ff_cold)
     - 30 min
   * - pipeline
     - 1
     - 2.6, 2.5
     - 2.6 (tt)
     - 30 min
   * - noise
     - 4
     - 1.4, 1.7
     - 0.5
     - 30 min
   * - boost, replica, startup, flow, sequencer
     - 13
     - 0.8, 1.0
     - 0.3
     - 30 min (flow 10 min)
   * - planted faults
     - 5
     - 2.7, 2.2
     - 
     - 
   * - unit tests, DRC, LVS, extraction and the commands themselves
     - 
     - about 6
     - 
     - 


Run on c92c6cf
--------------

The clean-clone run on c92c6cf, on the circuits of 50b0aec and alone on the machine, took 1038 s,
and ``make test`` 86.8 CPU-minutes. From the files' times, deck to log with eight simulations at
once: stage and supply at ff_cold 5.9 and 5.4 minutes, the model bench 8.7 minutes, of which its
ramp deck 7.1 minutes. Each is within a quarter of its limit (10 and 15 minutes).
The run on d3fd8a8, the same decks and circuits, took 1036 s and 88.8 CPU-minutes, with 6.0, 5.7 and
8.4 minutes for the same three.

Run on 50b0aec
--------------

The clean-clone run on 50b0aec (attempt 18 of the wake), alone on the machine, took 3707 s, and
``make test`` 312.5 CPU-minutes. From the files' times: stage and supply at ff_cold 20.7 and 19.9
minutes, the model bench 29.6 minutes, of which its ramp deck 23.8 minutes, mostly alone on the
machine after the other benches had ended. Right after the run, a 200 ns copy of the wake deck at tt
took 104.6 s of CPU on the circuits of 50b0aec and 103.7 s on those of b584d88, run side by side,
where the same copy on b584d88 had taken 30.0 s alone at about 11:00 UTC. The machine was thus more
than three times slower at the end of the session, and the circuits of attempt 18 cost about 1 % more
per step than those before it.

Run on b584d88
--------------

The clean-clone run on b584d88, alone on the machine, took 2442 s, and ``make test`` 224.0
CPU-minutes (103.5 on 685f807). Read from the files' times in that run, deck to log, with eight
simulations at once: stage and supply at ff_cold 16.0 and 15.6 minutes, the model bench 19.0 minutes.
Single benches were then run with ``signoff sim`` on this machine with ``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - bench
     - circuits of b584d88 (s of CPU)
     - circuits of 685f807 (s of CPU)
     - how run
   * - wake at tt
     - 151
     - 
     - at the start of the session, beside one other wake run
   * - wake at tt
     - 81.8
     - 73.2
     - an hour later, each alone
   * - stage at ff_cold
     - 543
     - 509
     - the two side by side
   * - model at tt
     - 882
     - 
     - beside nothing else

Eight copies of a 200 ns wake deck run at once took 35 to 36 s of CPU each against 30 s for one
alone, so running eight at once explains about a fifth, not the factor of two between the CI run and
the single runs. The same deck on the same circuits took 151 and 82 s of CPU an hour apart, which
shows that this machine's CPU time per run varied by about two within the session; no cause was
found. The circuits of this round cost about 7 to 12 % more per run than those of 685f807.

Cheaper decks and their reference
---------------------------------

The decks were made cheaper by their solver (KLU), their step (at most 10 ns between clock edges in
the stage-based decks, 2 ns in the model's transfer deck, 0.5 ns in the wake deck, whose band
entries are now interpolated), their initial state and a slow start-up ramp run with the clocks at
rest. The loop bench goes straight to source stepping, where gmin stepping failed at ss_cold. No
cycle, input, landing or sample was dropped. Each figure was compared at its row's deciding corner
with one reference: the decks of commit 11b5990, with the next stage's plates added to the saved
nodes and read by the present ``benches/measure.py``, run with ``signoff sim`` outside CI on the
extracted opamp. The present figures are those of the clean-clone run on 2f47cb4.

.. list-table::
   :header-rows: 1

   * - row (deciding corner)
     - reference
     - present
     - move
     - 4 % of the limit
   * - function_typical (tt)
     - 0.2368 LSB
     - 0.2369 LSB
     - +0.0001
     - 0.04 LSB
   * - function (ff_cold)
     - 0.2927 LSB
     - 0.2992 LSB
     - +0.0065
     - 0.04 LSB
   * - residue_error (ff_cold)
     - 0.6860 mV
     - 0.7013 mV
     - +0.0153
     - 0.048 mV
   * - supply_step (ss_hot)
     - 1.6331 mV
     - 1.6288 mV
     - -0.0043
     - 0.096 mV
   * - startup_function (ff_cold)
     - 0.2802 LSB
     - 0.2836 LSB
     - +0.0034
     - 0.04 LSB
   * - startup_function_slow (ff_cold)
     - 0.2808 LSB
     - 0.2843 LSB
     - +0.0035
     - 0.04 LSB
   * - wake, later cycles (ss_hot)
     - 12.33, 11.80, 11.71 ns
     - 12.32, 11.81, 11.71 ns
     - 0.01 or less
     - 0.2 ns
   * - wake (tt)
     - 12.51 ns
     - 12.45 ns
     - -0.06
     - 0.2 ns
   * - off_current (ss_hot)
     - 1.868 uA
     - 1.864 uA
     - -0.004
     - 0.2 uA
   * - cm_phase_margin (ss_cold)
     - 75.26 deg
     - 74.76 deg
     - -0.50
     - 1.8 deg
   * - power (tt)
     - 0.7867 mW
     - 0.7867 mW
     - 0.0000
     - 0.044 mW
   * - power_saving (tt)
     - 39.58 %
     - 39.58 %
     - 0.00
     - 0.8 %
   * - model_agreement (tt)
     - 0.1295 mV
     - 0.1234 mV
     - -0.0061
     - 0.02 mV


The wake's first cycle moved from 30.75 to 13.19 ns at ss_hot because the bench now starts from a
defined state, which is a correction of the bench and not a cheaper deck
(``doc/failure_first_cycle_start.rst``). forced_codes moved from 0.168 to 0.021 mV because it is now
read where the next stage holds the residue. With other simulations on the machine in both cases,
the reference decks took 515 to 694 s of CPU for a stage or supply run, 691 s for the slow start-up
at ff_cold, 274 s for a wake run at tt and 1072 s for the model bench, and the present decks in the
run on 2f47cb4 took 264 to 472 s, 162 s, 92 s and 714 s. The transient tolerance check is in
``doc/tolerance_check.rst``.

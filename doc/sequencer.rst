Production-test sequencer
=========================

The sequencer (``rtl/stage_sequencer.sv``) lets a tester check the stage with three forced codes.
When the tester raises ``test_mode``, the sequencer holds the opamp on with ``test_hold``, forces the
code -1, then 0, then +1 for one conversion cycle each, and stores both comparator decisions of every
step in a 6-bit register. It then raises ``done`` and leaves the stage in normal operation. The
register stays readable until the next sequence starts.

It runs on ``phi1``, the 5 MHz stage clock, and every flop takes its rising edge. ``test_mode`` is
asynchronous and enters through a two-flop synchroniser. The reset is asynchronous and active low,
and it releases through a two-flop reset synchroniser, so every flop leaves reset on a ``phi1`` edge.

Ports
-----

==============  =========  ===================================================================
port            direction  function
==============  =========  ===================================================================
phi1            in         stage clock, sampling phase high
reset_n         in         asynchronous reset, active low
test_mode       in         asynchronous tester request, whose rising edge starts a sequence
dhi, dlo        in         comparator decisions, valid from 3 ns after phi2 rises until the
                           next latch event
test_hold       out        holds the opamp on during the sequence
force_en        out        replaces the decisions by force_hi and force_lo in the DAC decode
force_hi        out        forced decision of the upper comparator
force_lo        out        forced decision of the lower comparator
result[5:0]     out        decisions of the three steps, see below
done            out        result is complete, high until test_mode falls
==============  =========  ===================================================================

Every output is driven by a flop of its own to avoid glitches on the stage's pins.

Register
--------

=====  ======================  ==========================================
bits   content                 forced pins (force_hi, force_lo) and code
=====  ======================  ==========================================
5:4    dhi, dlo of step three  (1, 1), D = +1
3:2    dhi, dlo of step two    (0, 1), D = 0
1:0    dhi, dlo of step one    (0, 0), D = -1
=====  ======================  ==========================================

The decisions depend on the sampled input and not on the forced code, so with a DC input the three
fields are equal: ``111111`` above +150 mV, ``010101`` between the thresholds and ``000000`` below
-150 mV. The register is cleared when a sequence starts.

Sequence
--------

The table counts ``phi1`` rising edges from the first one that sees ``test_mode`` high.

=======  ==================================================================
edge     action
=======  ==================================================================
1, 2     test_mode passes the synchroniser
3        register cleared, test_hold, force_en high, code -1 forced
4        decisions of step one captured, code 0 forced
5        decisions of step two captured, code +1 forced
6        decisions of step three captured, test_hold and force pins low,
         done high
=======  ==================================================================

The sequence runs once for each rising edge of ``test_mode``. A tester that keeps the pin high gets
one sequence, and ``done`` stays high until the third edge after the pin falls. A sequence always
runs to its end. If the pin falls and rises again while a sequence runs, a new sequence starts once
the rise has passed the synchroniser, after at least one idle cycle. If the pin falls during a
sequence and stays low, ``done`` may rise at the end of it and then falls by the rule above.

Timing
------

Each step is one stage cycle of 200 ns. The forced pins change only at ``phi1`` rising, so they are
steady through the sampling phase and the whole amplify phase that follows. The comparators latch at
``phi2`` rising (99 ns) and hold their decisions until the next latch event, so the ``phi1`` edge at
the end of the step captures the decisions of that step about 100 ns after they settle.

The constraints (``flow/constraint.sdc``) describe that window:

* ``phi1`` is a clock of 200 ns.
* ``dhi`` and ``dlo`` change no earlier than 99 ns after ``phi1`` rises and settle by 102 ns.
* Every output must settle before ``phi1`` falls at 97 ns, with a load of 20 fF.
* ``test_mode`` and ``reset_n`` are false paths into their synchronisers.
* Every delay is derated by 5% (``set_timing_derate -early 0.95 -late 1.05``).

Testbenches
-----------

``tb/sequencer_tb.sv`` runs the sequencer around the real-number model of the stage
(``model/stage_model.sv``, ideal parameters) in Icarus. The clocks follow the stage timing:
``phi1`` high from 0 to 97.0 ns and ``phi2`` from 99.0 to 198.5 ns. The model's decisions reach the
sequencer 3 ns after ``phi2`` rises and are X before that. The bench applies ten DC inputs (0.40,
-0.40, 0, 0.155, 0.145, -0.155, -0.145, 0.55, -0.55 and 0.30 V) and raises ``test_mode`` at a
different point of the cycle for each. The input is switched to the new level at the edge that
starts the sequence, and neighbouring inputs lie in different code regions, so decisions captured
from a cycle outside the sequence do not match. For each input it checks:

* The register holds the decisions expected from the input.
* Each step forces its code, and the residue at 198.2 ns is ``2*vin - D*0.6 V`` within 1 uV.
* test_hold rises on the third edge after the request, stays high for three cycles and falls as
  done rises. The forced pins are low whenever test_hold is.
* No second sequence starts while test_mode stays high. done falls after test_mode falls, and the
  register keeps its value.

It prints ``failures = N``, the number of failed checks, and sends the details to stderr.

``tb/sequencer_reset_tb.sv`` starts with every input unknown and no clock edge yet. It asserts the
reset four times at random points, the first before any clock edge and the others during random
activity, in which test_mode, dhi and dlo take random values and sequences run. Inputs go unknown
during each reset. Every output bit is checked for X or Z 0.5 ns after the reset asserts, 1 ns
after every clock edge and at every output change. The bench prints ``unknown_outputs = N``, the
unknown bits summed over all checks, and stops with an error if no sequence ran. The seed is fixed.

Flow
----

``flow/run_flow.py`` runs the stock OpenROAD flow on the sequencer in ``$SIGNOFF_DIR`` (or
``build/flow``), then the flow's KLayout DRC, and times the routed design with the parasitics that
OpenRCX extracted, one corner at a time with only that corner's Liberty loaded
(``flow/corner_timing.tcl``). It prints the routing, antenna and DRC violations as one count, and
the worst setup and hold slack over both corners with the derate.

========================  =====================================================
setting                   value
========================  =====================================================
platform                  sky130hd, Yosys with the slang frontend
slow corner               sky130_fd_sc_hd__ss_100C_1v60
fast corner               sky130_fd_sc_hd__ff_n40C_1v95
HOLD_SLACK_MARGIN         0.1 ns
die, core                 80 x 80 um, 60 x 60 um (sized for the power grid)
PLACE_DENSITY             0.5
NUM_CORES, OR_SEED        2, 1
========================  =====================================================

The two Liberty corners lie outside the stage's supply of 1.71 to 1.89 V on either side. Synthesis
gives 43 cells, 19 of them flops, and the routed block holds 897 um2 of cells with the tap cells.

Results
-------

The figures come from the clean-clone CI run on commit cfe65b8 (``signoff run``), and the same
figures came from ``signoff sim`` of each bench on the commits that added them. The bench figures are
RTL simulations around the real-number model. The flow figures are from the routed layout with
extracted parasitics, timed at the slow and fast corners with the 5% derate.

===========================  =======  ===========  ============  ==========
figure                       result   from corner  other corner  limit
===========================  =======  ===========  ============  ==========
sequencer.failures           0                                   at most 0
sequencer.unknown_outputs    0                                   at most 0
flow.violations              0                                   at most 0
flow.setup_slack_ns          95.0115  slow         96.3018       at least 0
flow.hold_slack_ns           0.1424   fast         0.2751        at least 0
===========================  =======  ===========  ============  ==========

The worst setup path ends at an output, whose budget is 97 ns of the 200 ns period. The worst hold
check is the removal check of a flop's asynchronous reset after the reset synchroniser. The flow
takes about 1.5 minutes on two cores.

Planted fault
-------------

``tests/faults/sequencer_capture_edge.patch`` chooses the register slot by the step being entered
instead of the step that has just ended. Each slot then takes the decisions of the cycle before its
step, and the decisions of the last step are lost. We applied it to the clone of commit 8b7bc36 and
ran ``signoff sim signoff/nyapipe.toml sequencer --corner tt`` there. The bench reported
``failures = 10`` (one register mismatch per input), so the sequencer_bench row was missed, and the
reset test still passed. In the CI run on commit cfe65b8, signoff's own fault check applied the patch
and found sequencer_bench missed.

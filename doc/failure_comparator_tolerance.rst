Comparator decisions at the default tolerance
=============================================

The first model bench ran the transistor stage over a 32-cycle ramp at the default ngspice tolerance.
Its lower comparator took -0.1332 V as below -150 mV (code -1), so its threshold looked 17 mV or
more too high. With one capacitor unit left out of the feedback array (the planted
fault), the same comparator took -0.1713 V as above its threshold. The standalone comparator bench
gives -150.5 mV at tt.

With a gain of 2.000 a code that differs next to a threshold hardly moves the residue error, so the
agreement still met its row (0.12 mV). With the fault's gain of 2.33 it moved the error by 200 mV.

What the runs showed
--------------------

- A short stage run with held inputs of -0.300, -0.148, -0.152, -0.171 and -0.133 V, at steps of
  0.1 ns, decided every cycle right. The top-plate difference of the lower comparator after the
  redistribution was -1.54 mV at -0.148 V and +1.48 mV at -0.152 V, so its threshold sat at -150 mV.
- The same 32-cycle ramp with ``.option reltol=1e-4`` decided -0.1332 V as code 0, as it should.
  The agreement became 0.086 mV.

So the error comes from the simulation, not the circuit: the same comparator decides right with a
tighter tolerance or shorter steps. The top plates float from their reset to the decision, and the
comparator bench already tightens the tolerance because their charge drifts at the default one. The
ramp run did not save the top plates, so the drift on this ramp has not been seen directly.

Fix
---

``model/ramp.sp`` tightens the tolerance the same way. Its ramp was cut to 24 cycles to pay for the
slower run.

Still open
----------

The stage and supply benches run at the default tolerance. In the tt stage run on commit 3302a6d, 3 of
the 8 cycles within 2 mV of a threshold took the wrong code (+0.152 V as 0, -0.148 V as -1 and
+0.148 V as +1). Their residues are right for the code taken, and the redundancy of the 1.5-bit
stage absorbs such a threshold error, so the function and residue rows do not depend on these
decisions. The stage bench cannot be read as a check of the thresholds to within a few mV.

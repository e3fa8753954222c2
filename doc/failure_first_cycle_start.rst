First cycle from the DC solution
================================

The wake bench gave 30.5 ns at ff_cold and 30.7 ns at ss_hot in the clean-clone run on commit cfe65b8,
against 9 to 12 ns in every later cycle. The first cycle of every clocked bench starts from the DC
solution, in which every switch is open and every capacitor plate between switches floats.

What the run showed
-------------------

The wake bench at ss_hot on the deck of commit 11b5990 (sparse solver, 0.1 ns steps, extracted opamp),
run with ``signoff sim`` outside CI, prints its DC solution in its log. The summing nodes and the bottom plates of both networks sit at
0.130 V, while the next stage's summing nodes sit at 0.896 V. At the first edge of phi1 the next
stage's bottom plates are driven to vcm, 0.77 V up, and its floating summing nodes follow them to about
1.66 V. At the first phi2 these nodes are reset to vcm through the next stage's top-plate switches,
and the 2 pF of each side pull the charge of a 0.76 V step out of our outputs. The CMFB takes most of
the phase to bring the common mode back, so the first wake reads 30.75 ns, and the later ones 12.33,
11.80 and 11.71 ns.

Fix
---

Every clocked bench now starts the floating plates from a defined state with ``.ic``: the summing
nodes and bottom plates of both networks and the next stage's comparator plates start at the levels
that a cycle with a zero residue leaves at the cycle boundary, read at 800 ns of a zero-input stage
run at tt. The 100 MOhm resistors that tied the next stage's summing nodes to vcm are gone, because
nothing else holds these nodes in a real pipeline, and the initial condition now gives the DC
solution its level. The stage and supply benches keep their warm-up cycle, and the wake figure is
still the worst over every on-phase, with the first printed on its own line (``wake.first_time_ns``).

Result
------

With the same extracted opamp, on the deck of commit 2f47cb4, the first wake at ss_hot is 13.19 ns
against 11.7 to 12.3 ns in the later cycles, and at tt 12.45 against 10.3 to 10.8 ns.

At ff_cold the first wake is still 35.2 ns, against 9.1 to 9.3 ns later. The saved lines of a 600 ns
run of the same deck at ff_cold, with more nodes saved, show why. The bench starts from the DC solution of an opamp that has been off for
long, in which ncas is 0.9716 V. In the first on-phase ncas slides to 0.9602 V and vbn from
0.1999 V to 0.1930 V over the whole 100 ns. vbn stays more than 5 mV from its level at the end of
the phase until 132 ns (35.2 ns after the enable), and the NMOS booster outputs, which follow it,
until 127 ns (30.0 ns). From the second cycle on, both lines start within about 2 mV of their
periodic levels. This is the duty cycle that the bias and replica lines carry, a fault of the design
and not of the bench. It belongs to the wake repair and stays in the wake figure.

The repair of the bias lines
----------------------------

With the switched devices on local copies of the bias lines, refreshed only while the opamp is off
(the note on wake time, attempt 11), vbn drifted by 0.65 mV from cycle to cycle at ff_cold and the
first wake there was 8.6 ns in signoff sim runs of commit 41e4068 on the extracted opamp, outside CI.
Its clean-clone run failed both start-up rows, because the copies started far from their masters
and dumped their charge into them at the first refreshes. With the copies held on their masters until
ncas is up (attempt 13) both start-up rows are met. In the clean-clone run on commit 41cfc67 the first
wake at ff_cold is 6.10 ns, and the first wake is still the slowest one at tt, ss_cold and ff_cold, now
set by the PMOS booster outputs. From the DC off state their folding node starts 171 mV lower
than in the later cycles at tt, so the booster works against its hold from the enable to phi2.

The folding nodes and the boosters' window
------------------------------------------

Attempt 15 of the note on wake time showed that fp sinks through the held cascode while off: a
trickle of about 0.8 uA into each folding node, from a 0.42/1 um device on the folding sources' gate
line, holds it at 1.31 V in the DC off state as after a 100 ns off phase (1.107 V without it, at
tt, extracted). The boosters now wake with their inner nodes at their on levels, and the PMOS
booster does not drive its held output before phi2. In the clean-clone run on commit 4f47ac5, on the extracted opamp, the first wake is
3.42 ns at tt, 2.90 ns at ss_hot, 2.17 ns at ss_cold and 4.16 ns at ff_cold. It is still the slowest
at tt and ff_cold, by 1.1 and 0.5 ns.

Residue read on the next stage's sampling edge
==============================================

The stage, supply and start-up benches read the residue at 198.0 ns of the cycle, the 50 % point of
phi2e falling, at which the next stage's top-plate switches open. On the extracted opamp the stage
bench then missed the residue error row at ss_hot (1.36 mV, final layout, outside CI). The
differential residue error of that run, read at a few moments of each cycle, shows why:

==============  ========  ========  ========  ========
cycle           197.0 ns  197.8 ns  198.0 ns  198.3 ns
==============  ========  ========  ========  ========
-0.600, D = -1  +0.50 mV  +0.50 mV  +0.92 mV  +0.62 mV
+0.600, D = +1  +0.38 mV  +0.38 mV  -0.53 mV  +0.22 mV
-0.152, D = 0   +0.46 mV  +0.46 mV  +1.24 mV  +0.40 mV
+0.148, D = +1  +0.49 mV  +0.49 mV  +1.10 mV  +0.48 mV
==============  ========  ========  ========  ========

The residue has settled well before the edge, and half a switching edge later it is back, but at
198.0 ns the figure catches the charge that the half-open switch injects, up to 0.9 mV for about
0.3 ns. That glitch comes after the next stage's sampling instant and is the next stage's own
charge injection, not an error of this stage's residue, and its size at the 50 % point depends on the
simulator's time step near the edge.

The benches now read the residue at 197.8 ns, 0.1 ns before phi2e starts to fall. The limit is
unchanged. Read there, the same waveforms give 0.50 mV for the extracted run above, 0.06 mV for the
schematic at ss_hot (0.95 mV at 198.0 ns) and 1.57 mV for the supply bench on the schematic at
ss_hot (2.14 mV at 198.0 ns). What remains on the extracted opamp is a constant offset of about
0.45 mV from the drawn wiring (see the note on the input coupling).

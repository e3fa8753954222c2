Residue read where the next stage holds it
==========================================

The residue that matters is the charge that the next stage keeps. Its top plates open at 198.0 ns of
the cycle (phi2e falling) and its bottom plates at 198.5 ns (phi2 falling), so between these edges the
differential voltage across its capacitors is frozen. The stage, supply and start-up benches and the
model's decks now save the next stage's top plates and the bottom plates of its Cs and Cf, and
``benches/measure.py`` reads the residue there at 198.35 ns, after the top-plate edge has ended and
before the bottom-plate edge begins. The limit is unchanged.

What the earlier read points got wrong
--------------------------------------

The benches first read the outputs at 198.0 ns, the 50 % point of the next stage's top-plate edge, and
then at 197.8 ns, on the claim that the glitch at 198.0 ns is the next stage's own charge and no error
of this stage. No run had shown what the next stage keeps. The stage bench at ss_hot on the deck of
commit 11b5990 (sparse solver, 1 ns steps, extracted opamp), with the six plate voltages added to its
saved nodes and run with ``signoff sim`` outside CI, gives these differential errors against
2 Vin - D Vref, in mV:

=======================  ========  ========  =========  ================  ================
cycle                    outputs   outputs   outputs    held, 198.35 ns   held, 198.45 ns
                         197.8 ns  198.0 ns  198.35 ns
=======================  ========  ========  =========  ================  ================
-0.600, D = -1           +0.503    +1.199    +0.634     +0.491            -0.993
+0.600, D = +1           +0.379    -0.538    +0.236     +0.395            +1.876
-0.1515, D = 0           +0.458    +1.243    +0.390     +0.433            -0.440
+0.1485, D = +1          +0.493    +1.107    +0.483     +0.468            -0.403
-0.590, D = -1           +0.499    +1.363    +0.615     +0.482            -0.967
=======================  ========  ========  =========  ================  ================

- The glitch at 198.0 ns depends on the residue (-0.54 mV for +0.6 V and +1.20 mV for -0.6 V), so
  it is not a constant charge of the next stage.
- The next stage keeps close to what the outputs showed at 197.8 ns (within 0.06 mV in every cycle of
  this run), not what they show at 198.0 ns.
- The outputs at 198.35 ns still carry the tail of the glitch, so only the plates give the held value.
- At 198.45 ns the bottom-plate switches have begun to open and the reading moves by up to 1.9 mV, so
  the read must stay before that edge.

Figures
-------

Read across the next stage's capacitors, the stage bench on the same reference deck gives a worst
error of 0.555 mV at tt, 0.491 mV at ss_hot, 0.547 mV at ss_cold and 0.686 mV at ff_cold, against
0.559, 0.503, 0.550 and 0.652 mV read from the outputs at 197.8 ns. The supply bench gives 1.366 mV
at tt, 1.633 mV at ss_hot and 1.193 mV at ss_cold, against 1.257, 1.849 and 1.326 mV. Both rows keep
their margin. The constant +0.4 to +0.5 mV in every cycle is the offset of the drawn wiring (see the
note on the input coupling).

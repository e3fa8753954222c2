Bias lines disturbed at wake
============================

While the opamp is off, the folding sources sit with no drain voltage and the tail with its source
floating. At wake both take gate charge from their bias lines. With the first sizes (sources 192/1,
tail 64/1) nbias dipped by 26 mV and pbias by 30 mV, and the bias generator's diodes needed about
100 ns to bring them back. The supply current of prop_fc fell by 12 % across the amplify phase and the
held lines drifted with it.

We halved the length of the tail and sources (the replica follows, so the held levels still fit) and
added 8 pF of decoupling on each line in the replica. The dips are now 2.6 mV and 1 mV, and the
supply current is within 1 % of its final value 3 ns after the enable.

The wake figure is still 31 ns at tt. The PMOS booster outputs follow the output common mode, which
creeps by about 8 mV during the phase, so they are not within 5 mV of their final level until late in
the phase. This is still open.

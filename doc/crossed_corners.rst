Crossed corners
===============

The locked corners pair slow devices with low supply and fast devices with high supply. We ran each
block's shortest bench once, outside CI, at three crossings that the specification's ranges allow
(ss at -40 C is the locked ss_cold already). The configuration is ``tests/cases/crossed_corners.toml``
and ``make crossed`` repeats the run. Every bench took the extracted prop_amp.

==========  ==========================  =================================================
corner      process, supply, temp, R/C  meaning
==========  ==========================  =================================================
ff_hot_low  ff, 1.71 V, 105 C, low      fast devices, hot, at the low supply
ss_rc_low   ss, 1.71 V, 105 C, low      slow devices with low resistors and capacitors
ff_rc_high  ff, 1.89 V, -40 C, high     fast devices with high resistors and capacitors
==========  ==========================  =================================================

Figures of `signoff sim tests/cases/crossed_corners.toml ... --corner ff_hot_low,ss_rc_low,ff_rc_high`
on commit 527798c:

======================================  ==========  =========  ==========  ===========
bench (block), figure                   ff_hot_low  ss_rc_low  ff_rc_high  limit
======================================  ==========  =========  ==========  ===========
loop (prop_amp, cmfb), amplify margin   88.9 deg    93.4 deg   91.2 deg    60 deg
loop, common-mode margin                88.0 deg    84.8 deg   89.7 deg    45 deg
boost (boost_n, boost_p), margin        71.7 deg    72.8 deg   72.2 deg    45 deg
replica, worst loop margin              77.0 deg    60.5 deg   85.7 deg    45 deg
startup (bias_gen), bias error          1.43 %      1.15 %     3.28 %      5 %
switch (mdac_net), sampling tau         0.46 ns     0.63 ns    0.35 ns     1 ns (plan)
logic_check (stage_logic), errors       0           0          0           none
stage (whole), residue error            0.68 mV     0.64 mV    0.51 mV     1.2 mV
======================================  ==========  =========  ==========  ===========

Nothing failed, so no crossing was kept as a row. The comparator bench was not run at these corners,
because its row is a 30-sample mismatch run and its threshold does not depend on the opamp.

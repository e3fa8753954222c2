cdcomp first cut
================

Erratic decisions at the default tolerance
------------------------------------------

The first comparator bench ran at the default ngspice tolerance (reltol of 1e-3). Near the threshold the
decisions changed from cycle to cycle at a fixed input, and the nominal run at tt put both thresholds at
127 mV in magnitude. The latch sees the floating top plates, which hold only a few mV at the threshold,
and the default tolerance lets their charge drift by about that much at each clock edge.

The bench now sets reltol to 1e-4. Runs at 1e-4 and at 5e-5 agree within one 2 mV step (149 and 151 mV),
and a fixed input 2 mV or more from the threshold gives the same decision in every cycle.

Redistribution not settled at ss_cold
-------------------------------------

With 12 um and 2 um shorting switches for Cin and Cref, the reference path was the slower one at ss_cold,
because the clock edge lifts both bottom plates near 1.0 V where the NMOS half is weak. At 140 mV input
the top-plate difference at the strobe was 4.2 mV against about 7.5 mV settled.

The shorting switches are now 16 um and 4 um (4 to 1, like the capacitors), and the difference at the
strobe is 7.6 to 7.7 mV at every corner.

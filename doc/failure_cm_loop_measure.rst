Common-mode loop measured between two capacitors
================================================

Once prop_fc was scaled for a 32 MHz amplify loop, the loop bench stopped finding a unity-gain
crossing of the common-mode loop. The loop was broken by a voltage source between the sink gates
(cmc_a) and the CMFB node (cmc_f). Read from that source alone, the loop gain fell to about 3 dB at
100 MHz and then rose to 20 dB at 10 GHz (tt, schematic).

Both sides of that break are capacitive: about 0.6 pF of sink gates against the sense capacitors and
wiring of the CMFB node. At high frequency the injected voltage divides between them, and the ratio
that the bench read was the ratio of the two capacitances, not a loop gain. With the smaller sinks
of the first landing the ratio stayed under 0 dB, so the fault did not show.

The loop bench now combines a voltage and a current injection at the same break into the return
ratio, T = (Tv Ti - 1) / (Tv + Ti + 2), and the replica bench does the same at each of its three
breaks, where an amplifier output meets a hold capacitor. The common-mode loop crosses unity at
44 MHz with 89 deg of margin at tt (schematic).

Residue error from outputs floating while off
=============================================

After the opamp was scaled for a 32 MHz loop, the residue error rose from 0.34 mV to 1.10 mV at tt
and from 1.41 mV to 1.78 mV at ss_hot (schematic, stage bench), although the loop gain had risen by
5 dB. A short copy of the stage bench (six cycles, outside CI) showed an error that did not depend on
the residue but on the sampled input, about 1.6 mV per volt of input at tt and ss_hot alike, and the
same with reltol at 1e-4. The former opamp, run in the same copy, left under 0.1 mV.

The waveforms show the cause. The outputs were reset to vcm only from the enable to phi2 rising and
floated for the rest of the off phase. Through the open flip switches they leak toward the input on
the feedback capacitors' bottom plates: 0.5 ns before the enable the differential output was -82 mV
for an input of +0.6 V and +42 mV for -0.6 V. The folding nodes follow the outputs through the PMOS
cascodes, and the 2 ns reset window did not clear them, so at phi2 rising fp - fn was still -120 mV.
As the amplify phase brings the folding nodes together, their charge reaches the floating summing
nodes through the gate-drain capacitance of the input pair, which is 26/16 of its former size.

The fix is in stage_logic. The output reset now follows phi2 alone, so the outputs sit at vcm through
the whole off phase. Every branch of prop_fc is cut while off, so this draws no current. In the same
short copy the error at 190 ns fell to 0.04 mV at tt, and the first wake after the operating point
fell from 21 ns to 8.7 ns, because the off state no longer depends on the last residue.

Smaller input devices (16 in place of 26 units) also cut the error, to about 0.4 mV, which pointed
at the input pair's capacitance, but that would have cost the loop its 32 MHz.

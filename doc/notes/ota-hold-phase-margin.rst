OTA phase margin in hold without the modulator load
===================================================

Failure
-------

The first cut of gotsam_ota had no compensation of its own. In hold, while the mux leaves
the channel unselected, each output is loaded only by the CMFB capacitors and the
flip-around path, about 1 pF. A loop-gain run (double injection at the OTA inputs, channel
in hold, 1 pF modulator load removed, full bias) put the crossover at 200 MHz, too close to
the fold-node pole near 250 MHz, and the phase margin was 34.5 degrees at tt against the 60
degrees that the specification's stability row asks for. With the 1 pF behind the mux the
same loop had 72 degrees.

Fix
---

Each output now has 1.5 pF of cap_mim_m3_1 to VSS through 1 kOhm of res_high_po. The
resistor puts a zero near 100 MHz, which returns phase at the crossover without the
settling penalty of a plain capacitor. We also tried 2 pF, which gave 71 degrees but left
0.14 mV of hold-settling error at ss_cold and half bias against the 0.2 mV row, so the
smaller capacitor was kept.

Result
------

The same runs at tt, ss_cold and ff_hot, at full and at half bias, now give at least 63.8
degrees in hold without the load, at least 69 degrees with it, at least 86 degrees in
sample, and at least 84 degrees in the common-mode loop. The worst hold-settling error is
0.05 mV (ss_cold, half bias, full scale).

The capacitors were later reduced to 1.0 pF for the settling of the drawn channel at half
bias, which the note *Hold settling of the drawn channel at half bias* describes with the
margins that followed.

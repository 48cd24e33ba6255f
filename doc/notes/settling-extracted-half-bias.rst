Hold settling of the drawn channel at half bias
===============================================

Failure
-------

The first CI run with the three channels extracted missed the settling row at rate 1: 0.323 mV
at ff_hot, 0.272 mV at ss_cold and 0.227 mV at tt, against 0.2 mV. The schematic had given
0.141 mV at ff_hot. At rate 0 the extracted channels settled to within 0.034 mV. The error was
the same in every judged phase, with the sign of the held value, so it was a residue of each
modulator phase and not a drift.

Cause
-----

Two schematic runs at ff_hot and ss_cold, rate 1, separated the parts (build variants, not
kept):

- with 220 fF more on each bottom plate and 100 fF more on each output, about what the
  extraction adds, the schematic gave 0.209 mV
- with the OTA's compensation capacitors at 1.0 pF instead of 1.5 pF, it gave 0.062 mV, with a
  differential phase margin of at least 67.2 deg at the three corners and both rates

At half bias the OTA slews for much of each phase, and the compensation capacitor, which sits
on the output through only 1 kOhm, is the largest part of what it slews. The extraction's
parasitics used up the little that the schematic had left.

Fix
---

Each compensation capacitor is 27 um by 18 um of cap_mim_m3_1 (1.0 pF), drawn at the same
place with the same connections. The stability bench on the schematic then gave at least
67.3 deg at the locked corners and 62.9 deg at the worst crossing (ss, -40 C, 1.62 V, passives
low).

The CI run at commit 55cc2e1 (the note *Sign-off runs*), with the three channels extracted,
then gave at most 0.118 mV on the settling row (ss_cold, rate 1), and 0.095 mV at ff_hot and
rate 1.

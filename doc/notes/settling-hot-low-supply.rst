Hold settling at half bias when hot at the low supply
=====================================================

Failure
-------

The settling row was missed at rate 1 when slow or typical transistors were hot at 1.62 V. On
the merged extraction the bench gave 0.787, 0.784 and 0.799 mV at ss, 105 C, 1.62 V with
passives high, and 0.346, 0.343 and 0.354 mV at tt, 105 C, 1.62 V, against 0.2 mV. The locked
corners pair slow transistors with -40 C only and put the hot corner at 1.98 V with fast
transistors, and the crossing run held no settling bench, so neither run had seen it. The two
crossings are now rows of signoff/gotsam.toml (``settling_slow_hot`` and
``settling_typical_hot_low_supply``).

Cause
-----

Each modulator sampling phase starts with a kick of about 0.23 V differential on VM. At half
bias the OTA slews on its tail current for the first few nanoseconds and then settles on the
gm of its input pair, which works in weak inversion and so loses a third of its gm per unit
current between -40 C and 105 C. On the schematic at ss, 105 C and 1.62 V the hold loop with
the modulator connected crossed over at 23.6 MHz, and the last 20 ns of each phase decayed
with a time constant of about 5 ns, which left 0.40 mV at the end of the phase (0.24 mV at
1.98 V). The extraction adds about 0.5 pF a side on the outputs, the bottom plates and X,
which doubled the residue.

The PMOS cascodes sit close to triode in the same crossing, but they were not the cause: a
cascode bias that gave them 0.08 V more moved the schematic figure by under 2 uV.

Attempts
--------

Schematic runs at ss, 105 C, 1.62 V, passives high, rate 1, with the differential phase margin
in hold with the mux open at ss_cold and ff_hot (rate 0), where it is smallest. The second to
fourth lines were run with that other cascode bias.

.. list-table::
   :header-rows: 1

   * - Change
     - Settling
     - Margin
   * - none
     - 0.40 mV
     - 67.9 / 66.5 deg
   * - tail of 22 sink units instead of 20, sinks of 13 instead of 14 (same supply current)
     - 0.155 mV
     - 64.2 / 63.5 deg
   * - as above, with PMOS cascodes of half the width to raise the fold-node pole
     - 0.247 mV
     - 66.9 / 66.1 deg
   * - as above, with the cascodes kept and the CMFB capacitors at 0.1 pF instead of 0.2 pF
     - 0.053 mV
     - 63.6 / 61.3 deg
   * - tail of 22 units, CMFB capacitors of 0.05 pF, compensation of 1.2 pF with 0.88 kOhm
     - 0.066 mV
     - 66.6 / 63.5 deg

A smaller compensation capacitor alone (0.75 pF) gave 0.224 mV, and hold switches of twice the
width gave 0.566 mV. A 5 pF capacitor from CMC to VSS made the figure worse (0.241 mV against
0.155 mV), so the common-mode loop's own response helps the residue, and the CMFB capacitors
cost more settling than their share of the load. A larger zero resistor rings the hold loop
at ss_cold, which the ring-ratio row of the drawn channel judges.

Fix
---

The tail is 20 fingers of 5.5 um (22 sink units, 132 uA at full bias) and each sink 14 fingers
of 4.65 um (13 units), so the supply current is unchanged and the input pair takes more of it.
The four CMFB capacitors are 0.05 pF each, and each output sees 1.2 pF of compensation through
0.88 kOhm. All are drawn at the same places.

Result
------

``signoff sim`` on the merged extraction after the change:

- ss, 105 C, 1.62 V, passives high, rate 1: 0.180 to 0.183 mV
- tt, 105 C, 1.62 V, rate 1: 0.055 to 0.056 mV
- ring ratio of the drawn channel, every corner and both rates: 5.96 % at most (ss_cold, rate 1)
- sampled value of the drawn channel alone: 0.251 mV at most (ff_hot, rate 1)

The stability bench on the schematic gives at least 63.5 deg at the locked corners, and 60.1 deg
at ss, -40 C, 1.62 V with passives low, the crossing where the margin is smallest.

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
1.98 V). The merged extraction doubled the residue.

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

The last line was the first fix. On the merged extraction it settled to 0.18 mV at ss, 105 C,
1.62 V and met every other row of signoff/gotsam.toml, but it broke the four-channel macro.
When an OTA drops to hold bias its sinks need a lower gate voltage, and CMC, held only by the
CMFB capacitors against the sink gates, can get there only by taking the output common mode
down with it, by the ratio of the two. With 0.05 pF against 0.65 pF of sink gates the output
common mode fell about twice as far as with 0.2 pF, the X nodes left VMID by as much, and the
held value of a waiting channel at a quarter of full bias drooped 2.7 mV over 186 us at ff_hot
(4.0 mV in the worst of 8 seeds), against 0.3 mV.

The second attempt split each sink, with eleven of its 14 fingers on VBN and three on CMC. It
settled as well and held the droop on the nominal devices, but over 8 seeds the droop reached
4.18 mV, since the trim fingers alone must absorb the mismatch of the whole sink.

The third attempt, the fix, shortens the tail, the sinks and the replica sink to L 0.5 um at
the same units, which cuts the sink gate load on CMC by about four, and sets the CMFB
capacitors to 0.1 pF. On the merged extraction, with the zero resistor still at 0.84 kOhm, the
droop of the four-channel macro at ff_hot and 105 C over 8 seeds was then 0.223 mV, against
0.247 mV for the design before these changes. On a variant with 0.05 pF CMFB capacitors the
shorter sinks cost about 1.4 dB of model SNDR at ff_hot through their noise.

Two findings shaped the last step:

- The tail and sinks were written as ``nf=`` devices of the total width. The kit adjusts the
  threshold by the instance width, so the schematic modelled them as wide devices and gave the
  tail more current at ss than the narrow replica sets. For the variant of the next item,
  written as ``m=`` fingers as they are drawn and extracted, the schematic settled to 0.100 mV
  where the ``nf=`` form gave 0.065 mV, and the merged extraction gave 0.22 mV.
- Every change that bought settling cost phase margin at ss, -40 C, 1.62 V with the passives
  low, where the MIM compensation capacitor is about 20 % smaller than at the slow corners with
  passives high. Narrower PMOS cascodes (20 um fingers) with 1.1 pF kept 60.6 deg there but
  settled to 0.22 mV extracted. The fix keeps the 30 um cascodes and 1.15 pF.

Fix
---

- The tail is 20 fingers of 2.75 um and each sink 14 fingers of 2.33 um, all at L 0.5 um and
  written as ``m=`` fingers, with the replica sink at 2.5 um by 0.5 um. The units are as before,
  so the supply current is unchanged and the input pair takes 132 uA at full bias.
- The four CMFB capacitors are 0.1 pF each.
- Each output sees 1.15 pF of compensation through 0.74 kOhm. With 0.84 kOhm the drawn
  channel's ring ratio at ss_cold and rate 1 was 14.0 %, against 8.7 %.

All are drawn where the old devices were.

The stability bench's common-mode servo now acts through 100 GOhm instead of 1 GOhm. With the
small CMFB capacitors of the first fix the 1 GOhm path was smaller than their impedance at
10 Hz, so the bench read the loop as open at the bottom of its sweep at ff_hot and gave no
figure. On the design before these changes the two servos gave margins within 0.1 deg.

Result
------

``signoff sim`` of the settling bench on the merged extraction, channels 0 to 2 at rate 1:

.. list-table::
   :header-rows: 1

   * - Process, temperature, supply, passives
     - Before
     - After
   * - ss, 105 C, 1.62 V, high
     - 0.787, 0.784, 0.799 mV
     - 0.160 to 0.167 mV
   * - tt, 105 C, 1.62 V, nominal
     - 0.346, 0.343, 0.354 mV
     - 0.045 to 0.048 mV

In the same state the drawn channel's own rows passed (``signoff run signoff/channel.toml
--only spec``, ring ratio 7.9 % at worst, at ss_cold and rate 1), and the stability bench on the
schematic kept 61.8 deg at worst at the locked corners (ff_hot, rate 0). The phase margin at
ss, -40 C, 1.62 V with the passives low fell to 58.9 deg at rate 0, which is listed in
``signoff/pending``. The other rows were left to the CI run recorded in the note *Sign-off
runs*.

Power of the four-channel macro
===============================

Failure
-------

The four-channel macro, built from the three-channel macro's slices with a third of full bias in
hold, took 1.561 mW at tt over one 4096 Hz frame, against the specification's 1.5 mW
(``signoff sim signoff/gotsam_neutral.toml power --corner tt`` on 2026-12-25, extracted channels
with schematic bias and mux). The three-channel macro takes 1.252 mW.

Cause
-----

Each OTA is at full bias for the sample window, its wake-up and its own slot. With four slots
in the same 3072-clock frame that is (736 + 16 + 584) / 3072 = 43.5 % of the frame, against
50 % in the three-channel frame, but there are four OTAs instead of three, and the fourth
carries its own hold current for the rest of the frame.

Attempts
--------

The hold bias of the four-channel macro was lowered in its own output slice
(circuit/gotsam_neutral_bias_output.sp); full bias, the reference and the three-channel slice
stayed as they were. Each step was judged by the power bench at tt and by the macro's droop
bench at ff_hot and 105 C, in which each channel waits at hold bias between two readings taken
at full bias. All runs are ``signoff sim`` runs of 2026-12-25 on the extracted channels.

.. list-table::
   :header-rows: 1

   * - Hold bias, units
     - Power at tt
     - Droop over 186 us / 740 us, nominal
     - Over 8 mismatch samples
   * - a third, the three-channel slice
     - 1.561 mW
     - 0.0072 / 0.0187 mV (three-channel macro)
     - not run
   * - a quarter, 3 um units
     - 1.506 mW
     - 0.027 / 0.089 mV
     - not run
   * - a sixth, 2 um units
     - 1.346 mW
     - 0.163 / 0.507 mV
     - not run
   * - a fifth, 2.4 um units
     - 1.415 mW
     - 0.077 / 0.238 mV
     - 0.530 / 1.392 mV
   * - a quarter, 2 um units, a half unit as two in series
     - 1.437 mW
     - see the result below
     - see the result below

Up to the fifth, each channel waited at hold bias from the early reading to 16 clocks before
the late one, 184 us or 739 us. The droop rose steeply as the hold bias fell. At a sixth a
waiting channel's output common mode fell from 0.90 to 0.72 V at ff_hot. The floating top
plates of the hold pair follow the output common mode, so the x half of S3, whose middle node
is clamped to VMID, then sees about 0.15 V instead of millivolts and leaks, and VMID itself fell
by 54 mV with the leakage that the clamps return. A fresh review found that at a fifth the
mismatch samples missed both droop limits, and that units of 3 um and 2.4 um did not scale from
the reference's 2 um units by width: the 2.4 um slice gave a full bias 0.9 to 3.2 % above the
three-channel slice's by .op, which also raised the power figures of those rows.

Fix
---

The four-channel macro holds at a quarter of full bias, made from the reference's own 2 um
unit: one unit and a half always feed IB, four units and a half are steered, and a half unit is
two units in series. By .op its full bias is 1.0 to 1.5 % below the three-channel slice's and
its hold bias 0.246 to 0.248 of full. The droop bench now follows channel 3 through the frame:
hold bias from the early reading until 16 clocks before slot 3 (1736 clocks, or 6920 at rate 1)
and full bias through the slot to the late reading. Settling after the larger wake-up step was
judged again: 0.124 mV at ss_cold and 0.111 mV at ff_hot, both at rate 1, against 0.2 mV.

Result
------

The figures of the macro as built are those of the CI run in the note *Sign-off runs*, section
*Four-channel macro*, and of ``make neutral`` in the same note, section *Four-channel macro
against every three-channel row*.

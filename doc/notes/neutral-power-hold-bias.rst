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
50 % in the three-channel frame, but four OTAs instead of three, and the fourth channel also
carries its own share of the hold current for the rest of the frame.

Attempts
--------

The hold bias of the four-channel macro was lowered in its own output slice
(circuit/gotsam_neutral_bias_output.sp); full bias, the reference and the three-channel slice
stayed as they were. Each step was judged by the power bench at tt and by the droop bench of
the macro, in which every channel waits at hold bias between two readings taken at full bias,
as channel 3 does in the frame, at ff_hot and 105 C.

.. list-table::
   :header-rows: 1

   * - Hold bias
     - Power at tt
     - Droop over 186 us
     - Droop over 740 us
   * - a third (the three-channel slice)
     - 1.561 mW
     - 0.0072 mV (three-channel macro)
     - 0.0187 mV (three-channel macro)
   * - a quarter
     - 1.506 mW
     - 0.027 mV
     - 0.089 mV
   * - a sixth
     - 1.346 mW
     - 0.163 mV
     - 0.507 mV
   * - a fifth
     - 1.415 mW
     - 0.077 mV
     - 0.238 mV

The power fell faster than the hold current alone would explain, and the droop rose steeply. At
a sixth a waiting channel's output common mode fell from 0.90 to 0.72 V at ff_hot (0.77 V at
ss_cold). The floating top plates of the hold pair follow the output common mode, so the x half
of S3, whose middle node is clamped to VMID, then sees about 0.18 V instead of millivolts and
leaks. At full bias, where the droop rows of the three-channel macro are judged, the same
channels drooped by 0.0014 mV and 0.0045 mV.

Fix
---

The four-channel macro holds at a fifth of full bias: one unit of 2.4 um always feeds IB and
four more are steered, each 1.2 of the reference's 2 um units at the same length, so full bias
is unchanged. Its droop bench keeps the bias sequence of the frame, so the droop rows of
signoff/gotsam_neutral.toml judge the leakage at hold bias. Settling after the larger wake-up
step was judged again, at a sixth first: 0.121 mV at ss_cold and rate 1 and 0.108 mV at ff_hot
and rate 1, against 0.2 mV.

Result
------

The figures of the macro as built are those of the CI run recorded in the note *Sign-off runs*,
section *Four-channel macro*, and of ``make neutral`` in the note *Four-channel macro against
every three-channel row*.

Supply rejection in hold when hot at the low supply
===================================================

Failure
-------

The psrr bench at ff, 105 C and 1.62 V with passives low (ff_hot with its supply set) missed
60 dB. Over the row's 8 seeds on the merged extraction it gave 44.4 dB at worst at rate 0 and
57.2 dB at rate 1. The locked psrr row runs ff_hot at 1.98 V, and the crossing run held no psrr
bench, so no run had seen it. The crossing is now the row ``psrr_low_supply`` of
signoff/gotsam.toml.

Cause
-----

The operating point of the schematic at that crossing and rate 0, on the OTA of the note *Hold
settling at half bias when hot at the low supply*, puts OUTP of the channel holding +0.6 V at
1.200 V and its fold node at 1.284 V. The fold source has 0.336 V across it and the PMOS
cascode 0.083 V against a saturation voltage of 0.095 V, so the cascode is in triode (output
conductance 0.32 mS against 8 uS on the other side). The side in triode follows VDD through
its fold source and the other side does not, so supply ripple appears differentially.

The cascode gate came from a standard-Vt diode (w 0.8 um, l 2 um, 2.5 uA) in strong inversion,
whose gate voltage falls with temperature by about 0.9 mV/K, while the cascodes work in weak
inversion and fall by about 1.6 mV/K. The fold sources therefore had 0.23 V at ss_cold and
0.33 to 0.36 V at 105 C, which left the cascodes too little at the top of the swing on a 1.62 V
supply.

Attempts
--------

Schematic operating points over the corners and the crossings, with the fold-source voltage
as the figure to hold near 0.2 V. The first three were run on an earlier state of the OTA.

- a high-Vt diode at the cascodes' current density (w 9 um, l 0.5 um): 0.06 to 0.08 V, so the
  threshold gap alone is too small, and the fold sources left saturation (PSRR 47 dB at ff,
  105 C, 1.62 V and 54 dB at ss_cold)
- a high-Vt diode of the old size (w 0.8 um, l 2 um): 0.26 to 0.41 V, as sensitive to
  temperature as before
- a high-Vt diode of w 2 um, l 1 um: 0.15 to 0.23 V and PSRR at least 66.4 dB, but the OTA gain
  at ss_cold and rate 0 fell 1.1 dB against the standard diode
- a high-Vt diode of w 1.5 um, l 1 um: PSRR at least 66.3 dB on the nominal schematic at the
  failing crossing (the fix)

With the final OTA's devices and a 0.84 kOhm zero resistor, diodes of w 1.0 um and 0.7 um gave
63.5 and 58.1 dB at ff, 105 C, 1.62 V on the nominal schematic, for 0.2 and 0.5 deg more phase
margin at ss, -40 C, 1.62 V with the passives low.

Fix
---

The cascode bias diode is a pfet_01v8_hvt of w 1.5 um and l 1 um, drawn where the old diode was.
It runs near weak inversion as the cascodes do, so the two gate voltages move together with
temperature. On the schematic the fold sources keep 0.17 to 0.26 V over the locked corners and
the crossings, and at the crossing that failed they have 0.233 V and the cascodes 0.187 V
(saturation voltage 0.091 V).

Result
------

``signoff sim`` of the psrr bench on the merged extraction over the row's 8 seeds: 64.0 dB at
worst at ff, 105 C, 1.62 V and rate 0 (sample 2), and 67.5 dB at rate 1. The locked psrr row
gave 65.2 dB at worst (ss_cold, rate 0, sample 1). The diode cost 0.5 deg of differential phase
margin at ff_hot (61.3 deg at worst at the locked corners) and left 58.2 deg at ss, -40 C,
1.62 V with the passives low, which stays listed in ``signoff/pending``. Settling at ss, 105 C,
1.62 V on the merged extraction was 0.161 mV, and the drawn channel's rows passed with a ring
ratio of 6.4 % at worst.

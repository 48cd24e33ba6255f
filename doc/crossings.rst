Crossings of the ranges
=======================

The locked corners take the process, supply and temperature extremes together. We ran each
block's shortest bench once more at the crossings that the specification's ranges allow, with
``make crossings`` on 2026-12-24. Every block was simulated from its schematic, because the
channel was not drawn yet at that point. Mismatch samples were left out (``--samples 0``).
The OTA's compensation capacitors were 1.5 pF then. After the OTA changes of the notes *Hold
settling at half bias when hot at the low supply* and *Supply rejection in hold when hot at the
low supply*, and with every multi-finger OTA device written as m= fingers, the stability bench
was run again at every crossing on 2026-12-26, with the same ``signoff sim`` commands, and the
phase margins below are from that run. The other columns were
not run again.

The crossings that have no locked corner are defined in ``benches/crossings.toml``, which adds
corners to the sign-off configuration for this run only. Fast and hot at low supply is the
locked corner ff_hot with the supply set to 1.62 V (``--at vdd=1.62``), which keeps its passives
low.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply, passives
   * - slow and cold
     - ss, -40 C, 1.62 V, high (the locked ss_cold)
   * - fast and hot at low supply
     - ff, 105 C, 1.62 V, low
   * - passives low against slow transistors
     - ss, -40 C, 1.62 V, low
   * - passives high against fast transistors
     - ff, 105 C, 1.98 V, high
   * - sf and fs
     - sf and fs, -40 C and 105 C, 1.62 V, nominal

Benches
-------

- switches and mux: ``switch_ron``, the .dc on-resistance sweep of each switch
- OTA and CMFB: ``stability``, the differential and common-mode loop margins at both rates
- channel: ``sample_error`` at both rates
- bias: ``startup``, from the supply ramp

Results
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sampled-value error
     - Phase margin, DM / CM
     - Start-up
     - Worst switch against its budget
   * - ss_cold
     - 0.163 mV
     - 65.0 / 84.7 deg
     - 2.44 us
     - S3 2169 Ohm of 3 kOhm
   * - ff_hot at 1.62 V
     - 0.445 mV
     - 60.6 / 85.9 deg
     - 2.44 us
     - S3 2066 Ohm of 3 kOhm
   * - ss_cold, passives low
     - 0.178 mV
     - 58.2 / 81.2 deg, missed
     - 2.76 us
     - S3 2169 Ohm of 3 kOhm
   * - ff_hot, passives high
     - 0.239 mV
     - 67.4 / 89.1 deg
     - 2.44 us
     - S3 1702 Ohm of 3 kOhm
   * - sf, -40 C
     - 0.179 mV
     - 63.0 / 88.3 deg
     - 2.76 us
     - S3 1668 Ohm of 3 kOhm
   * - sf, 105 C
     - 0.409 mV
     - 62.4 / 87.3 deg
     - 2.44 us
     - S3 2305 Ohm of 3 kOhm
   * - fs, -40 C
     - 0.161 mV
     - 62.8 / 81.4 deg
     - missed
     - S3 1897 Ohm of 3 kOhm
   * - fs, 105 C
     - 0.381 mV
     - 63.3 / 85.0 deg
     - 2.36 us
     - S3 2508 Ohm of 3 kOhm

The limits are 1.0 mV, 60 and 45 deg, 20 us, and the budgets of the note *Switch
on-resistance*. Every figure is the worst over the channels and both rates.

Phase margin at ss and -40 C with the passives low
---------------------------------------------------

With the passives low the MIM compensation capacitor is about 20 % below its value at the
locked ss_cold corner, so the hold loop with the mux open crosses over higher and keeps
58.2 deg at rate 0 and 59.5 deg at rate 1. Every change to the OTA that recovered the margin
(a larger capacitor or narrower PMOS cascodes) also slowed half-bias settling at ss, 105 C and
1.62 V past its row on the merged extraction (the note *Hold settling at half bias when hot at
the low supply*). The crossing has no locked corner, so the miss is listed in
``signoff/pending`` with this figure. The drawn channel's ring ratio, the closed-loop check of
the same loop, was not run at this crossing.

Start-up at fs and -40 C
------------------------

At fs, -40 C and 1.62 V the start-up bench never reports settled. In the sample window the
output common mode of the two full-scale channels stays 6 to 17 mV below the input common mode
at every clock, against the row's 10 mV, while the channel at zero input is within 3.3 mV and
every bias copy is settled. The error moves with the CMFB's four-clock cycle and appears only
with a differential input, so we take it to come from the transfer kicks, which connect refresh
capacitors charged to INP and INN (0.6 V apart) to outputs that sit together at the virtual
ground. This cause was inferred from the waveforms and not isolated by a separate run.
The sampled-value error at the same crossing is 0.161 mV, so the held values are not affected.

The crossing has no locked corner, so the miss is listed in ``signoff/pending`` with this
figure. A cure would change the CMFB, for example by charging both refresh capacitors to the
input common mode, and it would have to be drawn again.

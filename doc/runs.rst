Sign-off runs
=============

First whole run
---------------

``signoff run signoff/gotsam.toml`` was run on 2026-12-24 on an 8-core machine with nothing
else running. Every analog block was simulated from its SPICE netlist (schematic, with
estimated wire loads). No block is drawn or extracted yet, so the rows whose text says
"extracted channel" are met or missed on the schematic only. The run took 32 minutes of wall
time and 215 CPU-minutes.

The verdict was SIGNOFF FAIL, because the settling row was missed and was not yet on the
pending list. Every other row that has a bench was met, and the rows of the model, the logic
bench and the flow had no bench. The settling row has been listed since.

Continuous integration
----------------------

``.ci/run`` in a fresh clone, with an empty HOME and nothing beside the clone, passed the 46
unit tests and ended ``signoff run`` with SIGNOFF OPEN: settling is the one measured row that
is missed, and the rows of the parts not built yet are open. It took 30.5 minutes of wall time
and 193 CPU-minutes, before the power bench's time step was widened. The power run is the last
that ``signoff run`` starts, so it sets the end of the run.

Run time of each bench
----------------------

The times are the wall time of each ngspice run, taken from the times of its files by
``scripts/run_times.py build/signoff/gotsam``. With eight runs on eight cores each run had a
core to itself, so they stand for CPU time.

+------------------+--------+--------------+--------------+
| Bench            |   Runs | Longest, min |   Total, min |
+==================+========+==============+==============+
| droop            |      6 |          0.4 |          1.9 |
+------------------+--------+--------------+--------------+
| frame            |     12 |         10.7 |        114.1 |
+------------------+--------+--------------+--------------+
| power            |      1 |         10.7 |         10.7 |
+------------------+--------+--------------+--------------+
| psrr             |     48 |          0.1 |          2.2 |
+------------------+--------+--------------+--------------+
| sample_error     |     54 |          1.0 |         41.7 |
+------------------+--------+--------------+--------------+
| settling         |      6 |          4.9 |         27.1 |
+------------------+--------+--------------+--------------+
| skew             |      3 |          0.4 |          0.9 |
+------------------+--------+--------------+--------------+
| stability        |      6 |          0.1 |          0.7 |
+------------------+--------+--------------+--------------+
| startup          |      3 |          8.1 |         23.1 |
+------------------+--------+--------------+--------------+
| all              |    139 |              |        222.4 |
+------------------+--------+--------------+--------------+

The frame runs cost most, about 1.2 s for each clock of the modulator, because every clock
brings eight edges, each of which restarts ngspice's time step. Two changes came from this
record:

- The power bench keeps the modulator capacitor connected instead of switching it. Each OTA is
  class A, so a switching load only moves charge between its branches: with the capacitor
  switching, the same frame gave the same 1.2192 mW at tt and took 53 minutes instead of 9.
- The start-up bench ends inside the first sample window, while the mux is open, so its
  modulator capacitor is left connected too. At tt it then gave 2.442 us against 2.438 us with
  the capacitor switching, in 1.8 minutes instead of 8.

The power bench also takes time steps of up to 20 ns rather than 2 ns, since nothing in it
switches between the clock edges; it gave the same 1.2192 mW in 7 minutes.

KLU is used in the transient benches, where it was about a quarter faster on a settling run.
It lost the operating point of the stability bench, so the .ac benches keep ngspice's own
solver.

Settling at ff_hot and rate 1
-----------------------------

The settling bench prints the error of every judged phase with the boundaries of each slot.
At ff_hot and rate 1 the run above gave:

.. list-table::
   :header-rows: 1

   * - Channel
     - Judged phases
     - Worst
     - Where
   * - 0
     - 26
     - 0.096 mV
     - last phase, after a slow drift through the window
   * - 1
     - 31
     - 0.242 mV
     - first phase of the conversion, 8 clocks after the bias change
   * - 2
     - 31
     - 0.191 mV
     - first phase of the conversion

In channels 1 and 2 the error falls from the first phase to about 0.03 mV within five
clocks and then drifts to about 0.09 mV by the end of the window. Channel 0 has been at full
bias since the hold began and shows only the drift. The other corners and rates were within
0.193 mV.

Checks of the method
--------------------

These runs were made once with ``signoff sim`` on 2026-12-24, on the schematic, after the
wake-up and the mux T-switches were in and before the OTA's compensation capacitors were
reduced to 1.0 pF.

PSRR against a transient run
    Bench ``psrr_transient`` runs the .ac of the psrr bench and then, in the same run, a
    transient with a 10 mV tone at 2.048 kHz on the supply, whose last period gives the
    amplitude of the differential output. Without mismatch the channel at zero input has no
    differential output, so the full-scale channels are compared.

    .. list-table::
       :header-rows: 1

       * - Corner
         - .ac, channels 0 and 2
         - transient, channels 0 and 2
       * - tt
         - 78.15 and 78.15 dB
         - 78.04 and 78.03 dB
       * - ss_cold
         - 72.14 and 72.14 dB
         - 72.11 and 72.11 dB
       * - ff_hot
         - 83.44 and 82.06 dB
         - 83.09 and 81.80 dB

    The two agree within 0.4 dB.

Tolerance
    Bench ``settling`` and bench ``sample_error`` at ff_hot and rate 1, with reltol of 1e-4
    (signoff/gotsam.toml) and once with 1e-5 (a copy of that configuration in build/):

    .. list-table::
       :header-rows: 1

       * - Bench
         - reltol 1e-4, channels 0, 1, 2
         - reltol 1e-5, channels 0, 1, 2
       * - settling
         - 0.1382, 0.1278, 0.1410 mV
         - 0.1380, 0.1288, 0.1428 mV
       * - sample_error
         - 0.2498, 0.0000, 0.2505 mV
         - 0.2467, 0.0000, 0.2474 mV

    The figures move by at most 3.1 uV, against limits of 0.2 and 1.0 mV. The 1e-5 settling run
    took 8.5 minutes against 4.8 minutes, on a loaded machine.

Full slots at ff_hot
    ``make slots`` runs channel 0 through one full slot of each frame (the whole sample window,
    8 reset clocks and the conversion) against the clock stopped high at the slot's last clock.
    ``settling_error.py --in-place`` prints the worst phase and, apart from it, the drift from the
    first judged phase to the last, because the drift and the residue can have opposite signs.
    The drift figures below were read from the same logs.

    .. list-table::
       :header-rows: 1

       * - Frame
         - Judged phases
         - Worst phase
         - Drift, first to last
         - Run time
       * - 4096 Hz, rate 0, 776-clock slot
         - 762
         - 0.041 mV
         - 0.032 mV
         - 15 min
       * - 1024 Hz, rate 1, 3080-clock slot
         - 3066
         - 0.132 mV
         - 0.109 mV
         - 61 min

    At rate 1 the error moves steadily from -0.02 mV at the start of the conversion to -0.13 mV
    at its end, so the value with the clock running drifts by 0.11 mV over 244 us, far more than
    the droop with the clock stopped. Over the same time the common mode of VM rises by about
    4 mV while the modulator switches, because the CMFB is static in hold. The drift stays
    under 0.2 mV in both frames, but its leakage path has not been isolated. Only slot 0 was
    run; a channel that has been at hold bias and woke (slots 1 and 2) was not run through a
    full-length slot.

Power with the wake-up
    Bench ``power`` at tt gave 1.2228 mW, against 1.2192 mW before the wake-up, an increase of
    3.6 uW.

Extracted channel
-----------------

``signoff extract signoff/channel.toml`` gives 261 devices for one channel, one for each finger
and capacitor unit, against 86 device lines in the schematic. Single runs of the core benches
with three extracted channels, at tt on 2026-12-24 and on a machine running other simulations
at the same time, took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Schematic
     - Extracted
   * - frame, three frames, rate 0, full scale
     - 10.7 min
     - 17.1 min
   * - sample_error, rate 0
     - 0.8 min
     - 1.2 min

Since the frame runs would then set CI's length, the frame bench now ends after its second
test-length frame, which is the one judged, and ``frame_error.py`` takes the number of frames
in the run as an argument. The two configurations run side by side in ``make test``.

Small step in hold
------------------

The stability bench breaks the loop inside the channel, so it runs on the schematic blocks even
now that the channel is drawn. Bench ``channel_step`` judges the drawn channel's hold loop closed,
and row ``channel_ring`` of signoff/channel.toml holds it to at most 8.7 % on the extraction at
every corner and both rates. The channel holds zero at full bias with the mux open, and 10 fC is
put on each X in opposite directions through 50 fF in 1 ns. ``ring_ratio.py`` splits the
differential output into lobes on either side of its final value and prints the largest lobe,
with any before it, as feedthrough. The figure is the ratio of the extrema of the next two
lobes. It is 0 where no lobe after the largest passes the final value by 1 % of the step, or
where the first of them has no second. The run fails where the first is under 1 % and a later one
is not, or where the two extrema do not lie a half period apart within 25 %, the half period
being the time between the crossings of the final value on either side of the first one. 8.7 % is the ring of a second-order loop with 60 degrees of phase margin
(damping 0.614).

The runs below were made with ``signoff sim`` on 2026-12-25, on a machine that ran other
simulations at the same time. The loop-break figures are those of bench ``stability`` in the
hold with the mux open at zero input, from the schematic blocks.

.. list-table::
   :header-rows: 1

   * - Corner and rate
     - Extracted: ring extrema after the feedthrough, ratio
     - Schematic: ratio
     - Loop break, schematic: margin, crossover
   * - tt, rate 0
     - -0.243 and +0.0103 mV, 4.25 %
     - 5.34 %
     - 68.5 deg, 83 MHz
   * - ss_cold, rate 0
     - -0.791 and +0.0615 mV, 7.77 %
     - 11.43 %
     - 67.9 deg, 101 MHz
   * - ff_hot, rate 0
     - -0.108 mV and no second lobe, 0
     - 0.86 %
     - 66.5 deg, 72 MHz
   * - tt, rate 1
     - no swing past the final value, 0
     - 0.25 %
     - 68.1 deg, 47 MHz
   * - ss_cold, rate 1
     - no swing past the final value, 0
     - no reading (extrema 4.30 ns apart, half period 3.44 ns)
     - 70.3 deg, 56 MHz
   * - ff_hot, rate 1
     - 0.34 % of the step past the final value, 0
     - 0.87 %
     - 66.7 deg, 41 MHz

The row is met, at 7.77 % at worst (ss_cold, rate 0). Each run took 10.6 to 11.5 s (67 s for
the six, from ``scripts/run_times.py``), against 2.8 minutes for one run of the bench as it was
before.

Reading of the earlier check
    The bench used to read the ratio of the second excursion from the final value to the first as
    a damping, and at ss_cold and rate 0 it gave 13.1 % (55.2 degrees) on the extraction and
    25.9 % (42.6 degrees) on the schematic. Those two excursions are the feedthrough and the first
    swing of the ring. The kick lands on X,
    and until S2 and the OTA respond the bottom plates follow X through the hold pair, so the
    output is first pulled the wrong way through S2 (about 3.6 times the step, 1 ns after the
    kick). The loop then pulls it past its final value. On the extraction at ss_cold and rate 0
    the two are 2.2 ns apart, where the ring's half period is 3.4 to 3.7 ns, so their ratio is no
    damping. The charge does not first land on the output load, as this note said before.

Phase margin against the ring
    At ss_cold and rate 0 on the schematic the loop-break bench gives 67.9 degrees and the ring
    reads 11.4 %, which a second-order loop would have at about 57 degrees. Both benches simulate
    the same loop. We fitted, once and with a script that is not part of the project, damped
    exponentials to each saved step response from 2.5 ns after the kick, and a rational function
    to each loop gain that the loop-break bench wrote, whose roots of 1 + T give the closed-loop
    poles. The two agree within 0.015 in damping and 7 % in ring frequency at all six cases:

    .. list-table::
       :header-rows: 1

       * - Corner and rate
         - From the loop gain, schematic
         - From the step, schematic
         - From the step, extracted
       * - tt, rate 0
         - 0.687, 153 MHz
         - 0.700, 146 MHz
         - 0.812, 103 MHz
       * - ss_cold, rate 0
         - 0.583, 188 MHz
         - 0.598, 180 MHz
         - 0.721, 135 MHz
       * - ff_hot, rate 0
         - 0.806, 101 MHz
         - 0.819, 94 MHz
         - 0.907, 54 MHz
       * - tt, rate 1
         - 0.880, 50 MHz
         - 0.888, 47 MHz
         - 0.968, 27 MHz
       * - ss_cold, rate 1
         - 0.742, 100 MHz
         - 0.755, 96 MHz
         - 0.845, 70 MHz
       * - ff_hot, rate 1
         - 0.824, 47 MHz
         - 0.835, 44 MHz
         - 0.923, 27 MHz

    The hold loop is not second order. At ss_cold and rate 0 it crosses over at 101 MHz, but its
    phase is -142 degrees at twice that frequency, so the closed loop rings near 190 MHz with a
    damping of 0.58 that the 68 degrees at the crossover do not show. The sensitivity peak of the
    loop gain, the largest of 1 / (1 + T), is highest where the ring is (3.7 dB at ss_cold and
    rate 0, against 2.7 to 3.2 dB elsewhere). The loop-break figure stays the stability row's,
    and the ring row adds the closed loop of the extraction, whose damping is 0.08 to 0.12 higher
    than the schematic's.

Slow pole in the reading
    The closed loop also has a real pole with a time constant of 5 to 7.5 ns at ss_cold, which
    carries 2.5 to 18 % of the step 2.5 ns after the kick in the fits. Its lobe lies on the side
    of the feedthrough, so it adds to the second ring extremum. On the extraction at ss_cold and rate 0 the ring alone has a ratio of
    3.8 % (damping 0.721) where the reading gives 7.77 %. A slow pole on the other side would
    hide part of a ring instead. At tt and ff_hot and rate 0 the response is within 0.01 % of the
    step of its final value from 15 ns after the kick. On the schematic at ss_cold and rate 1 the slow
    pole carries the second lobe to 4.30 ns after the first, against a half period of 3.44 ns, so
    that run gives no reading. That case is not a row.

Kick size and tolerance
    The kick of 100 fC that the plan asked for drives X 102 mV apart before S2 and the OTA catch
    up, against 10 mV for 10 fC, beyond the linear range of the input pair, and the output common
    mode moves by 3.5 mV against 0.043 mV. The ratio then grows with the kick, on the extraction
    at ss_cold and rate 0:

    .. list-table::
       :header-rows: 1

       * - Kick
         - Step
         - Ring extrema after the feedthrough
         - Ratio
       * - 2.5 fC
         - -0.428 mV
         - -0.199 and +0.0154 mV
         - 7.75 %
       * - 10 fC
         - -1.713 mV
         - -0.791 and +0.0615 mV
         - 7.77 %
       * - 50 fC
         - -8.565 mV
         - -3.281 and +0.316 mV
         - 9.62 %
       * - 100 fC
         - -17.13 mV
         - -3.211 and +0.695 mV
         - 21.6 %

    At tt and rate 0, 2.5 fC gives 4.21 % against 4.25 %. The kick stays at 10 fC. With the
    earlier bench at 10 fC the extrema were +6.090, -0.797 and +0.0627 mV at reltol 1e-4 and
    +6.093, -0.797 and +0.0627 mV at 1e-6, so numerical noise did not cause the difference
    between the 10 fC and 100 fC readings; the input pair's range did. The bench runs at reltol
    1e-6 all the same, since its smallest extrema are 10 uV. Its own ``.options`` line follows
    the configuration's in the deck that signoff writes, and the run log of a copy that printed
    the options showed 1e-06. A largest step of 0.2, 0.1 and 0.05 ns gave 7.87, 7.81 and 7.79 %
    at ss_cold and rate 0 on a form of the bench with 16 clocks of sample window, and 0.1 ns is
    kept.

Shorter run
    The bench used to run a test-length frame, a sample window and 2 us of hold before the kick,
    18.9 us in all. It now starts from an operating point with both CMFB switch pairs closed and
    kicks 0.48 us later, and it ends 100 ns after the kick. From 60 ns after the kick every run
    was within 0.002 % of the step of its final value. With the same kick, tolerance and step, the earlier warm-up
    gave 7.80 % at ss_cold and rate 0 against 7.77 % (and 0 against 0 at rate 1), in 389 s
    against 11 s. Ending 150 ns after the kick moved no figure by more than 0.0003 points.

Hold with the mux open
    The loop-break bench now drives SEL0 from a source and adds the hold with the mux open at
    minus full scale, zero and plus full scale. With the mux open the margin is 0.3 to 1.0
    degrees below the hold with the mux closed and the modulator capacitor off, and the input
    level moves it by 0.1 degrees at most:

    .. list-table::
       :header-rows: 1

       * - Corner and rate
         - Mux closed, load off
         - Mux open, -full scale, zero, +full scale
       * - tt, rate 0
         - 68.8 deg
         - 68.4, 68.5, 68.4 deg
       * - ss_cold, rate 0
         - 68.4 deg
         - 67.9, 67.9, 67.9 deg
       * - ff_hot, rate 0
         - 67.3 deg
         - 66.6, 66.5, 66.6 deg
       * - tt, rate 1
         - 68.6 deg
         - 68.1, 68.1, 68.1 deg
       * - ss_cold, rate 1
         - 70.7 deg
         - 70.2, 70.3, 70.2 deg
       * - ff_hot, rate 1
         - 67.7 deg
         - 66.8, 66.7, 66.8 deg

    The differential row's worst is now 66.5 degrees (ff_hot, rate 0), and the common-mode
    margin in the new cases is at least 82.8 degrees. Each stability run took 9 to 12 s. Both
    benches hold the channel at full bias. Channels 1 and 2 spend most of the hold at hold bias
    with the mux open. A copy of the loop-break bench with every channel at hold bias, run once
    at rate 0 and not part of the project, gave 66.7 to 70.4 degrees and sensitivity peaks of 2.5
    to 2.7 dB, against 2.9 to 3.7 dB at full bias, so hold bias is not the worse case.

No change to the circuit
    The row is met with 0.93 points to spare, and the ring at its worst case has a damping of
    0.72 by the fit. A copy of the schematic with S2 at 8 um rather than 4 um moved the pair at
    ss_cold and rate 0 from a damping of 0.598 at 180 MHz to 0.613 at 200 MHz, so S2 does not set
    the ring, and S2 was left as it is. That copy's step gave no reading, since a real pole of
    1.8 ns then carried a third of the step.

Continuous integration with the drawn channel
---------------------------------------------

``.ci/run`` was run on 2026-12-24 in a fresh clone, with an empty HOME, at commit 55cc2e1,
which reduced the OTA's compensation capacitors to 1.0 pF. It passed the 60 unit tests, and
``make test`` ran the two configurations side by side: signoff/channel.toml ended SIGNOFF PASS
(DRC, LVS, extraction, the channel_sample_error row and the crossed-X-taps fault), and
signoff/gotsam.toml ended SIGNOFF OPEN with 16 of 23 rows met; the seven open rows are those of
the model, the logic bench and the flow, which are not built. Its planted fault (the VMID
divider) was caught. The README's table of results gives the figures of this run.

In signoff/gotsam.toml every run's cells.spice holds gotsam_channel "extracted by Magic",
while gotsam_bias and gotsam_mux come from their SPICE netlists, and signoff writes "met on
the schematic" as the status of every row and "schematic" as the netlist in values.csv. In
signoff/channel.toml, where the channel alone is simulated, the row's status is "met". Only
these outputs were read; signoff's rule for the label was not looked into further.

The run took 65.8 minutes of wall time and 515 CPU-minutes of user time, against the 45
minutes that the plan allows on 8 cores and the 30 that the specification aims at. This is
not met and stands in ``signoff/pending`` (``ci_time``). The frame bench already ends after
its judged frame and the two configurations already run side by side; the run is bound by CPU
time (515 CPU-minutes on 8 cores is 64 minutes), so only cheaper benches can shorten it. The
run times below are from ``scripts/run_times.py`` on the clone's build/signoff/gotsam and
build/signoff/channel; with both configurations running, slightly more runs than cores were
active at times, so a run's wall time can exceed its CPU time.

+----------------------+--------+--------------+--------------+
| Bench                |   Runs | Longest, min |   Total, min |
+======================+========+==============+==============+
| droop                |     70 |          1.5 |         55.9 |
+----------------------+--------+--------------+--------------+
| frame                |     12 |         19.4 |        212.2 |
+----------------------+--------+--------------+--------------+
| power                |      1 |         17.0 |         17.0 |
+----------------------+--------+--------------+--------------+
| psrr                 |     48 |          0.2 |          4.7 |
+----------------------+--------+--------------+--------------+
| sample_error         |     54 |          2.5 |        109.8 |
+----------------------+--------+--------------+--------------+
| settling             |      6 |         16.9 |         96.1 |
+----------------------+--------+--------------+--------------+
| skew                 |      3 |          2.6 |          6.3 |
+----------------------+--------+--------------+--------------+
| stability            |      6 |          0.1 |          0.6 |
+----------------------+--------+--------------+--------------+
| startup              |      3 |          4.8 |         13.8 |
+----------------------+--------+--------------+--------------+
| channel_sample_error |      6 |          1.5 |          8.0 |
+----------------------+--------+--------------+--------------+
| all                  |    209 |              |        524.4 |
+----------------------+--------+--------------+--------------+

The frame runs cost 1.9 times their schematic figure of the first whole run (12 runs, 114
minutes, three frames then, two now), and the sample_error runs 2.6 times. The frame runs and
the 54 sample_error runs hold 61 % of the CPU time; their largest time step (1 ns and 2 ns)
and the number of mismatch runs are where a shorter CI would start, each checked against the
figures of this run before it is kept.

Wider time steps in the frame and settling benches
--------------------------------------------------

To shorten CI, the largest time step of the frame and settling benches was raised from 1 ns to
4 ns in copies of the two decks, and each was run once with ``signoff sim`` on 2026-12-24 at its
worst case of the CI run above, with three extracted channels. The sample_error deck was run
once with its largest step raised from 2 ns to 8 ns. The machine was running other simulations
at the same time.

.. list-table::
   :header-rows: 1

   * - Bench and case
     - CI run, largest step as committed
     - Wider step
   * - frame, ff_hot, full scale, rate 1
     - 0.3317 mV, 946 s
     - 0.3199 mV, 983 s (4 ns)
   * - settling, ss_cold, rate 1
     - 0.1179 mV, 894 s
     - 0.1029 mV, 733 s (4 ns)
   * - sample_error, ff_hot, rate 1
     - 0.2676 mV, 98 s
     - 0.2674 mV, 96 s (8 ns)

The frame and sample_error runs took as long as before, and the settling run a fifth less,
while its figure moved by 15 uV. The time step of these runs is set by the edges of the
clock, the modulator phases and the sequencer's outputs, after each of which ngspice restarts
from a small step, and not by the largest step. The wider steps were not kept.

A run's cost follows the number of transistors. Magic writes one device for each finger, so
each extracted channel holds 237 transistors against about 80 in the schematic, and a frame
run takes about 2 s for each modulator clock. A CI within 45 minutes would need about 360
CPU-minutes, while the benches of the locked rows, their mismatch samples and the project's
own droop rows take about 520. We therefore keep ``ci_time`` in ``signoff/pending`` with its
figure. The attempts so far are ending the frame bench after its judged frame, running the two
configurations side by side, and the wider steps above.

Continuous integration with the model, the logic and the flow
-------------------------------------------------------------

``.ci/run`` was run on 2026-12-25 in a fresh clone, with an empty HOME, at commit 1ceae33. It
passed the 170 unit tests, and both configurations ended SIGNOFF PASS. signoff/gotsam.toml met
all 23 of its rows. The stretch row of the model's SNDR was missed at tt and ff_hot (76.99 dB
at worst against 80 dB) and gates nothing. Its three planted faults were caught: the VMID
divider on ``droop_4096``, the bias block's reference multiplier on ``sndr``, and feedback
opening with sample on ``logic_bench``. signoff/channel.toml caught the crossed X taps on LVS.
The transistor figures are those of the run at 55cc2e1, except the frame rows, which moved by
up to 0.21 uV with the reset of the mode registers (the note *Mode registers after power-up*).

The run took 88.8 minutes of wall time and 614 CPU-minutes of user time, against the 45 minutes
that the plan allows and the 30 that the specification aims at, so ``ci_time`` stays in
``signoff/pending``. The runs of the rows took 4495 s, and the three faults 802 s after them,
most of it the model bench at three corners under the reference fault. The run times below are
from ``scripts/run_times.py`` on the clone's build/signoff/gotsam and build/signoff/channel.
The flow uses two cores, so its CPU time is about twice the figure below.

+----------------------+--------+--------------+--------------+
| Bench                |   Runs | Longest, min |   Total, min |
+======================+========+==============+==============+
| droop                |     70 |          1.3 |         64.4 |
+----------------------+--------+--------------+--------------+
| flow                 |      1 |          2.0 |          2.0 |
+----------------------+--------+--------------+--------------+
| frame                |     12 |         21.9 |        239.3 |
+----------------------+--------+--------------+--------------+
| logic                |      1 |          0.1 |          0.1 |
+----------------------+--------+--------------+--------------+
| model                |      3 |          7.6 |         22.8 |
+----------------------+--------+--------------+--------------+
| power                |      1 |         18.1 |         18.1 |
+----------------------+--------+--------------+--------------+
| psrr                 |     48 |          0.2 |          4.8 |
+----------------------+--------+--------------+--------------+
| sample_error         |     54 |          2.9 |        120.7 |
+----------------------+--------+--------------+--------------+
| settling             |      6 |         17.1 |        100.7 |
+----------------------+--------+--------------+--------------+
| skew                 |      3 |          2.5 |          6.7 |
+----------------------+--------+--------------+--------------+
| stability            |      6 |          0.1 |          0.7 |
+----------------------+--------+--------------+--------------+
| startup              |      3 |          5.3 |         15.3 |
+----------------------+--------+--------------+--------------+
| channel_sample_error |      6 |          2.1 |         11.5 |
+----------------------+--------+--------------+--------------+
| all                  |    214 |              |        607.0 |
+----------------------+--------+--------------+--------------+

The fault runs are not in the table. The frame and sample_error runs took 10 to 13 % longer
than at 55cc2e1. The likely cause is that more runs than cores were active while the model
bench and the flow ran beside them, which was not measured.

Merged extraction of the drawn channel
--------------------------------------

The layout step (the make rule of build/layout/gotsam_channel.gds, which ``make`` runs) reads
the GDS back into Magic, flattens it as signoff's own extraction does, and extracts it twice:
with one device a finger (237 transistors) and with ``ext2spice merge aggressive`` (87
transistors). Both keep the 22 cap_mim_m3_1 units, the two resistors and the 459 wiring
capacitors, 3128 fF in all, which is the figure that signoff's extraction gives for Magic's own
netlist. ``scripts/merge_fingers.py`` writes each merged MOS with m and mult both equal to its
number of fingers, so that the kit's models draw the spread of its whole area, and shares out
the junctions of its fingers (the note *Junction areas of Magic's merged fingers*).
``scripts/check_merge.py`` then compares every merged device with the fingers that it replaces
(width, length, l w mult, and the junction area and perimeter on each node) and fails the build
on any difference. Both configurations name the result as the channel's ``extracted``.

signoff simulates a project's own extraction as written and does not give its nets the
schematic's names. Magic names a net after a label in the top cell, so every net that a bench
probes must carry one: XP, XN, CMC and VBN were labelled already, and BP and BN are now labelled
on their metal4 runs beside the hold pair. Other inner nets keep Magic's names
(a_4613_12820#), which no bench probes.

signoff accepted the file on 2026-12-25:

- ``signoff extract signoff/channel.toml`` wrote build/extracted/gotsam_channel.spice, headed
  "extracted by the project", with 111 devices.
- ``signoff run signoff/channel.toml --only drc,lvs,pex`` printed PASS for pex ("3128 fF and 0
  resistors of wiring"), lvs ("110 devices and 13 ports match") and drc ("no violation").
- ``--only faults`` printed that crossed_x_taps was "caught by lvs:gotsam_channel", with xp and
  xn wired differently in the layout. Its build remakes the merged netlist, and in a copy of
  the tree with the fault applied, pex also refused that netlist as "not an extraction of this
  cell".

The runs below were made with ``signoff sim`` on 2026-12-25, with the bias block and the mux
from their SPICE netlists and three channels from either extraction. Runs on Magic's own
extraction used a copy of signoff/gotsam.toml in build/ without the ``extracted`` line, except
where the table names the sign-off run of commit 79d93cb, which simulates Magic's extraction.

Cost
~~~~

Each time is the user CPU time that ``/usr/bin/time`` reported for one ``signoff sim`` command
with ``-j 1`` and a single ngspice run, which includes under 5 s of signoff's own work. The two
runs of each bench ran side by side on the 8-core machine while other simulations were running.

.. list-table::
   :header-rows: 1

   * - Run
     - Magic's extraction
     - Merged
     - Ratio
   * - frame, tt, full scale, rate 0
     - 1058 s
     - 370 s
     - 2.86
   * - sample_error, tt, rate 0, nominal
     - 111 s
     - 48 s
     - 2.31

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Bench and case
     - Magic's extraction, channels 0, 1, 2
     - Merged, channels 0, 1, 2
     - Largest difference
   * - frame, tt, full scale, rate 0
     - 0.104854, 0.143516, 0.029334 mV
     - 0.104848, 0.143508, 0.029340 mV
     - 0.008 uV
   * - sample_error, tt, rate 0
     - 0.1477, 0.00170596, 0.1512 mV
     - 0.1477, 0.00170216, 0.1512 mV
     - 0.004 uV
   * - sample_error, ff_hot, rate 1 (Magic's from the run of 79d93cb)
     - 0.2608, 0.00230777, 0.2676 mV
     - 0.2608, 0.00230777, 0.2676 mV
     - none in the printed digits
   * - settling, ss_cold, rate 1 (Magic's from the run of 79d93cb)
     - 0.117828, 0.114229, 0.117907 mV
     - 0.117558, 0.114236, 0.117709 mV
     - 0.27 uV

The sample_error deck prints four digits, so its larger figures are compared to 0.1 uV. Every
figure is within 5 uV of Magic's. The merged settling run took 416 s of user time.

OTA offset over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

Bench ``ota_offset`` holds one channel in sample with S3 closed and the CMFB switches open,
with a bench-only servo on CMC, and prints the differential output of its operating point as
offset_mv. The outputs close the loop onto X, so this is the OTA's input-referred offset. It
sees every multi-finger device of the OTA, which the sampled-value error does not, because the
double sampling removes the offset. ``signoff sim`` runs seeds only for rows that have samples
and refuses ``--samples 1``, so benches/ota_offset.toml adds the bench and a stretch row of 30
samples at tt to signoff/gotsam.toml, outside signoff/ so that CI does not run it. It was run as
``signoff sim benches/ota_offset.toml ota_offset --samples 30`` and with 300.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Magic's extraction, sigma
     - Merged, sigma
     - Ratio
   * - 1 to 30
     - 0.878 mV
     - 1.114 mV
     - 1.27
   * - 1 to 300
     - 0.928 mV
     - 0.994 mV
     - 1.07

The 30 seeds miss the 25 % that the comparison allows. The netlist gives no cause: the check
of the layout step passes, and in ngspice one kit device with m = 16 and mult = 16 carries 16.00
times the current of one finger. The draws of the two netlists cannot be paired, because their devices differ in number and order,
and a sigma from 30 seeds scatters widely: over the ten runs of 30 seeds in the 300, it ranged
from 0.751 to 1.161 mV on Magic's extraction alone and from 0.789 to 1.155 mV on the merged
one, and the ratio of each pair ranged from 0.78 to 1.42. For two sets of 30 draws from the
same Gaussian, 95 % of the ratios of their sigmas lie between 0.69 and 1.45, and 18 % fall
outside 0.75 to 1.25 (200,000 trials with NumPy). With 300 seeds that range is 0.89 to 1.12,
and the ratio of 1.07 lies inside it. The means were 0.089 and -0.017 mV. The merged netlist
therefore shows the spread of Magic's within what 300 seeds can resolve, while the 30-seed
comparison, taken alone, is not met.

PSRR over mismatch
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/gotsam.toml psrr`` ran the psrr row with its 8 samples at each corner
and rate (48 runs), on each netlist. Each case has 24 figures (8 samples, 3 channels). The rms
column is the rms of the supply gain over those 24, in dB.

.. list-table::
   :header-rows: 1

   * - Corner and rate
     - Magic's extraction, worst and rms
     - Merged, worst and rms
   * - tt, rate 0
     - 73.05 dB, 77.87 dB
     - 72.67 dB, 77.61 dB
   * - tt, rate 1
     - 74.31 dB, 79.10 dB
     - 73.87 dB, 78.83 dB
   * - ss_cold, rate 0
     - 68.93 dB, 73.99 dB
     - 67.49 dB, 72.71 dB
   * - ss_cold, rate 1
     - 71.51 dB, 76.53 dB
     - 70.38 dB, 75.76 dB
   * - ff_hot, rate 0
     - 75.82 dB, 79.62 dB
     - 75.45 dB, 79.60 dB
   * - ff_hot, rate 1
     - 78.21 dB, 81.10 dB
     - 77.66 dB, 81.11 dB

The row's worst is 68.93 dB on Magic's extraction, as in CI, and 67.49 dB on the merged one,
both against 60 dB. Over all 144 figures the rms gain is 77.39 and 76.67 dB, 8.6 % apart in
amplitude. The merged runs took 102 s of user time in all and Magic's 223 s.

Model at tt
~~~~~~~~~~~

``signoff sim signoff/gotsam.toml model --corner tt`` ran on the merged netlist in 292 s of user
time. Its noise deck probes BP and BN through the new labels. It gave sndr_db of 79.02, 78.88
and 78.74 dB and agreement_mv of at most 0.00019, against 78.7 dB at tt in the CI run at 1ceae33.

Shorter benches
---------------

Each transient bench now runs only the clocks that its figures read, except the droop bench,
which keeps its first frame (below). No row, corner, mismatch sample or input level was dropped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
   * - frame
     - from power-up, two test-length frames, the second judged
     - from power-up, one test-length frame, judged (``frame_error.py --frames 1 --warm-up 0``)
   * - sample_error
     - two test-length frames, the second judged
     - one frame
   * - settling
     - three frames: a warm-up, the judged frame and the references with the clock stopped
     - the sample window of a frame (40 clocks), the judged frame and the reference frame
   * - droop
     - a test-length frame, then a sample window and the hold, with steps of up to 0.2 us
     - the same frame, sample window and hold, with steps of up to 1 us and time points every
       0.1 us in both averaging windows (the cut of the first frame was tried and not kept)
   * - channel_sample_error
     - four frames cut after slot 0, the first a warm-up at plus full scale
     - three frames, at plus full scale, zero and minus full scale

The skew bench keeps its two frames, whose phases now come from benches/skew_phases.sp, since the
sample_error phases hold one frame. The file holds the same phases as before and the bench was
not run again. The droop and channel_step benches read their phases from
benches/droop_phases.sp, which keeps its first frame.

A cut is kept only if no figure moves by more than the larger of 5 uV and the smaller of a tenth
of its margin and a tenth of the figure, run by run. The runs before a cut are those of
``signoff sim signoff/gotsam.toml frame settling sample_error droop --samples 0 -j 4``, made on
2026-12-25 at commit 79d93cb with the three channels from Magic's extraction, which are the
netlists of the CI run at 1ceae33. Their worst figures equal that run's (0.332 mV frame,
0.268 mV sample_error, 0.118 mV settling, 0.014 mV droop at 1024 Hz). For channel_sample_error,
the uncut bench was run here on signoff/channel.toml. Each cut bench was then run with
``signoff sim`` at one corner and case at a time, on the same extraction. Every cut was run at
tt at each rate and, where it removes a warm-up, at ss_cold and rate 1, where start-up is
slowest. The sample_error, channel_sample_error and droop cuts were also run at the other
corners and rates of their rows, the settling cuts at ff_hot and rate 1, and the frame cut at
ff_hot with full scale and rate 1. The
other cases of the frame and settling rows and every mismatch sample have not been run on the
cut benches. ``scripts/compare_runs.py BEFORE AFTER --limits signoff/gotsam.limits.toml``
prints every figure of two such outputs with its tolerance and the time points of each run, so
the check can be repeated on the merged netlist at every corner.

The CPU time is the user time of the whole ``signoff sim`` command, which includes signoff's
own preparation of the netlists. Other simulations ran beside these on the same 8 cores, with a
load average between 2 and 10, and the CPU time of a time point changed with the load by about
1.5 times (sample_error at tt and rate 0: 9.8 ms uncut, 6.4 ms cut, at different loads). The
number of time points that ngspice reports does not depend on the load, and is given beside the
CPU time. Where the uncut run was not timed here, the time before is the wall time of the
baseline run from its files, with four runs side by side, and is marked "wall".

In the tables below each cell gives the figure before and after the cut, and in brackets the
tolerance, all in uV. The time points and the CPU time are given before and after.

sample_error, one frame:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 147.7 / 150.0 (14.8)
     - 1.7 / 0.0 (5.0)
     - 151.2 / 150.0 (15.1)
     - 16295 / 8404
     - 159 / 54
   * - tt, rate 1
     - 152.7 / 156.0 (15.3)
     - 1.9 / 0.7 (5.0)
     - 156.3 / 154.4 (15.6)
     - 16280 / 8384
     - 154 / 69
   * - ss_cold, rate 0
     - 159.4 / 161.6 (15.9)
     - 1.2 / 0.0 (5.0)
     - 162.1 / 162.0 (16.2)
     - 16285 / 8385
     - wall 136 / 66
   * - ss_cold, rate 1
     - 157.8 / 161.6 (15.8)
     - 1.3 / 0.4 (5.0)
     - 160.4 / 160.9 (16.0)
     - 16288 / 8371
     - 146 / 57
   * - ff_hot, rate 0
     - 211.1 / 206.3 (21.1)
     - 2.1 / 0.4 (5.0)
     - 216.0 / 207.5 (21.6)
     - 16178 / 8346
     - wall 108 / 72
   * - ff_hot, rate 1
     - 260.8 / 248.5 (26.1)
     - 2.3 / 0.0 (5.0)
     - 267.6 / 248.6 (26.8)
     - 16152 / 8335
     - wall 125 / 81

Every figure stayed within its tolerance. The zero-input channel moved from about 2 uV to under
1 uV. At ff_hot the full-scale channels fell by 5 to 19 uV, up to 71 % of the tolerance,
because the first frame after the operating point samples differently there (the note *First
frame after the operating point*). A sample window of 40 clocks ahead of the judged frame
brings ff_hot at rate 1 back to 262.3, 2.5 and 267.6 uV (1.5 uV at most from the uncut bench)
with 11042 time points against 8335. That version was not adopted, since the cut meets the
rule, but it is the one to take if the mismatch samples move further.

channel_sample_error, three frames (signoff/channel.toml):

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 147.4 / 149.6 (14.7)
     - 1.8 / 1.8 (5.0)
     - 151.2 / 151.2 (15.1)
     - 17923 / 13551
     - 42 / 32
   * - tt, rate 1
     - 152.6 / 156.3 (15.3)
     - 2.0 / 2.0 (5.0)
     - 156.8 / 157.1 (15.7)
     - 17911 / 13521
     - 42 / 36
   * - ss_cold, rate 0
     - 158.6 / 161.3 (15.9)
     - 1.3 / 1.3 (5.0)
     - 162.2 / 162.2 (16.2)
     - 17825 / 13500
     - 49 / 35
   * - ss_cold, rate 1
     - 157.5 / 161.7 (15.8)
     - 1.4 / 1.5 (5.0)
     - 160.9 / 160.9 (16.1)
     - 17858 / 13476
     - 41 / 34
   * - ff_hot, rate 0
     - 211.9 / 207.1 (21.2)
     - 2.3 / 2.3 (5.0)
     - 217.0 / 217.4 (21.7)
     - 17740 / 13417
     - 44 / 32
   * - ff_hot, rate 1
     - 263.5 / 249.3 (26.4)
     - 2.7 / 2.7 (5.0)
     - 269.3 / 269.0 (26.9)
     - 17690 / 13382
     - 50 / 36

Every figure stayed within its tolerance. The plus full-scale frame, which is now the first,
moved by up to 14 uV at ff_hot, as in sample_error.

droop, first frame removed, steps of up to 0.2 us as before:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 0.8 / 1.0 (5.0)
     - 0.8 / 0.8 (5.0)
     - 0.7 / 0.6 (5.0)
     - 4420 / 2499
     - 59 / 23
   * - tt, rate 1
     - 2.0 / 2.5 (5.0)
     - 3.1 / 3.1 (5.0)
     - 4.2 / 3.6 (5.0)
     - 7152 / 5250
     - 68 / 43
   * - ss_cold, rate 1
     - 12.0 / 15.2 (5.0)
     - 2.5 / 2.5 (5.0)
     - 6.8 / 10.3 (5.0)
     - 7144 / 5246
     - wall 61 / 42
   * - ff_hot, rate 1
     - 6.2 / 4.4 (5.0)
     - 3.9 / 3.9 (5.0)
     - 14.2 / 12.3 (5.0)
     - 7143 / 5283
     - 83 / 65

droop, first frame removed and steps of up to 1 us with the window time points:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 0.8 / 1.0 (5.0)
     - 0.8 / 0.8 (5.0)
     - 0.7 / 0.6 (5.0)
     - 4420 / 1799
     - 59 / 36
   * - tt, rate 1
     - 2.0 / 2.5 (5.0)
     - 3.1 / 3.1 (5.0)
     - 4.2 / 3.7 (5.0)
     - 7152 / 2330
     - 68 / 35
   * - ss_cold, rate 0
     - 13.2 / 15.4 (5.0)
     - 0.6 / 0.6 (5.0)
     - 11.9 / 14.1 (5.0)
     - 4403 / 1787
     - wall 49 / 18
   * - ss_cold, rate 1
     - 12.0 / 15.3 (5.0)
     - 2.5 / 2.5 (5.0)
     - 6.8 / 10.4 (5.0)
     - 7144 / 2325
     - wall 61 / 36
   * - ff_hot, rate 0
     - 0.6 / 0.3 (5.0)
     - 1.0 / 1.0 (5.0)
     - 2.5 / 2.4 (5.0)
     - 4395 / 1786
     - wall 36 / 28
   * - ff_hot, rate 1
     - 6.2 / 4.4 (5.0)
     - 3.9 / 3.9 (5.0)
     - 14.2 / 12.2 (5.0)
     - 7143 / 2319
     - 83 / 33

Every figure stayed within its tolerance. The larger step moved no figure by more than 0.1 uV
against the warm-up cut alone. The first frame moved channels 0 and 2 at ss_cold by up to
3.6 uV, the largest moves against the 5 uV floor. A first try of the 1 us step without the
window time points read 0 for every channel at tt, because ngspice's average over a window that
holds no time point reads 0 (the note *Time points in the droop windows*). That version was
not kept.

These droop runs held no mismatch sample. On the merged extraction, with the samples of the
mismatch rows, the cut of the first frame moved the low-supply droop at 1024 Hz by about a tenth
of the figure, beyond its tolerance, so the droop bench keeps its first frame and only the 1 us
step with the window time points was kept. Both versions are compared run by run with the
uncut bench on the merged extraction in *Cuts checked on the merged extraction* below.

settling, first try, with the judged frame first and no warm-up:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 2.3 / 4.3 (5.0)
     - 2.1 / 3.3 (5.0)
     - 2.0 / 4.9 (5.0)
     - 106067 / 73066
     - wall 1415 / 995
   * - tt, rate 1
     - 56.1 / 56.8 (5.6)
     - 52.3 / 48.3 (5.2)
     - 56.4 / 56.9 (5.6)
     - 106129 / 73085
     - 1167 / 621
   * - ss_cold, rate 1
     - 117.8 / 120.1 (8.2)
     - 114.2 / 112.9 (8.6)
     - 117.9 / 120.3 (8.2)
     - 105699 / 72806
     - wall 1411 / 644
   * - ff_hot, rate 1
     - 90.7 / 72.8 (9.1, moved)
     - 88.5 / 63.4 (8.8, moved)
     - 94.7 / 72.4 (9.5, moved)
     - 106864 / 73470
     - wall 1172 / 764

At ff_hot and rate 1 all three channels moved by 18 to 25 uV against a tolerance of about 9 uV,
so this cut was not kept (the note *First frame after the operating point*). The bench as kept
runs the sample window of a frame before the judged frame:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, rate 0
     - 2.3 / 3.0 (5.0)
     - 2.1 / 1.8 (5.0)
     - 2.0 / 2.5 (5.0)
     - 106067 / 81175
     - wall 1415 / 760
   * - tt, rate 1
     - 56.1 / 56.3 (5.6)
     - 52.3 / 53.6 (5.2)
     - 56.4 / 55.8 (5.6)
     - 106129 / 81435
     - 1167 / 778
   * - ss_cold, rate 1
     - 117.8 / 117.6 (8.2)
     - 114.2 / 114.4 (8.6)
     - 117.9 / 118.2 (8.2)
     - 105699 / 80611
     - wall 1411 / 690
   * - ff_hot, rate 1
     - 90.7 / 95.7 (9.1)
     - 88.5 / 90.4 (8.8)
     - 94.7 / 96.5 (9.5)
     - 106864 / 82081
     - wall 1172 / 730

frame, one frame judged:

.. list-table::
   :header-rows: 1

   * - Case
     - Channel 0, uV
     - Channel 1, uV
     - Channel 2, uV
     - Time points
     - CPU time, s
   * - tt, 200 mVpp, rate 0
     - 15.7 / 16.2 (5.0)
     - 23.1 / 22.6 (5.0)
     - 2.4 / 3.1 (5.0)
     - 105559 / 57140
     - wall 853 / 546
   * - tt, 200 mVpp, rate 1
     - 19.9 / 20.2 (5.0)
     - 28.7 / 28.3 (5.0)
     - 3.1 / 3.8 (5.0)
     - 106076 / 57400
     - wall 811 / 628
   * - tt, full scale, rate 0
     - 104.9 / 105.1 (10.5)
     - 143.5 / 143.3 (14.4)
     - 29.3 / 30.5 (5.0)
     - 111094 / 59761
     - wall 869 / 657
   * - tt, full scale, rate 1
     - 138.7 / 138.4 (13.9)
     - 196.9 / 196.5 (19.7)
     - 37.4 / 38.6 (5.0)
     - 110618 / 59647
     - 1165 / 539
   * - ss_cold, 200 mVpp, rate 1
     - 25.0 / 25.7 (5.0)
     - 33.9 / 33.3 (5.0)
     - 5.4 / 6.2 (5.0)
     - 103458 / 55888
     - wall 949 / 536
   * - ss_cold, full scale, rate 1
     - 176.2 / 176.4 (17.6)
     - 258.6 / 258.5 (25.9)
     - 47.9 / 49.7 (5.0)
     - 109238 / 58803
     - wall 882 / 614
   * - ff_hot, full scale, rate 1
     - 178.1 / 176.9 (17.8)
     - 331.9 / 331.0 (33.2)
     - 46.1 / 47.4 (5.0)
     - 112090 / 60487
     - wall 1141 / 784

Every figure stayed within its tolerance, by 1.8 uV at most. The frame bench starts from the
supply ramp, and its first frame does not show the offset that the benches starting from an
operating point show at ff_hot.

power and startup were looked at and not cut. The power figure is the mean over the first
4096 Hz frame after reset, and the run holds only the 1 us supply ramp and 1 us of reset before
that frame and 100 ns after it, under 1 % of the run. The start-up run ends 25 us after its
10 us supply ramp. The figure needs the run to reach past the row's 20 us, so that a slow
start-up is measured, and the ramp sets the case that the row judges.

The share of time points that each cut keeps, applied to the CPU time of each bench in the CI
run at 1ceae33 (section *Continuous integration with the model, the logic and the flow*), gives
an estimate of what the cuts save on Magic's extraction. For droop, whose steps in the hold cost
less than those while the phases switch, the share of CPU time over the three runs that were
timed before and after (tt at both rates, ff_hot at rate 1) is used instead. The estimate
assumes that a time point costs the same before and after a cut, and it is not a CI run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CI at 1ceae33, min
     - Share kept
     - Estimate, min
   * - frame
     - 12
     - 239.3
     - 54%
     - 129.1
   * - sample_error
     - 54
     - 120.7
     - 52%
     - 62.2
   * - settling
     - 6
     - 100.7
     - 77%
     - 77.1
   * - droop
     - 70
     - 64.4
     - 51%
     - 32.7
   * - channel_sample_error
     - 6
     - 11.5
     - 76%
     - 8.7
   * - these five
     - 148
     - 536.6
     -
     - 309.9
   * - every bench
     - 214
     - 607.0
     -
     - 380.3

The other benches (power, startup, the model, skew, psrr, stability) keep their cost, and the
fault runs are not in the estimate. The cuts alone leave the rows near 380 CPU-minutes on
Magic's extraction, so the target of 200 also needs the merged extraction of the channel.

Cuts checked on the merged extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The checks above compared each cut at a few corners on Magic's extraction. The cut benches of
frame, settling and droop were then compared run by run, at every corner, rate, input level,
supply and mismatch sample of their rows, with the same benches uncut on the merged extraction.
The runs before are ``signoff sim signoff/gotsam.toml frame settling droop -j 8``, made on
2026-12-25 at commit e31cb34, which has the merged extraction and none of the cuts. The runs
after are those of the CI run at commit 27039d9 below.
``scripts/compare_runs.py BEFORE AFTER --limits signoff/gotsam.limits.toml --limits
signoff/gotsam.toml --bench frame --bench settling --bench droop`` compared every figure with the
tolerance of the rule above, taking the limits of the droop rows with mismatch from
signoff/gotsam.toml.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Figures
     - Moved past the tolerance
     - Largest move against its tolerance
     - Time points kept
   * - frame, one frame judged
     - 12
     - 36
     - 0
     - +1.8 uV against 5.0 (ss_cold, full scale, rate 1, channel 2)
     - 54 %
   * - settling, sample window, judged frame and reference frame
     - 6
     - 18
     - 0
     - +1.35 uV against 5.0 (ff_hot, rate 0, channel 0); +2.4 uV against 8.9 (ff_hot,
       rate 1, channel 1)
     - 77 %
   * - droop, first frame kept, steps of up to 1 us with the window time points
     - 70
     - 210
     - 0
     - +0.2 uV against 5.0 (ss_cold, rate 0, channel 0)
     - 68 %

sample_error, whose 54 runs were compared on the merged extraction before its cut was kept, and
channel_sample_error, compared at every corner and rate on Magic's extraction, were not run again
here.

The droop bench with its first frame removed as well, at commit 914f742, was run in the same way
(``signoff sim signoff/gotsam.toml droop -j 3``) and compared with the same uncut runs. It kept
36 % of the time points, but 15 of its 210 figures moved past their tolerance: ten of the
low-supply row at 1024 Hz rose by 10 to 17 % (sample 6 from 245.3 to 270.0 uV, against 24.5 uV),
three of the 1024 Hz mismatch row at ff_hot fell by 5.0 to 9.1 uV, and two at ss_cold and
1024 Hz rose by 5.2 uV. That cut was therefore not kept (the note *First frame after the
operating point*).

Continuous integration with the merged extraction and the shorter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` was run three times on 2026-12-25, each in a fresh clone under ``env -i`` with an
empty HOME, on the 8-core machine with nothing else of ours running, timed by
``/usr/bin/time -v``. Each made the Python environment from requirements.txt, passed the unit
tests, and ended SIGNOFF PASS on both configurations. signoff/gotsam.toml met its 23 rows and
caught its three planted faults; signoff/channel.toml passed DRC, LVS and extraction, met its
rows ``channel_sample_error`` and ``channel_ring`` (7.77 % at worst, ss_cold and rate 0) and
caught the crossed X taps. The stretch row ``sndr_stretch`` was missed as before (76.99 dB at
ff_hot).

.. list-table::
   :header-rows: 1

   * - Commit
     - Unit tests
     - Wall time, min
     - User time, CPU-min
     - Rows of signoff/gotsam.toml, s
     - Its faults, s
   * - 27039d9
     - 251
     - 21.0
     - 128.1
     - 913
     - 322
   * - 1d36aae
     - 252
     - 28.3
     - 162.1
     - 1291
     - 374
   * - 980eaf8
     - 253
     - 24.7
     - 149.1
     - 1109
     - 338

The three commits run the same benches on the same netlists; between them came only records
and plots, a comment beside S2, ``compare_runs.py`` and two tests, the helper of the test
waveforms, the design aid ``ota_offset`` and, at 980eaf8, the fixed order of
the wiring capacitors (the note *Order of the wiring capacitors in the extraction*), which
moved no worst figure at the digits of the README. Their user time still differs by a quarter
for the same work: the frame runs alone took 40.4, 63.2 and 52.6 minutes. The machine's speed
changed between the runs; the cause was not found (its steal counter stayed at about 3 % since
boot). All three are within 30 minutes and 200 CPU-minutes, so ``ci_time`` has left
``signoff/pending``; the slowest left 1.7 minutes of wall time, and two of the three exceed the
150 CPU-minutes aimed at by 12 at most. The system time was 1.5 to 1.7 minutes besides.

The run times below are from ``scripts/run_times.py`` on each clone's build/signoff/gotsam and
build/signoff/channel; with both configurations running side by side, more runs than cores were
active at times, so they stand for CPU time only roughly. The fault runs are not in the table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - 27039d9, min
     - 980eaf8, min
     - At 1ceae33, min
   * - frame
     - 12
     - 40.4
     - 52.6
     - 239.3
   * - settling
     - 6
     - 21.7
     - 25.3
     - 100.7
   * - sample_error
     - 54
     - 17.5
     - 24.4
     - 120.7
   * - droop
     - 70
     - 14.6
     - 16.9
     - 64.4
   * - model
     - 3
     - 9.8
     - 10.6
     -
   * - power
     - 1
     - 6.1
     - 5.9
     -
   * - startup
     - 3
     - 4.7
     - 4.7
     -
   * - skew
     - 3
     - 2.1
     - 2.0
     -
   * - flow
     - 1
     - 1.6
     - 1.5
     -
   * - psrr
     - 48
     - 1.4
     - 1.6
     -
   * - stability
     - 6
     - 0.7
     - 0.7
     -
   * - logic
     - 1
     - 0.1
     - 0.0
     -
   * - channel_sample_error (signoff/channel.toml)
     - 6
     - 3.4
     - 4.5
     - 11.5
   * - channel_step (signoff/channel.toml)
     - 6
     - 1.2
     - 1.5
     -
   * - all
     - 220
     - 125.3
     - 152.4
     - 607.0

The four benches that were cut take 94 to 119 minutes against 525 at 1ceae33. The README's
table and the datasheet give the figures of the run at 980eaf8.

The README's two commands were shown in fresh clones with an empty HOME: ``make test`` is the
test command of the CI run above, and ``make frame`` was run on 2026-12-25 in another fresh
clone of commit 27039d9, under ``env -i`` with an empty HOME. It made build/venv from
requirements.txt, ran the frame bench at tt, rate 0 and full scale (0.143 mV at worst, as in
CI) and wrote build/frame.png, in 170 s of wall time and 164 s of user time.

Mux and bias in slices
~~~~~~~~~~~~~~~~~~~~~~

The mux was split into one input slice a channel (gotsam_mux_input: the T-switch pair, its
driver and its clamps) and the bias block's outputs into one slice a channel
(gotsam_bias_output: the hold and active units, their steering and the active driver), placed
three times in gotsam. No device changed. ``signoff run signoff/gotsam.toml`` was run once on
2026-12-25 in a fresh clone of f0b8092 after ``make all``, with other work of ours on the
machine, and its values.csv compared figure by figure with that of the CI run at 980eaf8 above.
All 23 rows were met, as before. Every figure was paired with the one printed in the same place,
694 in all; the three cases where the two runs printed a different number of distinct droop
values were compared on the worst value only.

.. list-table::
   :header-rows: 1

   * - Rows
     - Figures
     - Largest change
   * - power, sndr, sndr_stretch, model_agreement, stability_dm, stability_cm, startup,
       logic_bench, logic_reset, flow_setup, flow_hold, flow_routing
     - 119
     - 0
   * - droop_4096, droop_1024
     - 18
     - 0.00002 uV
   * - function_tt, function
     - 42
     - 0.44 uV
   * - sample_error
     - 18
     - 0.6 uV
   * - settling
     - 18
     - 1.9 uV
   * - skew
     - 3
     - 0.06 ps
   * - sample_error_mismatch
     - 144
     - 2.3 uV
   * - droop_4096_mismatch, droop_1024_mismatch
     - 141
     - 2.2 uV
   * - droop_4096_low_supply, droop_1024_low_supply
     - 48
     - 38.7 uV
   * - psrr
     - 144
     - 1.09 dB

Every figure without mismatch agrees within 1.9 uV, inside the 5 uV of numerical noise. The rows
over mismatch samples moved further: the worst PSRR went from 67.489 to 67.477 dB, and the worst
droop at 1.62 V and 1024 Hz from 245.3 to 226.3 uV, while the single samples moved by up to
1.09 dB and 38.7 uV. The kit draws each device's mismatch in the order of the flattened netlist,
and the slices put the bias block's devices in another order (the half driver, reference,
cascode bias and VMID divider first, then each channel's driver and units), so the same seeds
deal the bias block other draws; the VMID divider's draw sets the leakage that the droop rows at
1.62 V see. To show that this is the only cause, the single bias file of 980eaf8 was reordered
line by line into the order of the slices, with no other change, and
``signoff sim signoff/gotsam.toml psrr --corner ss_cold -j 4`` run on it: its 16 runs (8 samples,
both rates) gave exactly the figures of the split netlist, which differ from those of 980eaf8 by
up to 1.09 dB. No order of the slices can give the old one, since each channel's active driver
came before the reference in the single file and its units after it. The mismatch figures
therefore stand as new draws of the same spread, and the comparison without mismatch as the
check that nothing changed.

Four-channel macro
~~~~~~~~~~~~~~~~~~

``.ci/run`` was run once on 2026-12-25 at commit 7dfa312, in a fresh clone under ``env -i``
with an empty HOME, timed by ``/usr/bin/time -v``. The Makefile now runs the three
configurations side by side, each under GNU time. A ``make neutral`` run (the sweep below) was
started at the same time at nice 19, so it took little CPU time while CI ran but shared the
caches and memory of the machine. The unit tests passed (313), and all three configurations
ended SIGNOFF PASS. signoff/gotsam.toml met its 23 rows and caught its three planted faults,
signoff/channel.toml passed DRC, LVS, extraction and its rows and caught the crossed X taps, and
signoff/gotsam_neutral.toml met its 13 rows and caught both of its planted faults:
``active3_held_high`` read 1.657 mW in the power row against 1.5 mW, and ``neutral_frame_slip``
failed the logic bench with 27 failed checks.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time, min
     - User time, CPU-min
     - Rows, s
     - Faults, s
   * - signoff/gotsam.toml
     - 39.3
     - 161.9
     - 1994
     - 365
   * - signoff/gotsam_neutral.toml
     - 39.9
     - 108.5
     - 1778
     - 613
   * - signoff/channel.toml
     - 1.6
     - 3.1
     - 79
     - 17
   * - whole ``.ci/run``
     - 40.4
     - 273.9
     -
     -

The run missed both of its time limits, 30 minutes and 200 CPU-minutes, and the four-channel
rows took 108.5 CPU-minutes against the 50 allowed for them, so ``ci_time`` is back in
``signoff/pending``. The three-channel configuration ran the same benches on the same netlists
as at 980eaf8 (149.1 CPU-minutes for it and the channel together), so about 16 CPU-minutes of
its rise came from the third configuration and the sweep sharing the machine. What was tried on
the four-channel rows, each on 2026-12-25 with ``signoff sim``:

- The power bench with ``.options trtol=20`` gave the same 1.4147 mW in 722 CPU-seconds against
  674 s as committed, run side by side: its time step is set by the edges of the clock and of
  the sequencer's outputs, not by the truncation error.
- A digital oscillator in place of the analog CLK and its bridge stopped with "time reversal" in
  the Icarus interface of d_cosim, since the analog solver stepped back behind a clock edge that
  the sequencer had already taken.
- Settling, skew and the model run at the one corner that was worst for three channels, and the
  droop rows at ff_hot, where the leakage at hold bias was six to twelve times that of the other corners at a fifth of full bias;
  ``make neutral`` runs them all. The frame rows at every corner and the power row with its
  fault remain, and they take most of the time: four frame runs of about 8 minutes each and two
  power runs of about 11 under the load of this run.

Figures of the four-channel rows in this run, with the extracted channels and the bias, mux and
wires as SPICE netlists: the whole frame 0.146 mV at tt and rate 0 and 0.379 mV at ff_hot, full
scale and rate 1 (limit 1.0 mV); power 1.437 mW at tt (1.5 mW); droop over 186 us 0.247 mV at
ff_hot, 105 C, over 8 mismatch samples (0.3 mV), and over 740 us 0.064 mV without mismatch
(1.2 mV); settling with four mux inputs 0.124 mV at ss_cold and rate 1 (0.2 mV); skew 0.252 ns
at ss_cold (1 ns, stretch); model SNDR 76.95 dB at ff_hot for the worst channel (74 dB) and
agreement with the transistors 0.0127 mV (0.2 mV); logic bench and reset test 0 and 0; the
routed four-channel sequencer's setup slack 7.586 ns and hold slack 0.106 ns with no routing
violations. The flow's power report of the routed four-channel sequencer gives 33.1 uW at the
slow Liberty corner and 49.5 uW at the fast one, which the power row leaves out because the
sequencer runs in d_cosim on its own supply.

The figures of signoff/gotsam.toml agree with the run of the split slices above, since the
sequencer's logic and every device are unchanged; among the worst figures of the README, only
the droop at 1.62 V and 1024 Hz over mismatch moved from that of 980eaf8, from 0.245 to 0.226 mV,
with the new draws of the split.

Four-channel macro against every three-channel row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make neutral`` runs every row of signoff/gotsam.toml on gotsam_neutral through
benches/neutral/sweep.toml: the specification's rows from the locked limits and the project's
droop rows over mismatch and at 1.62 V, with the four-channel benches, at every corner, rate,
level and mismatch sample of the three-channel rows. Its command was run once on 2026-12-25 in
an export of commit 7dfa312 (``signoff sim benches/neutral/sweep.toml frame power startup
sample_error droop settling psrr stability skew model logic flow -j 8``), at nice 19 beside the
CI run above, and took 73.5 minutes of wall time and 303.9 CPU-minutes. Eight of its twelve
frame runs were starved by the CI run and stopped at signoff's time-out with no figure,
so the frame bench alone was run again once the machine was free
(``signoff sim benches/neutral/sweep.toml frame -j 12``, 12.0 minutes and 93.0 CPU-minutes). All figures are from the extracted
channels with the bias, mux and wires as SPICE netlists, and the model's from the real-number
model with parameters from those runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Status
   * - ``function_tt``
     - 1 mV
     - 0.145998 mV
     - tt fullscale=1 rate=0 (frame run again)
     - met (8 values)
   * - ``function``
     - 1 mV
     - 0.378673 mV
     - ff_hot fullscale=1 rate=1 (frame run again)
     - met (48 values)
   * - ``sample_error``
     - 1 mV
     - 0.2682 mV
     - ff_hot rate=1
     - met (23 values)
   * - ``sample_error_mismatch``
     - 1 mV
     - 0.2796 mV
     - ff_hot rate=1 sample 8
     - met (192 values)
   * - ``droop_4096``
     - 0.3 mV
     - 0.0211 mV
     - ff_hot rate=0 temp=105
     - met (12 values)
   * - ``droop_1024``
     - 1.2 mV
     - 0.0643 mV
     - ff_hot rate=1 temp=105
     - met (12 values)
   * - ``settling``
     - 0.2 mV
     - 0.123504 mV
     - ss_cold rate=1
     - met (24 values)
   * - ``psrr``
     - 60 dB min
     - 67.4473 dB
     - ss_cold rate=0 sample 5
     - met (192 values)
   * - ``power``
     - 1.5 mW
     - 1.43685 mW
     - tt
     - met (1 values)
   * - ``sndr``
     - 74 dB min
     - 76.948 dB
     - ff_hot
     - met (12 values)
   * - ``sndr_stretch``
     - 80 dB min
     - 76.948 dB
     - ff_hot
     - missed, stretch (12 values)
   * - ``model_agreement``
     - 0.2 mV
     - 0.01268 mV
     - ff_hot
     - met (23 values)
   * - ``skew``
     - 1 ns
     - 0.25222 ns
     - ss_cold
     - met (3 values)
   * - ``stability_dm``
     - 60 deg min
     - 66.559 deg
     - ff_hot rate=0
     - met (36 values)
   * - ``stability_cm``
     - 45 deg min
     - 82.428 deg
     - ss_cold rate=1
     - met (36 values)
   * - ``startup``
     - 20 us
     - 2.7599 us
     - ss_cold
     - met (3 values)
   * - ``logic_bench``
     - 0
     - 0
     - tt
     - met (1 values)
   * - ``logic_reset``
     - 0
     - 0
     - tt
     - met (1 values)
   * - ``flow_setup``
     - 0 ns min
     - 7.586 ns
     - tt
     - met (2 values)
   * - ``flow_hold``
     - 0 ns min
     - 0.106 ns
     - tt
     - met (2 values)
   * - ``flow_routing``
     - 0
     - 0
     - tt
     - met (1 values)
   * - ``droop_4096_mismatch``
     - 0.3 mV
     - 0.2474 mV
     - ff_hot rate=0 temp=105 sample 6
     - met (96 values)
   * - ``droop_1024_mismatch``
     - 1.2 mV
     - 0.6618 mV
     - ff_hot rate=1 temp=105 sample 6
     - met (96 values)
   * - ``droop_4096_low_supply``
     - 0.3 mV
     - 0.0499 mV
     - ff_hot rate=0 temp=105 vdd=1.62 sample 6
     - met (32 values)
   * - ``droop_1024_low_supply``
     - 1.2 mV
     - 0.09 mV
     - ff_hot rate=1 temp=105 vdd=1.62 sample 1
     - met (32 values)

Every row is met but the stretch row ``sndr_stretch``, as for three channels. The droop over
mismatch is the row closest to its limit: 0.247 mV against 0.3 mV over 186 us at ff_hot,
where the three-channel macro loses 0.018 mV, because a waiting channel of this macro holds at a
quarter of full bias (the note *Power of the four-channel macro*).


Hot at the low supply
---------------------

After the OTA changes of the notes *Hold settling at half bias when hot at the low supply* and
*Supply rejection in hold when hot at the low supply*, ``.ci/run`` was run at commit e47ccc4 in
a fresh clone under ``env -i`` with an empty HOME, timed by ``/usr/bin/time -v``, with nothing
else of ours running. The unit tests passed (313), signoff/gotsam.toml met its 26 rows and
caught its three planted faults, and signoff/channel.toml passed. signoff/gotsam_neutral.toml
ended SIGNOFF FAIL: its settling run at ss_cold and rate 1 had not finished after the default
30 minutes, so the row gave no value. The run took 62.3 minutes of wall time and 409.2
CPU-minutes of user time (266.8 for signoff/gotsam.toml, 137.7 for
signoff/gotsam_neutral.toml and 4.1 for signoff/channel.toml).

The four-channel settling bench then got 60 minutes a run, as its power bench has, and
``.ci/run`` was run again in the same way at commit 478c9a5, with one ``signoff sim`` of that
settling row beside it for about its first 15 minutes. The unit tests passed (313), and
signoff/gotsam.toml and signoff/channel.toml ended SIGNOFF PASS with the same figures as the run
before. signoff/gotsam_neutral.toml ended SIGNOFF FAIL again: its settling row was met
(0.023 mV at ss_cold and rate 1), but its frame run at ff_hot, full scale and rate 1 had not
finished after 30 minutes. It had taken 28.5 minutes in the run before. Its two planted faults
were caught in both runs.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Wall time, min
     - User time, CPU-min
   * - signoff/gotsam.toml
     - 62.2
     - 256.7
   * - signoff/gotsam_neutral.toml
     - 57.1
     - 136.9
   * - signoff/channel.toml
     - 2.1
     - 4.0
   * - whole ``.ci/run``
     - 62.9
     - 398.2

The four-channel frame bench now has 60 minutes a run as well. ``signoff sim
signoff/gotsam_neutral.toml frame --corner ff_hot --at fullscale=1 --at rate=1`` on the same
design, with the end of the CI run beside it, took 12.2 minutes and gave 0.300 mV against
1.0 mV, the figure of the run at e47ccc4. ``.ci/run`` has not been run on that change.

The user time of signoff/gotsam.toml rose from 161.9 CPU-minutes at 7dfa312 to 256.7. The three
new rows account for about 15 of them. The rest is slower transient runs of the changed OTA,
whose cause was not isolated. ``make neutral`` was not run again after these changes, so its
section above describes the design before them.

After that run, the input pair, fold sources and cascodes of the OTA netlist were written as
``m=`` fingers too, as the tail and sinks already were. The extracted channel does not use that
netlist, so only the stability bench moved. ``signoff sim`` of it gave 61.3 deg differential
and 84.7 deg common-mode at worst at the locked corners, and 58.2 deg at ss, -40 C, 1.62 V with
the passives low. DRC, LVS and extraction of the channel passed. ``.ci/run`` has not been run
on that change.

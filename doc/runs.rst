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

The stability bench breaks the loop inside the channel, so it runs on the schematic blocks
even now that the channel is drawn. Bench ``channel_step`` (signoff/channel.toml, no row) gives
the drawn channel a closed-loop check that needs no break: in hold, with the mux open, 10 fC is
put on each X in opposite directions and the ratio of the second excursion of the output to the
first is read as a damping and then as the phase margin of a second-order loop. It was run on
2026-12-24 on the extraction and, with ``--schematic``, on the schematic, with the
compensation capacitors at 1.0 pF. Each cell gives the ratio and the margin it reads as.

.. list-table::
   :header-rows: 1

   * - Corner and rate
     - Schematic
     - Extracted
   * - tt, rate 0
     - 12.0 %, 56.4 deg
     - 3.7 %, 66.4 deg
   * - ss_cold, rate 0
     - 25.9 %, 42.6 deg
     - 13.1 %, 55.2 deg
   * - ff_hot, rate 0
     - 5.8 %, 63.6 deg
     - 1.5 %, 69.9 deg
   * - tt, rate 1
     - 0.9 %, 71.1 deg
     - no second excursion
   * - ss_cold, rate 1
     - 3.2 %, 67.1 deg
     - no second excursion
   * - ff_hot, rate 1
     - 1.3 %, 70.3 deg
     - 0.1 %, 73.9 deg

The extracted channel rings less than its schematic in every case. The OTA's layout puts
about half of the schematic's junction area on the fold nodes, which is the likely reason. The
readings are well below the loop margins of the stability bench (at least 62.9 deg at every
corner and crossing), because the injected charge first lands on the output load and the
response is not that of a second-order loop, so only the comparison between the two columns
is used here. The stability figure in the table of results stays the schematic's.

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

Shorter benches
---------------

Each transient bench now runs only the clocks that its figures read. No row, corner, mismatch
sample or input level was dropped.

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
     - the sample window and the hold, with steps of up to 1 us and time points every 0.1 us
       in both averaging windows
   * - channel_sample_error
     - four frames cut after slot 0, the first a warm-up at plus full scale
     - three frames, at plus full scale, zero and minus full scale

The skew bench keeps its two frames, whose phases now come from benches/skew_phases.sp, since the
sample_error phases hold one frame. The file holds the same phases as before and the bench was
not run again. benches/droop_phases.sp keeps its first frame for the channel_step bench, which
reads its hold start there.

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

droop, first frame removed and steps of up to 1 us with the window time points, as kept:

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

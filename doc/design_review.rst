Design review
=============

The plan was reviewed before design by reading it against the requirements and the kit's model
files, with concrete cases worked by hand. A second reading of the plan and the specification
added two cases (D7 and D8). The first whole circuit added D9 and D10, and a review of the plan's
revision after that circuit added D11 to D15. D16 came from the settling runs of that revision,
and a fresh review of the changes that followed it (the mux T-switches, the wake-up and the new
benches) added D17 to D21. The reset test of the logic added D22, and a fresh review of the
model, the logic and the flow added D23 to D28. The findings on the landed design and on the
plan's revision for the neutral channel and a lighter sign-off were added as D29 to D34, and a
fresh review of the four-channel macro's sequencing and power added D35 to D39. Runs hot at
1.62 V added D40 and D41. Each
case below failed on the plan as first written. The table gives the fix that the design carries and the bench or run that shows it closed. Where that run has not
been made yet, the table says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, -40 C and 1.62 V, standard-Vt transmission gates at mid-rail are cut off (both
       thresholds above the 0.72 V and 0.90 V of gate drive), so the mux, S2 and S1 with S3 are
       50 kOhm or more. The mux then settles 1 pF in 150 ns, the hold loop keeps under 10 deg of
       margin, and the sample window is too short to track 10 pF.
     - high
     - Every mid-rail switch is a native NMOS (nfet_03v3_nvt) with a pfet_01v8_lvt, sized for
       S1 2 kOhm, S2 2 kOhm, S3 3 kOhm (both halves) and the mux 1 kOhm at ss_cold. No gate
       needed boosting.
     - ``make ron`` (bench ``switch_ron``, .dc from 0.5 to 1.3 V), recorded in
       the note *Switch on-resistance*; rows ``settling`` and ``function`` at ss_cold.
   * - D2
     - Rate 1 at ff_hot and full scale: the 1 pF modulator kick slews the OTA for about 11 ns at
       half bias, which leaves 0.6 to 1.0 mV of linear settling error against 0.2 mV. Curing it
       with a larger bias for every OTA at all times costs 1.56 mW against 1.5 mW.
     - high
     - Settling is budgeted as slewing, linear settling and the mux at ff_hot and half bias. An
       OTA runs at full bias in the sample window and in its own conversion slot, and at a third
       of it in between (``active[2:0]``). Sampling and conversion share one bias, so the stored
       offset still cancels.
     - Bench ``settling`` at ff_hot and rate 1 (every judged phase printed); row ``power``.
   * - D3
     - In hold, X and the CMFB control node touch only capacitors, gates and off junctions, so
       the operating point of an .ac run puts them anywhere; with 2 mV of offset and 72 dB the
       outputs sit at a rail, and the PSRR and phase margin taken there mean nothing.
     - high
     - The .ac benches give each X a 1 GOhm path from its output (through the held value) and
       servo each control node through 1 GOhm, filtered to act at DC only. Each bench prints its
       operating point and voids the run unless the output common mode is within 10 mV of the
       input common mode.
     - Benches ``psrr`` and ``stability``. Bench ``psrr_transient`` checked the .ac figure once
       against a transient run with a 10 mV supply tone (the note *Sign-off runs*).
   * - D4
     - With the mode pins registered only at frame boundaries and reset to 0, a power-up with
       TEST_LENGTH set starts with a full 3072-clock frame, and a 40 us frame bench sees no
       sample instant.
     - medium
     - The mode registers load on every clock while reset is held and then at each frame
       boundary, so the first frame after reset already has the pins' length.
     - Bench ``frame``: RATE and TEST_LENGTH are set before RST_N rises and the post script
       finds three test-length frames. The logic bench case (feedback opens at clock 38, half
       bias from clock 0) is not built yet.
   * - D5
     - At a slot start VM floats for a clock while the modulator keeps switching, and the new
       OTA slews for about 20 ns, leaving 2 to 4 mV at the end of the next phase.
     - medium
     - The frame and settling benches judge only modulator phases inside conversion windows
       (MOD_RESET low), the first of which comes 7 clocks after the select closes; settling
       also waits 1.0 us after the hold begins.
     - Benches ``frame`` and ``settling``; the settling log marks each slot.
   * - D6
     - CPU time was undercounted: 14 frame runs rather than 6, a 244 us power run of about
       20 minutes, 48 mismatch runs left out, and reltol of 1e-3 allowing about 0.9 mV at 0.9 V.
     - medium
     - ``function_tt`` shares its runs with ``function``, transient rows at rate 1 use the test
       length, runs use reltol of 1e-4, and each bench's CPU time is recorded.
     - The note *Sign-off runs*, with each bench's run time and the one check of ``settling`` and
       ``sample_error`` at reltol of 1e-5 against 1e-4.
   * - D7
     - A held value gives the same modulator kick and residue in every sampling phase, so a
       reference read from VM at the end of the last phases carries the same error as every
       judged phase, and the settling bench prints nearly zero for a residue twice the limit.
     - high
     - The settling reference is VM in the same hold with the clock stopped high and the
       modulator capacitor connected, read after 2 us. Every judged phase is compared with it.
     - Bench ``settling`` (``scripts/phases.py`` stops the clock at each slot's last clock); the
       test ``test_reference_is_the_stopped_clock_value``.
   * - D8
     - Nothing marked the end of channel 2's conversion: MOD_RESET next rises 744 clocks after
       the frame ends, and CHANNEL had no defined value while no channel was on VM, so a
       decimator closing each result at MOD_RESET integrated 1512 clocks for channel 2.
     - medium
     - CHANNEL is 3 in reset and from frame clock 0 until slot 0 begins, and a conversion ends
       when CHANNEL changes.
     - The frame bench's post script finds each conversion window from CHANNEL and MOD_RESET.
       The logic bench check is not built yet.
   * - D9
     - At ff_hot and rate 1 the first judged phase of channels 1 and 2 missed settling (0.242 mV
       against 0.2 mV): the slot's bias step from hold to full bias needs about 1 us at half
       bias, and only 8 clocks (0.64 us) of modulator reset came before that phase.
     - high
     - active[1] and active[2] rise 16 clocks before their slots, while the previous channel
       converts. The wake-up costs about 4 uW.
     - Bench ``settling`` at every corner and both rates; the test
       ``test_first_judged_phase_comes_after_the_wake_up``; row ``power``. The note *Hold
       settling at half bias*.
   * - D10
     - The skew bench timed three feedback gate edges driven from one ideal line through lumped
       loads and printed 3e-5 ns, which leaves out the input time constant, its level dependence,
       the drivers and the resistance of the phase lines.
     - medium
     - The bench takes each channel's effective sample instant from a rising and a falling ramp
       through its level (plus full scale, zero, minus full scale), and the phase lines carry
       estimated metal-2 resistance along the channels.
     - Bench ``skew`` (stretch row ``skew``).
   * - D11
     - The settling bench read its references with the clock stopped at each slot's last clock of
       the judged frame. With the wake-up, that stop came after the next channel's wake edge and
       gave it 2 us more to recover, so the bench passed for any wake-up and could not fail on D9.
     - high
     - The references come from the frame after the judged one, which is not judged, and the
       judged frame runs its clock throughout. The inputs are DC, so every frame holds the same
       values.
     - Bench ``settling``; the tests ``test_settling_stops_the_clock_in_the_reference_frame_only`` and
       ``test_reference_frame_phases_are_not_judged``.
   * - D12
     - The error drifted by about 3 uV a clock and was still rising at the end of a 32-clock test
       conversion. At that rate it would pass 0.2 mV within the 768-clock and 3072-clock
       conversions that the row covers.
     - medium
     - One full slot of each full frame is run at ff_hot outside CI against its stopped-clock
       reference. Most of the drift was the mux leakage of D16.
     - ``make slots`` (benches ``settling_slot_4096`` and ``settling_slot_1024``), recorded in the
       note *Sign-off runs*.
   * - D13
     - An extracted channel holds about 2.3 times the schematic's devices, so the frame runs alone
       would take about 50 minutes on 8 cores, and the planned fallback of a shorter frame bench
       broke the frame script, which needed three frames.
     - medium
     - The slowdown is measured on the extracted channel and every bench's CPU time is recorded.
       The frame bench ends after its judged frame, ``frame_error.py`` takes the number of frames
       as a tested argument, and the two configurations run side by side. CI with three
       extracted channels still took 65.8 minutes on 8 cores, against the 45 planned; that miss
       is listed in ``signoff/pending``.
     - The note *Sign-off runs* (run times of the extracted channel and of CI); the tests of
       ``frame_error.py --frames``.
   * - D14
     - A crossing kept as ff_hot with the supply set to 1.62 V simulates passives low, and the
       other crossings have no locked corner at all, while a new corner in the sign-off
       configuration would run every row again.
     - medium
     - ``make crossings`` runs the crossings from ``benches/crossings.toml``, which adds corners
       for that run only. A miss there is mended or listed with its figure.
     - The note *Crossings of the ranges*; the start-up miss at fs and -40 C is listed in
       ``signoff/pending``.
   * - D15
     - The hold phase margin of the schematic was thin, and the stability bench, which breaks the
       loop inside the channel, cannot run on the extracted channel, whose fold nodes were
       expected to carry more capacitance. The first step check then read the feedthrough and
       the first swing of a small step as a damping, which they are not, and the stability bench
       never held the channel with the mux open.
     - medium
     - Row ``channel_ring`` judges the extracted channel's hold loop closed. A 10 fC kick in hold
       with the mux open is read as the ratio of two successive ring extrema after the largest
       excursion, which must lie a half period apart, and the ratio is at most 8.7 % (a
       second-order loop with 60 degrees). The stability bench adds the hold with the mux open
       at minus full scale, zero and plus full scale. Both are met without a circuit change.
     - Row ``channel_ring`` (bench ``channel_step``, ``scripts/ring_ratio.py`` and its tests) and
       rows ``stability_dm`` and ``stability_cm``; the notes *Sign-off runs* and *Reading a small
       step in hold*.
   * - D16
     - An idle channel at hold bias loses about 0.1 V of output common mode, and the open native
       NMOS of its mux gate then leaked tens of nanoamps between VM and the channel. The current
       changed whenever a channel woke, and the converting channel's VM stepped by 0.3 mV (0.440
       mV settling error at ff_hot and rate 1).
     - high
     - Each mux input is a T-switch with its middle node clamped to VMID while open.
     - Bench ``settling``; the note *Mux off-state leakage*.
   * - D17
     - The mux clamps return the outer halves' leakage (about 0.2 to 0.3 uA each from an idle
       output near 0.48 V) to VMID, a 0.5 MOhm divider, which fell from 0.985 V to 0.905 V at
       ff_hot. At ff, 105 C and 1.62 V the x half of S3 then had 0.14 V across it, and with the
       kit's mismatch channel 0 drooped 0.07 to 0.13 mV over 185 us and 0.37 mV over 740 us,
       while the droop rows, which run without mismatch, could not see it.
     - high
     - The VMID divider is 46 kOhm a side (20 uA at tt). Project rows judge droop over eight
       mismatch samples at every corner and at ff_hot with a 1.62 V supply.
     - Rows ``droop_4096_mismatch``, ``droop_1024_mismatch``, ``droop_4096_low_supply`` and
       ``droop_1024_low_supply``.
   * - D18
     - A version of the droop bench that stopped the clock as in slot 0 read channels 1 and 2 at
       hold bias from 1 us into the hold, inside the hold-bias transient, which moved channel 2 by
       0.39 mV between 1 us and 3 us at rate 1. At hold bias the output also moves with the bias
       state, and that part returns when the channel wakes.
     - medium
     - The droop bench holds every channel at full bias, so a change of its output is a loss of
       held charge. The leakage that idle channels return to VMID is then not in the bench. At
       the lowered divider it moves VMID by about 7 mV (0.32 uA into 23 kOhm, from the review's
       80 mV at 0.25 MOhm), which is an estimate and was not simulated.
     - Bench ``droop``.
   * - D19
     - Over a full slot the value with the clock running drifted by 0.11 mV (rate 1) with a sign
       opposite to the residue, so the worst phase alone passes a drift of up to about 0.33 mV.
     - medium
     - The one-slot runs print the drift from the first to the last judged phase as a figure of
       its own. Its leakage path is not isolated, and slots 1 and 2 were not run at full length.
     - ``make slots``; the test ``test_in_place_prints_the_drift_from_first_to_last_phase``;
       the note *Sign-off runs*.
   * - D20
     - The drawn-channel bench switched the modulator capacitor off VM, so the channel was not
       loaded as described, and it never takes the channel through hold bias and the wake-up.
     - medium
     - The capacitor is held on VM. Hold bias and the wake-up are judged on the three extracted
       channels of the core by ``sample_error`` and ``settling``, not by the channel bench.
     - Bench ``channel_sample_error``.
   * - D21
     - The skew ramp of 0.5 V/us moved the bottom plates by 40 mV in the clock between the feedback
       and sample edges, far beyond any signal, and the row runs without mismatch, so the drivers'
       mismatch never enters it.
     - low
     - The ramp is 0.05 V/us, which still resolves 0.01 ns. The stretch row stays without
       mismatch samples, which is written down in the README.
     - Bench ``skew``.
   * - D22
     - With RST_N low from power-up, HALF was unknown for the first clock, because neither the
       RATE synchronizer nor the register behind it had a reset, and the first edge loaded the
       unknown synchronizer into HALF.
     - low
     - The synchronizers and the mode registers are cleared by RST_N and load from the pins in the
       two clocks of the reset synchronizer (the note *Mode registers after power-up*).
     - Row ``logic_reset`` (reset test); row ``logic_bench`` for the first frame's length.
   * - D23
     - The model's static fit took each channel's five levels from three kinds of frame (hold only,
       after four modulator phases, and the droop frame). At ff_hot channel 0's +0.6 V point read
       -0.2119 mV after the modulator phases against -0.183 mV in hold-only frames, which the fit
       turned into a curvature of -45 ppm/V and an agreement of 0.0129 mV.
     - low
     - Every level of every channel is read in five like hold-only frames, and the residue and
       droop frames stay out of the fit. Channel 0's curvature at ff_hot is now +0.7 ppm/V.
     - Rows ``model_agreement`` and ``sndr``; tests of the fit in ``tests/test_model_bench.py``.
   * - D24
     - The noise in hold was divided by the square root of 768 as if each modulator phase drew
       it afresh, but the part below about 16 kHz is not averaged by a 768-clock mean. At tt the
       mean then carries about 9 uV where the model used 4.6 uV. The bench-only 1 GOhm DC paths
       of the noise deck also added noise at 1 kHz (187 against 165 nV/rtHz).
     - low
     - The noise deck writes each channel's hold spectrum, and the bench weights it with the
       averaging filter of the conversion mean before integrating. The deck's DC paths are
       100 GOhm with a servo gain of 3000, which keeps the output common mode within 0.5 mV.
     - Row ``sndr``; tests of the weighting in ``tests/test_model_bench.py``.
   * - D25
     - The comparison with the transistors judged the first frame after power-up, which the
       characterisation throws away, and all three channels read 1.7 uV off there.
     - low
     - The comparison run starts with a warm-up frame and judges the two frames after it.
     - Row ``model_agreement``.
   * - D26
     - The model takes the settling residue of the first four conversion phases and holds the last
       of them for the rest of the conversion, so the slow drift over a full conversion (0.032 mV
       over a 776-clock slot at ff_hot and rate 0) is not in the model, and no figure compares a
       conversion mean with the transistors.
     - low
     - Not fixed. Clocking the modulator through whole conversions in ngspice would cost more CPU
       time than CI has. The bench prints what the model leaves out, and the drift stays in the
       record of the full-slot runs.
     - ``make slots`` (the note *Sign-off runs*); the model bench's printout.
   * - D27
     - A comment in the flow's constraints said that RST_N clears only the reset synchronizer,
       which was no longer true after D22.
     - low
     - The comment was corrected and the flow was run again.
     - ``make flow``; rows ``flow_setup``, ``flow_hold`` and ``flow_routing``.
   * - D28
     - The model bench labelled its transistor figures as extracted while the bias block and the
       mux are netlists.
     - low
     - The printout names the extracted channels with the bias block and the mux as netlists.
     - The model bench's printout.
   * - D29
     - The drawn channel's step check paired the first two excursions after a kick in hold, which
       straddle the pole of S2 against the capacitance seen through the hold pair (1.44 ns apart
       in a hand model, against a ring half period of 2.24 ns). It read 42.6 deg on the schematic
       at ss_cold and rate 0 where the loop break gives 68.4 deg. The loop-break bench tied SEL0
       high, so the hold with the mux open was never simulated, and it ran at plus full scale
       only.
     - medium
     - Row ``channel_ring`` reads two successive ring extrema after the largest, checks their
       spacing against the half period from the crossings of the final value, and holds the
       ratio to 8.7 % on the extracted channel at every corner and both rates. The loop-break
       bench drives SEL0 and adds the hold with the mux open at minus full scale, zero and plus
       full scale (at least 66.5 deg). The two benches agree once the ring is read, and S2 at
       8 um barely moved the ring, so the circuit is unchanged (the note *Reading a small step in
       hold*).
     - Rows ``channel_ring``, ``stability_dm`` and ``stability_cm``; the note *Sign-off runs*
       (section *Small step in hold*).
   * - D30
     - The CPU target could not be reached by merging fingers alone. The schematic already writes
       each multi-finger device as one line, so a merged netlist costs about what the schematic
       did, and the benches of the locked rows on the schematic came to about 225 CPU-minutes
       against the 150 aimed at.
     - high
     - The merged extraction is measured first (one frame run and one sample_error run against
       Magic's own), and then each bench is cut to the clocks that its figure needs.
     - The note *Sign-off runs* (sections *Merged extraction of the drawn channel*, *Shorter
       benches* and *Continuous integration with the merged extraction and the shorter
       benches*: three runs of 21.0 to 28.3 minutes of wall time and 128.1 to 162.1 CPU-minutes
       on 8 cores).
   * - D31
     - A check of merged fingers on width and length alone cannot see wrong mismatch scaling. The
       input pair written as M=16 without mult draws the spread of one finger (1.63 mV against
       0.41 mV), the double sampling hides the OTA offset from sample_error, and cap_mim_m3_1 has
       no mult.
     - medium
     - Each merged MOS is written with m and mult both equal to its number of fingers, the MIM
       units stay separate lines, and a static check in the layout step compares width, length,
       l w mult and the junctions of every merged device with its fingers. The spread was
       compared on the OTA offset with S3 closed and on the psrr mismatch row. The offset's sigma
       over 30 seeds was 27 % above Magic's, against the 25 % allowed, and 7 % above over 300
       seeds, so the 30-seed comparison stands as not met.
     - ``scripts/check_merge.py`` and its tests; bench ``ota_offset`` (benches/ota_offset.toml);
       the note *Sign-off runs* (section *Merged extraction of the drawn channel*).
   * - D32
     - The planned power row of the four-channel variant, 2.0 mW, passed with one or even two
       channels' active lines stuck high.
     - medium
     - The variant's power row is 1.5 mW at tt, with a planted fault that holds active[3] high.
       Built from the three-channel slices, the variant took 1.561 mW, so its own bias output
       slice holds at a quarter of full bias, built from the reference's 2 um unit (1.437 mW;
       the note *Power of the four-channel macro*, with the attempts at a quarter, a fifth and a
       sixth that came before).
     - Row ``power`` of signoff/gotsam_neutral.toml and its fault ``active3_held_high``; the note
       *Sign-off runs*, section *Four-channel macro*.
   * - D33
     - A warm-up cut checked at one corner with a tenth of the margin as tolerance would pass at
       ff_hot, where start-up is fastest, and would let droop_1024 move from 14 uV to 133 uV.
     - medium
     - Each cut is checked run by run against the figures of the last CI at every corner and rate
       that its rows run, warm-up cuts also at ss_cold and rate 1, mismatch samples against the
       same netlist uncut, and kept only within the smaller of a tenth of the margin and a tenth
       of the figure, with a floor of 5 uV. The droop bench's warm-up cut failed on the low-supply
       mismatch rows and the settling bench's on ff_hot, and both were left out.
     - ``scripts/compare_runs.py`` and its tests; the note *Sign-off runs* (sections *Shorter
       benches* and *Cuts checked on the merged extraction*: frame, settling and droop as kept,
       264 figures, none moved past its tolerance).
   * - D34
     - The ring ratio is undefined where the channel does not ring: a ratio of a few microvolts
       to a few microvolts reads anything, so a well-damped channel could fail at random.
     - medium
     - The ratio is 0 where nothing after the largest excursion passes the final value by 1 % of
       the step, and the bench runs at reltol 1e-6. The kick stays at 10 fC rather than 100 fC,
       which drives the input pair out of its linear range (the note *Kick size of the small step
       in hold*).
     - ``tests/test_ring_ratio.py`` (damping 0.614 gives 8.7 %, overdamped and noise-only give 0,
       each with the sign swapped); row ``channel_ring``.
   * - D35
     - At a fifth of full bias in hold, a waiting channel of the four-channel macro lost its held
       value over 8 mismatch samples at ff_hot: 0.530 mV over 186 us and 1.392 mV over 740 us,
       against 0.3 and 1.2 mV, with each channel at hold bias for the whole hold. Its output
       common mode fell from 0.900 to 0.749 V, x followed to 0.757 V, VMID fell by 54 mV, and the
       x half of S3 leaked. The variant's droop rows ran without mismatch and could not see it.
     - high
     - A quarter of full bias in hold. The droop bench follows channel 3 through the frame (hold
       bias until 16 clocks before slot 3, then full bias to the late reading), and the 4096 Hz
       row runs over 8 mismatch samples at ff_hot. Before the CI run, that bench gave 0.247 mV
       over 186 us and 0.662 mV over 740 us at ff_hot over the same 8 samples.
     - Rows ``droop_4096`` (8 samples) and ``droop_1024`` of signoff/gotsam_neutral.toml; the
       droop rows of ``make neutral`` at every corner, with mismatch and at 1.62 V; the note
       *Power of the four-channel macro*.
   * - D36
     - The variant's bias slice built its fifth from 2.4 um units, which gave a full bias 2.0 %
       above the three-channel slice's at tt, 3.2 % at ss_cold and 0.9 % at ff_hot by .op, against
       its comment. The quarter tried before it used 3 um units, whose full bias was not
       checked. The power figures that chose the hold bias carried such errors.
     - medium
     - The slice is built from the reference's 2 um unit, with a half unit as two units in
       series. Its full bias is 1.0 to 1.5 % below the three-channel slice's and its hold bias
       0.246 to 0.248 of full, by the same .op deck; the comment says so.
     - The .op deck of the review (the two slices side by side at tt, ss_cold and ff_hot), run
       once and not committed; the power row.
   * - D37
     - The power row leaves out the sequencer, whose d_cosim model draws from its own supply.
       The stock flow reports 33 to 50 uW for the routed four-channel sequencer at its Liberty
       corners, against a margin of 63 uW at tt.
     - low
     - The sequencer's power from the flow's report is stated beside the row in the datasheet,
       as an estimate at the Liberty corners and not a transistor figure.
     - The flow's power report of the CI run; the datasheet.
   * - D38
     - The model takes its droop at full bias, so for the variant it leaves out the main loss of
       a waiting channel, about 55 times larger at ff_hot at a fifth. The loss is nearly in
       proportion to the held value, so it acts as a gain loss and the SNDR barely moves.
     - low
     - None in this change: the model bench of the variant does not characterise droop at hold
       bias yet. It stands in ``signoff/pending`` as ``neutral_model_droop``.
     - Not covered.
   * - D39
     - Nothing tests the bit order of the four-channel d_cosim wrapper. A crossed ACTIVE pair
       would only move which OTA is at hold bias. A run of the wrapper alone in ngspice over two
       test-length frames matched the table of phases.py on every output and clock.
     - low
     - None in this change beyond that run; the frame bench catches crossed select and CHANNEL
       bits through VM. It stands in ``signoff/pending`` as ``neutral_cosim_order``.
     - The one run of the review; not a test.
   * - D40
     - Hot at 1.62 V, rate 1, half-bias settling left 0.80 mV at ss and 0.35 mV at tt, against
       0.2 mV.
     - high
     - Tail and sinks at L 0.5 um, 22 and 13 units; CMFB capacitors of 0.1 pF.
     - Rows ``settling_slow_hot`` and ``settling_typical_hot_low_supply``.
   * - D41
     - At ff, 105 C, 1.62 V the PMOS cascodes of the side holding +0.6 V went into triode, and
       PSRR fell to 44.4 dB against 60 dB.
     - high
     - High-Vt cascode bias diode, w 1.5 um, l 1 um.
     - Row ``psrr_low_supply``.

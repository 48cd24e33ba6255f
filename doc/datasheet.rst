Gotsam datasheet
================

Gotsam is a simultaneous sample-and-hold with an output multiplexer on SKY130. It samples the
R, S and T phase voltages of a polyphase energy meter on one clock edge, holds them, and
presents them one after another on VM to a single incremental delta-sigma modulator, which
converts each channel in its own slot of the frame. It comes as two macros built from the same
cells: gotsam has three channels, and gotsam_neutral adds a fourth for the neutral current,
sampled on the same edge and converted in a fourth slot of the same frame. Everything below
applies to both unless a section names one.

Each channel is a fully differential flip-around sample-and-hold with a 2 x 10 pF hold pair, a
folded-cascode OTA and a switched-capacitor CMFB. In the sample window the OTA is in unity
feedback, so its offset is stored on the hold capacitors together with the input (correlated
double sampling). The feedback switch opens one clock before the input switches, and that edge
is the sample instant of all three channels. In hold the capacitors are flipped around the OTA,
and the output equals the sampled input with the offset removed. No offset or error is trimmed.

Block diagram
-------------

::

                    SAMPLE FEEDBACK HOLD REFRESH TRANSFER
                      |      |       |       |       |
    INP0/INN0 --> [ channel 0: S1 - 2 x 10 pF - OTA + CMFB - S2/S3 ] --OUT0--+
    INP1/INN1 --> [ channel 1                                      ] --OUT1--+--[ mux ]--> VMP/VMN
    INP2/INN2 --> [ channel 2                                      ] --OUT2--+     |
                      ^ IB0..2, VMID                                           SEL0..2
    IREF -------> [ bias: cascoded mirror, hold-bias and half-bias switches, VMID ]
                      ^ ACTIVE0..2, HALF
    CLK, RST_N, RATE, TEST_LENGTH --> [ sequencer ] --> MOD_RESET, CHANNEL[1:0]

gotsam_neutral adds channel 3 (INP3/INN3), a fourth mux input and a fourth bias output, and
its sequencer drives SEL3, ACTIVE3 and a three-bit CHANNEL.

The sequencer is synthesisable SystemVerilog (rtl/gotsam_sequencer.sv, with CHANNELS = 3 or 4)
and drives the switch drivers of the analog core. Each OTA runs at full bias in the sample
window and in its own conversion slot, and at a lower hold bias otherwise: a third of full bias
in gotsam, a quarter in gotsam_neutral. Every channel but channel 0 returns to full bias 16 clocks
before its slot, so its OTA has settled by the first conversion clock.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP0, INN0, INP1, INN1, INP2, INN2
     - input
     - R, S and T phases, 1.2 Vpp differential full scale about a 0.9 V common mode
   * - VMP, VMN
     - output
     - the selected channel, for a modulator with 1 pF per side
   * - IREF
     - input
     - 10 uA reference current, sunk by the IP
   * - CLK
     - input
     - 12.582912 MHz modulator clock
   * - RST_N
     - input
     - asynchronous reset of the sequencer, released synchronously
   * - RATE
     - input
     - 0 for the 4096 Hz frame, 1 for the 1024 Hz frame with the OTA bias halved
   * - TEST_LENGTH
     - input
     - 1 shortens each conversion to 32 clocks
   * - MOD_RESET
     - output
     - high for the 8 clocks of modulator reset before each conversion, and in the sample window
   * - CHANNEL[1:0]
     - output
     - the channel on VM, 3 while none is

gotsam_neutral has the same pins with these differences.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Pin
     - Direction
     - Description
   * - INP3, INN3
     - input
     - neutral current channel, 1.2 Vpp differential full scale about a 0.9 V common mode
   * - CHANNEL[2:0]
     - output
     - the channel on VM, 7 while none is

Frame timing
------------

A frame starts with the sample window, in which all three channels track their inputs, and
continues with three slots, one for each channel. Every boundary is a rising edge of CLK.

.. list-table::
   :header-rows: 1

   * - Mode
     - RATE
     - TEST_LENGTH
     - Sample window N_s
     - Conversion N_c
     - Slot
     - Frame
     - Last hold
   * - 4096 Hz
     - 0
     - 0
     - 744 clocks
     - 768 clocks
     - 776 clocks
     - 3072 clocks, 244.1 us
     - 2328 clocks, 185.0 us
   * - 1024 Hz
     - 1
     - 0
     - 3048 clocks
     - 3072 clocks
     - 3080 clocks
     - 12288 clocks, 976.6 us
     - 9240 clocks, 734.3 us
   * - test length
     - 0 or 1
     - 1
     - 40 clocks
     - 32 clocks
     - 40 clocks
     - 160 clocks, 12.7 us
     - 120 clocks, 9.5 us

.. list-table::
   :header-rows: 1

   * - Clock of the frame
     - Phase
   * - 0
     - every switch open, all channels at full bias
   * - 1 to N_s - 3
     - input switches and feedback closed, CMFB clocked at CLK/4
   * - N_s - 2
     - feedback open and input switches still closed (the edge that starts this clock is the
       sample instant)
   * - N_s - 1
     - every switch open
   * - N_s onward
     - hold switches closed in all three channels
   * - N_s + k (8 + N_c), for k = 0, 1, 2
     - slot k begins. The previous select opens, CHANNEL becomes k, and select k closes one
       clock later. MOD_RESET is high for 8 clocks, and the N_c conversion clocks follow.

The decimator sees each conversion as the N_c clocks in which MOD_RESET is low and CHANNEL
holds the channel's number. A conversion ends when CHANNEL changes, to the next channel or to 3
at the end of the frame, and never at the next MOD_RESET, which for channel 2 comes only after
the next sample window. CHANNEL is 3 in reset and in the sample window.

::

    clock      | 0 .. N_s-1 (sample window) | slot 0           | slot 1           | slot 2           |
    CHANNEL    |  3                         |  0               |  1               |  2               | 3
    MOD_RESET  |  1                         |  1 x8 | 0 x N_c  |  1 x8 | 0 x N_c  |  1 x8 | 0 x N_c  | 1
    VM         |  open                      | ch 0 (from +1)   | ch 1 (from +1)   | ch 2 (from +1)   |

RATE and TEST_LENGTH are read on each clock between the release of RST_N and the first frame,
and then only at frame boundaries, so the first frame after reset already has the pins' length
and a frame is never cut short. A change in the middle of a frame takes effect with the next
frame. While RST_N is low, HALF is low and the OTAs run at full bias.

The test length keeps the structure of the frame with a 40-clock window and 32-clock
conversions, so a whole frame takes 12.7 us. The sample instant, the hold and the slots work as
in the full frames, and RATE = 1 still halves the OTA bias. The whole-circuit benches run at the
test length.

Four-channel frame
~~~~~~~~~~~~~~~~~~

gotsam_neutral keeps the frame rate, so its window and its four conversions are shorter. Every
rule above holds with a fourth slot: slot k begins at N_s + k (8 + N_c) for k = 0 to 3, and
CHANNEL is 7 in reset, in the sample window and after slot 3.

.. list-table::
   :header-rows: 1

   * - Mode
     - RATE
     - TEST_LENGTH
     - Sample window N_s
     - Conversion N_c
     - Slot
     - Frame
     - Last hold
   * - 4096 Hz
     - 0
     - 0
     - 736 clocks
     - 576 clocks
     - 584 clocks
     - 3072 clocks, 244.1 us
     - 2336 clocks, 185.6 us
   * - 1024 Hz
     - 1
     - 0
     - 3040 clocks
     - 2304 clocks
     - 2312 clocks
     - 12288 clocks, 976.6 us
     - 9248 clocks, 735.0 us
   * - test length
     - 0 or 1
     - 1
     - 40 clocks
     - 32 clocks
     - 40 clocks
     - 200 clocks, 15.9 us
     - 160 clocks, 12.7 us

The decimator must know which macro it serves. A conversion of gotsam_neutral is 576 clocks at
4096 Hz and 2304 clocks at 1024 Hz, three quarters of the 768 and 3072 clocks of gotsam, so the
decimation filter and the scaling of its result are set for that length. Both sample windows
are multiples of 4 clocks, so the CMFB's last refresh keeps its 4-clock guard before the
feedback edge.

::

    clock      | 0 .. 735 | slot 0        | slot 1        | slot 2        | slot 3        |
    CHANNEL    |  7       |  0            |  1            |  2            |  3            | 7
    MOD_RESET  |  1       | 1 x8 | 0 x576 | 1 x8 | 0 x576 | 1 x8 | 0 x576 | 1 x8 | 0 x576 | 1

Electrical characteristics
--------------------------

Every figure below comes from one ``.ci/run`` in a fresh clone at commit 478c9a5, which runs
``signoff run`` on signoff/gotsam.toml, signoff/gotsam_neutral.toml and signoff/channel.toml,
except the whole frame of gotsam_neutral at rate 1 and the two phase margins, which are from
``signoff sim`` of the stability bench on the schematic after the OTA's remaining multi-finger
devices were written as m= fingers. That run passed the 30 minutes then allowed,
and its figure is from a ``signoff sim`` of the row on the same design with 60 minutes. The first
table is gotsam, the second gotsam_neutral. Each is the worst over the
corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives high) and ff_hot (ff, 1.98 V,
105 C, passives low) and over both rates, unless the condition says otherwise. In the column
"Netlist", *extracted* means the three channels simulated from Magic's extraction of the drawn
channel with its parallel fingers merged, with the bias block, the mux and the routes between blocks as SPICE netlists with
estimated wire loads. *Schematic* means every block from its SPICE netlist, and *model* means
the real-number model with parameters from transistor runs of the extracted channels at the same
corner.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 10 14 14

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Corner
     - Netlist, bench
   * - Whole frame, VM against the input at the sample instant
     - tt only, 200/190/160 mVpp and full scale, rate 0
     - 1.0 mV
     - 0.164 mV
     - tt, full scale
     - extracted, frame
   * - Whole frame, VM against the input at the sample instant
     - both amplitudes, both rates
     - 1.0 mV
     - 0.270 mV
     - ff_hot, full scale, rate 1
     - extracted, frame
   * - Sampled-value error, each channel
     - both rates
     - 1.0 mV
     - 0.270 mV
     - ff_hot, rate 1
     - extracted, sample_error
   * - Sampled-value error over mismatch
     - 8 fixed seeds a corner, both rates
     - 1.0 mV
     - 0.284 mV
     - ff_hot, rate 1, sample 6
     - extracted, sample_error
   * - Droop over 185 us, 4096 Hz
     - 105 C, clock stopped
     - 0.3 mV
     - 0.005 mV
     - ff_hot
     - extracted, droop
   * - Droop over 740 us, 1024 Hz
     - 105 C, clock stopped
     - 1.2 mV
     - 0.025 mV
     - ff_hot
     - extracted, droop
   * - Hold settling with the modulator load
     - every modulator phase from 1.0 us into the hold
     - 0.2 mV
     - 0.022 mV
     - ss_cold, rate 1
     - extracted, settling
   * - Hold settling hot at 1.62 V
     - rate 1, ss with passives high and tt
     - 0.2 mV
     - 0.161 mV
     - ss, 105 C, 1.62 V
     - extracted, settling
   * - PSRR at 2.048 kHz
     - hold, 8 fixed seeds a corner
     - 60 dB min
     - 65.2 dB
     - ss_cold, rate 0, sample 1
     - extracted, psrr
   * - PSRR at 2.048 kHz at 1.62 V
     - hold, ff_hot, 8 fixed seeds
     - 60 dB min
     - 64.0 dB
     - rate 0, sample 2
     - extracted, psrr
   * - Power
     - 4096 Hz frame
     - 1.5 mW
     - 1.242 mW
     - tt
     - extracted, power
   * - Model SNDR, 50 Hz three-phase at -1 dBFS
     - 4096 frames at 4096 Hz, each channel
     - 74 dB min
     - 76.2 dB
     - ff_hot
     - model, model
   * - Model SNDR (stretch)
     - as above
     - 80 dB min
     - 76.2 dB, missed
     - ff_hot
     - model, model
   * - Model against transistors, sampled-value error
     - levels not used by the characterisation
     - 0.2 mV
     - 0.0053 mV
     - ff_hot
     - model and extracted, model
   * - Sampling skew between channels (stretch)
     - minus full scale, zero, plus full scale
     - 1 ns
     - 0.246 ns
     - ss_cold
     - extracted, skew
   * - Differential phase margin
     - sample and hold, with and without the load; hold with the mux open at three levels
     - 60 deg min
     - 61.3 deg
     - ff_hot, rate 0
     - schematic, stability
   * - Common-mode phase margin
     - sample and hold
     - 45 deg min
     - 84.7 deg
     - ss_cold, rate 1
     - schematic, stability
   * - Start-up
     - supply ramp to settled common mode and bias
     - 20 us
     - 2.76 us
     - ss_cold
     - extracted, startup
   * - Sequencer logic bench, failed checks
     - both rates and the test length
     - 0
     - 0
     - none
     - RTL, logic
   * - Reset test, unknown outputs
     - every clock after reset
     - 0
     - 0
     - none
     - RTL, logic
   * - Routed sequencer, setup slack
     - slow and fast Liberty, 5 % derate
     - 0 ns min
     - 7.621 ns
     - slow Liberty
     - routed layout, flow
   * - Routed sequencer, hold slack
     - slow and fast Liberty, 5 % derate
     - 0 ns min
     - 0.195 ns
     - fast Liberty
     - routed layout, flow
   * - Routed sequencer, violations after detailed routing
     - sky130hd
     - 0
     - 0
     - none
     - routed layout, flow

The stability bench breaks each loop inside the channel, so it runs on the schematic blocks.
The droop rows of the table run at 105 C at each process corner. The project adds droop rows
over mismatch and at ff_hot with a 1.62 V supply, whose worst figures are 0.008 mV (185 us)
and 0.034 mV (740 us) over 8 seeds a corner, and 0.057 mV and 0.237 mV at 1.62 V. The sampled
value of the drawn channel alone (signoff/channel.toml, bench ``channel_sample_error``) is
0.286 mV at ff_hot and rate 1, and the ring ratio of a small step in hold on the drawn channel
alone (bench ``channel_step``) is 6.44 % at ss_cold and rate 1, against the 8.7 % of a
second-order loop with 60 degrees of phase margin.

The model's SNDR is 77.6 dB at tt, 78.6 dB at ss_cold and 76.2 dB at ff_hot, for the worst
channel, so the stretch row is missed at every corner. Noise sets it, since 80 dB needs less
than 38 uV rms in all.

The model's noise is an estimate and not a simulation, because ngspice's devices are silent in
transient. The model bench integrates .noise of each channel in sample and in hold at the
corner's temperature, adds it to the model as Gaussian draws from fixed seeds, and prints how it
did so. kT/C of the 2 x 10 pF pair is about 29 uV rms at 27 C, and the OTA's noise sampled on the
hold pair raises the sampled noise to about 48 uV rms at tt.

gotsam_neutral
~~~~~~~~~~~~~~

The rows of gotsam_neutral run at the corner named beside each, the worst for three channels;
``make neutral`` runs every row of gotsam on it and is recorded in the note *Sign-off runs*.

.. list-table::
   :header-rows: 1
   :widths: 30 22 10 10 14 14

   * - Parameter
     - Condition
     - Limit
     - Worst
     - Corner
     - Netlist, bench
   * - Whole frame, VM against the input at the sample instant
     - full scale, rate 0
     - 1.0 mV
     - 0.166 mV
     - tt
     - extracted, frame
   * - Whole frame, VM against the input at the sample instant
     - full scale, rate 1, every corner
     - 1.0 mV
     - 0.300 mV
     - ff_hot
     - extracted, frame
   * - Power, 4096 Hz frame
     - analog core, sequencer not included
     - 1.5 mW
     - 1.426 mW
     - tt
     - extracted, power
   * - Droop over 186 us, 4096 Hz
     - 105 C, channel 3's bias sequence, 8 fixed seeds
     - 0.3 mV
     - 0.150 mV
     - ff_hot, sample 1
     - extracted, droop
   * - Droop over 740 us, 1024 Hz
     - 105 C, channel 3's bias sequence
     - 1.2 mV
     - 0.010 mV
     - ff_hot
     - extracted, droop
   * - Hold settling with four mux inputs
     - every modulator phase from 1.0 us into the hold, rate 1
     - 0.2 mV
     - 0.023 mV
     - ss_cold
     - extracted, settling
   * - Sampling skew across four channels (stretch)
     - no mismatch samples
     - 1 ns
     - 0.257 ns
     - ss_cold
     - extracted, skew
   * - Model SNDR, each channel
     - 50 Hz at -1 dBFS, 4096 four-channel frames
     - 74 dB min
     - 76.1 dB
     - ff_hot
     - model, model
   * - Model against transistors
     - sampled-value error at unused levels
     - 0.2 mV
     - 0.0116 mV
     - ff_hot
     - model and extracted, model
   * - Routed four-channel sequencer, setup and hold slack
     - 5 % derate
     - 0 ns min
     - 7.586 and 0.106 ns
     - slow and fast Liberty
     - routed layout, flow

The routed four-channel sequencer draws 33.1 uW at the slow Liberty corner and 49.5 uW at the
fast one by the stock flow's power report, an estimate outside the power row, since the
sequencer runs in d_cosim on its own supply in the benches.

Choosing a macro
----------------

gotsam serves a meter that measures the three phase voltages, or any three signals sampled
together. gotsam_neutral serves a meter that also measures the neutral current, sampled on the
same edge as the phases so that the four values belong to one instant.

- The frame rate is the same, so each conversion of gotsam_neutral is three quarters as long.
  At the same modulator and decimator, a conversion of 576 clocks instead of 768 gives the
  decimator fewer samples, which the resolution budget of the meter must allow.
- gotsam_neutral holds a waiting channel at a quarter of full bias instead of a third, to stay
  within 1.5 mW with four channels. Its held values droop more at 105 C as a result: 0.150 mV
  over 186 us at ff_hot in the worst of 8 mismatch samples, against 0.3 mV, where gotsam loses
  0.008 mV.
- gotsam_neutral is one channel, one mux input and one bias output larger, about a third more
  area, and its CHANNEL output has three bits.
- Both take the same supply, reference, clock, reset and mode pins, and both sequencers come
  from rtl/gotsam_sequencer.sv (CHANNELS = 3 or 4).

Main curves
-----------

The curves are drawn by ``make datasheet`` from the runs of ``make test``; those below come from
the CI run at commit 980eaf8.

.. figure:: frame_tt.png

   Whole frame at tt, rate 0 and full scale (bench ``frame``): the three inputs and VM over the
   bench's test-length frame from power-up, with VM at the end of every modulator sampling phase.

.. figure:: settling.png

   VM error at the end of every judged modulator phase against the settled held value (bench
   ``settling``), at tt and rate 0, and at ss_cold and ff_hot with rate 1, where the OTA runs at
   half bias.

.. figure:: sample_error.png

   Sampled-value error against the differential input at each corner, from the model bench's
   characterisation runs and its fresh transistor runs at other levels.

.. figure:: model_spectrum.png

   Spectrum of channel 0 from the model at tt over 4096 conversions of a 50 Hz sine at -1 dBFS.

.. figure:: channel_layout.png

   The drawn channel (Magic), with the 4 x 4 common-centroid hold pair.

.. figure:: sequencer_layout.png

   The sequencer routed by the stock OpenROAD flow on sky130hd.

Integration
-----------

Supply
    1.62 to 1.98 V on VDD against VSS, over -40 to 105 C. The analog core and the sequencer share
    the supply in every bench. PSRR at 2.048 kHz is given above.

Reference current
    IREF sinks 10 uA into a cascoded NMOS mirror whose diode connection is taken above the
    cascode. Every bench feeds it from a kit PMOS current mirror to VDD, as a neighbouring block
    would. The OTA currents and the settling scale with it.

Clock
    CLK is the modulator's 12.582912 MHz clock. The benches drive it with 1 ns edges and a 50 %
    duty cycle. The modulator samples VM while CLK is high, and its capacitor is reset to the
    common mode while CLK is low and throughout MOD_RESET. Stopping CLK stops the frame, and a
    channel then holds as in the droop rows.

Inputs
    Each input is driven through 1 kOhm from its source in every bench. At the start of the
    sample window the source charges 10 pF per side through the input switch, with a time
    constant of about 18 ns, and it must settle well within the window (40 clocks at the test
    length). A source of much higher impedance adds its own settling error and moves the
    effective sample instant, which the skew row measures for 1 kOhm.

Output
    VMP and VMN drive the modulator's 1 pF per side, switched at the clock rate. The settling
    row is judged with that load at every modulator phase from 1.0 us after the hold begins.
    The first 8 phases of each slot fall in MOD_RESET, while the modulator is being reset.

Reset
    RST_N is asserted asynchronously and released through two flip-flops. Clock 0 of the first
    frame begins at the third rising edge of CLK after the release. After power-up the channels
    need the start-up time given above before the first sample instant counts.

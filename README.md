# Gotsam

Gotsam is a three-channel simultaneous sample-and-hold with an output multiplexer on SKY130. It
is the analog front end that lets one incremental delta-sigma modulator convert the R, S and T
phase voltages of a polyphase energy-metering chip. All three channels are sampled on the same
clock edge, held, and presented one after another on VM, each for one conversion.

Each channel is a fully differential flip-around sample-and-hold. In the sample window the OTA is
in unity feedback through S3, so its offset sits on the hold capacitors together with the input.
S3 opens one clock before the input switches S1; that edge is the sample instant, and the charge
on the OTA inputs (X) is frozen there, so S1's charge injection does not enter the sample. In hold,
S2 flips the capacitors around the OTA and the output equals the sampled input with the offset
cancelled (correlated double sampling).

Each OTA runs at full bias in the sample window and in its own conversion slot, and at about a
third of it otherwise. Channels 1 and 2 wake 16 clocks before their slots. The mux inputs are
T-switches whose middle nodes are clamped to VMID while open, so an idle channel cannot leak
into VM. One channel is drawn in Magic (doc/channel_layout.png) and every channel of the core
is simulated from its extraction.

```
                 SAMPLE FEEDBACK HOLD REFRESH TRANSFER
                   |      |       |       |       |
 INP0/INN0 --> [ channel 0: S1 - 2 x 10 pF - OTA + CMFB - S2/S3 ] --OUT0--+
 INP1/INN1 --> [ channel 1                                      ] --OUT1--+--[ mux ]--> VMP/VMN
 INP2/INN2 --> [ channel 2                                      ] --OUT2--+     |      (modulator,
                   ^ IB0..2, VMID                                           SEL0..2    1 pF a side)
 IREF -------> [ bias: cascoded mirror, hold-bias and half-bias switches, VMID ]
                   ^ ACTIVE0..2, HALF
 CLK, RST_N, RATE, TEST_LENGTH --> [ sequencer (SystemVerilog) ] --> MOD_RESET, CHANNEL[1:0]
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP0, INN0, INP1, INN1, INP2, INN2 | input | R, S and T phases, 1.2 Vpp differential full scale about 0.9 V |
| VMP, VMN | output | channel on VM, loaded by the modulator's 1 pF per side |
| IREF | input | 10 uA reference current, sunk by the IP |
| CLK | input | 12.582912 MHz modulator clock |
| RST_N | input | asynchronous reset of the sequencer, released synchronously |
| RATE | input | 0 for the 4096 Hz frame, 1 for the 1024 Hz frame with the OTA bias halved |
| TEST_LENGTH | input | 1 shortens each conversion to 32 clocks |
| MOD_RESET | output | 8-clock modulator reset before each conversion |
| CHANNEL[1:0] | output | channel on VM; 3 while none is; a conversion ends when it changes |

## Results

Every figure below comes from the schematic (all blocks as SPICE netlists with estimated wire
loads; nothing is drawn or extracted yet) and was made by the first whole
`signoff run signoff/gotsam.toml` on 2026-12-24, which the note *Sign-off runs* in doc/
describes. Each is the worst over the corners tt, ss_cold and ff_hot and over both rates, unless
the row says otherwise. The design is not signed off: the rows marked open stand in
`signoff/pending`, so the verdict is SIGNOFF OPEN at best.

| Row | Limit | Worst | Where | Bench | Status |
|---|---|---|---|---|---|
| Whole frame, VM against the sampled input (typical) | 1.0 mV | 0.144 mV | tt, full scale, rate 0 | frame | met |
| Whole frame, VM against the sampled input | 1.0 mV | 0.584 mV | ff_hot, full scale, rate 1 | frame | met |
| Sampled-value error, each channel | 1.0 mV | 0.549 mV | ff_hot, rate 1 | sample_error | met |
| Sampled-value error, 8 mismatch samples a corner | 1.0 mV | 0.603 mV | ff_hot, rate 1 | sample_error | met |
| Droop over 185 us at 105 C, 4096 Hz | 0.3 mV | 0.012 mV | ss_cold process | droop | met |
| Droop over 740 us at 105 C, 1024 Hz | 1.2 mV | 0.011 mV | ff_hot | droop | met |
| Hold settling with the switched modulator load | 0.2 mV | 0.242 mV | ff_hot, rate 1 | settling | open |
| PSRR at 2.048 kHz, 8 mismatch samples a corner | 60 dB min | 69.5 dB | ss_cold, rate 0 | psrr | met |
| Power, 4096 Hz frame | 1.5 mW | 1.219 mW | tt | power | met |
| Differential phase margin, sample and hold, with and without load | 60 deg min | 73.0 deg | ff_hot, rate 1 | stability | met |
| Common-mode phase margin | 45 deg min | 85.6 deg | ss_cold, rate 1 | stability | met |
| Start-up after the supply ramp | 20 us | 2.45 us | ss_cold | startup | met |
| Sampling skew between channels (stretch) | 1 ns | 0.00003 ns | ss_cold | skew | met |
| Model SNDR at -1 dBFS (80 dB stretch) | 74 dB min | | | model | open, not built |
| Model against transistors | 0.2 mV | | | model | open, not built |
| Logic bench and reset test | 0 failures | | | logic | open, not built |
| Routed sequencer: setup, hold, violations | 0 ns min, 0 | | | flow | open, not built |

The note *Switch on-resistance* in doc/ holds the .dc sweep of every switch against its budget,
and *Design review* the faults found in the plan before design, with the run that covers each.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, Python 3 with NumPy,
pytest and Matplotlib, a Python with the klayout module for the layout picture (`PYTHON_EXE`),
the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Use

```
make          # compiles the sequencer for d_cosim and draws the channel (build/layout)
make frame    # whole-frame bench at typical, plot of VM in build/frame.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make layout` also renders doc/channel_layout.png. `make ron` records the switch on-resistance
at ss_cold and tt, `make phases` types out the PWL phase sources of the block benches from
`scripts/phases.py`, `make crossings` runs each block's shortest bench at the crossings of the
ranges (the note *Crossings of the ranges*), and `make slots` runs one full slot of each frame
at ff_hot (about 80 minutes). None of these runs in CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE |
| rtl/ | the sequencer and its d_cosim wrapper |
| layout/ | Magic Tcl scripts of the drawn channel, one a block and the top assembly |
| benches/ | one ngspice deck a row, the modulator load, the bench sources and generated phases |
| scripts/ | Python measurements that the decks' post steps run, and the phase generator |
| signoff/ | configuration, the locked limits, the pending list |
| tests/ | pytest for the scripts, with cases in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, design notes and records |

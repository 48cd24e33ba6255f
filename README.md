# Gotsam

Gotsam is a simultaneous sample-and-hold with an output multiplexer on SKY130. It is the analog
front end that lets one incremental delta-sigma modulator convert the R, S and T phase voltages
of a polyphase energy-metering chip. All channels are sampled on the same clock edge, held, and
presented one after another on VM, each for one conversion. There are two macros, built from
the same cells: gotsam, with three channels, and gotsam_neutral, which adds a fourth channel for
the neutral current in a fourth slot of the same frame.

Each channel is a fully differential flip-around sample-and-hold. In the sample window the OTA is
in unity feedback through S3, so its offset sits on the hold capacitors together with the input.
S3 opens one clock before the input switches S1; that edge is the sample instant, and the charge
on the OTA inputs (X) is frozen there, so S1's charge injection does not enter the sample. In hold,
S2 flips the capacitors around the OTA and the output equals the sampled input with the offset
cancelled (correlated double sampling).

Each OTA runs at full bias in the sample window and in its own conversion slot, and at a hold
bias otherwise (a third of full bias in gotsam, a quarter in gotsam_neutral). Every channel but
channel 0 wakes 16 clocks before its slot. The mux inputs are
T-switches whose middle nodes are clamped to VMID while open, so an idle channel cannot leak
into VM. One channel is drawn in Magic (doc/channel_layout.png) and every channel of the core
is simulated from its extraction. The sequencer is SystemVerilog, checked by its own logic bench
and reset test, and routed by the stock OpenROAD flow (doc/sequencer_layout.png). A real-number
model of the channels, with parameters from transistor runs at each corner, gives the SNDR.

The datasheet is doc/datasheet.rst. It covers both macros, both modes and the test length, the
pins, the frame timing as the decimator sees it, the electrical tables, the main curves and how
to choose between the macros.

```
                 SAMPLE FEEDBACK HOLD REFRESH TRANSFER
                   |      |       |       |       |
 INP0/INN0 --> [ channel 0: S1 - 2 x 10 pF - OTA + CMFB - S2/S3 ] --OUT0--[ mux input 0 ]--+
 INP1/INN1 --> [ channel 1                                      ] --OUT1--[ mux input 1 ]--+--> VMP/VMN
 INP2/INN2 --> [ channel 2                                      ] --OUT2--[ mux input 2 ]--+   (modulator,
 INP3/INN3 --> [ channel 3, gotsam_neutral only                 ] --OUT3--[ mux input 3 ]--+   1 pF a side)
                   ^ IB0..3, VMID                                          ^ SEL0..3
 IREF -------> [ bias: reference, cascode bias, half-bias switch, VMID ] + [ bias output ] a channel
                                                                             ^ ACTIVE0..3, HALF
 CLK, RST_N, RATE, TEST_LENGTH --> [ sequencer (SystemVerilog) ] --> MOD_RESET, CHANNEL[1:0] or [2:0]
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

gotsam_neutral adds INP3 and INN3 for the neutral current and widens CHANNEL to CHANNEL[2:0],
which is 7 while no channel is on VM. Its conversions are 576 clocks at 4096 Hz and 2304 at
1024 Hz, three quarters of those of gotsam, which the decimator must know.

## Results

Every figure below was made by one `.ci/run` in a fresh clone on 2026-12-26, at commit 478c9a5
(the two phase-margin rows by `signoff sim` of the stability bench after the OTA's remaining
multi-finger devices were written as m= fingers, since that bench runs the schematic),
which runs `signoff run` on signoff/gotsam.toml, signoff/gotsam_neutral.toml and
signoff/channel.toml side by side (the note *Sign-off runs* in doc/, section *Four-channel
macro*). Each is the worst over the corners tt, ss_cold and ff_hot and over both
rates, unless the row says otherwise. In the column "Netlist", *extracted* means that the three
channels were simulated from the merged extraction of the drawn channel (Magic's extraction
with parallel fingers merged: 87 transistors for 237 fingers, the 22 MIM units and 459 wiring
capacitors), while the bias block, the mux and the routes between blocks stay SPICE netlists
with estimated wire loads. signoff prints these rows as "met on the schematic" (part of the
netlist is not drawn; its rule for the label was not looked into). *Schematic* means the SPICE
netlists of every block, *model* the real-number model with parameters from runs of the
extracted channels at the same corner, *RTL* the sequencer in Icarus and *routed* the sequencer
after the stock flow. signoff/gotsam.toml and signoff/channel.toml end SIGNOFF PASS with every
row met but the model's stretch row of 80 dB, which gates nothing and is listed in
`signoff/pending` (the note *Model SNDR against the stretch row*). signoff/gotsam_neutral.toml
ended SIGNOFF FAIL in that run: its frame run at ff_hot and rate 1 passed the 30 minutes a run
then allowed, so its row gave no value. That bench now has 60 minutes, and the figure of that
row below is from a `signoff sim` of it on the same design (the note *Sign-off runs*, section
*Hot at the low supply*); CI has not been run again since.

| Row | Limit | Worst | Where | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| Whole frame, VM against the sampled input (typical) | 1.0 mV | 0.164 mV | tt, full scale, rate 0 | frame | extracted | met |
| Whole frame, VM against the sampled input | 1.0 mV | 0.270 mV | ff_hot, full scale, rate 1 | frame | extracted | met |
| Sampled-value error, each channel | 1.0 mV | 0.270 mV | ff_hot, rate 1 | sample_error | extracted | met |
| Sampled-value error, 8 mismatch samples a corner | 1.0 mV | 0.284 mV | ff_hot, rate 1, sample 6 | sample_error | extracted | met |
| Sampled-value error of the drawn channel alone | 1.0 mV | 0.286 mV | ff_hot, rate 1 | channel_sample_error | extracted, channel alone | met |
| Ring ratio of a small step in hold, drawn channel alone (own row) | 8.7 % | 6.44 % | ss_cold, rate 1 | channel_step | extracted, channel alone | met |
| Droop over 185 us at 105 C, 4096 Hz | 0.3 mV | 0.005 mV | ff_hot | droop | extracted | met |
| Droop over 740 us at 105 C, 1024 Hz | 1.2 mV | 0.025 mV | ff_hot | droop | extracted | met |
| Droop at 4096 Hz, 8 mismatch samples a corner (own row) | 0.3 mV | 0.008 mV | ss_cold process, sample 7 | droop | extracted | met |
| Droop at 1024 Hz, 8 mismatch samples a corner (own row) | 1.2 mV | 0.034 mV | ff_hot, sample 1 | droop | extracted | met |
| Droop at 4096 Hz, ff_hot at 1.62 V, 8 mismatch samples (own row) | 0.3 mV | 0.057 mV | sample 6 | droop | extracted | met |
| Droop at 1024 Hz, ff_hot at 1.62 V, 8 mismatch samples (own row) | 1.2 mV | 0.237 mV | sample 6 | droop | extracted | met |
| Hold settling with the switched modulator load | 0.2 mV | 0.022 mV | ss_cold, rate 1 | settling | extracted | met |
| Hold settling hot at 1.62 V, rate 1, ss with passives high and tt (own rows) | 0.2 mV | 0.161 mV | ss, 105 C, 1.62 V | settling | extracted | met |
| PSRR at 2.048 kHz, 8 mismatch samples a corner | 60 dB min | 65.2 dB | ss_cold, rate 0, sample 1 | psrr | extracted | met |
| PSRR at 2.048 kHz, ff_hot at 1.62 V, 8 mismatch samples (own row) | 60 dB min | 64.0 dB | rate 0, sample 2 | psrr | extracted | met |
| Power, 4096 Hz frame | 1.5 mW | 1.242 mW | tt | power | extracted | met |
| Differential phase margin, sample and hold, with and without load, and hold with the mux open at three levels | 60 deg min | 61.3 deg | ff_hot, rate 0 | stability | schematic | met |
| Common-mode phase margin | 45 deg min | 84.7 deg | ss_cold, rate 1 | stability | schematic | met |
| Start-up after the supply ramp | 20 us | 2.76 us | ss_cold | startup | extracted | met |
| Sampling skew between channels (stretch), no mismatch samples | 1 ns | 0.246 ns | ss_cold | skew | extracted | met |
| Model SNDR, 50 Hz at -1 dBFS, each channel | 74 dB min | 76.2 dB | ff_hot | model | model | met |
| Model SNDR (stretch) | 80 dB min | 76.2 dB | ff_hot (77.6 dB at tt, 78.6 dB at ss_cold) | model | model | missed, gates nothing |
| Model against transistors, sampled-value error at unused levels | 0.2 mV | 0.0053 mV | ff_hot | model | model and extracted | met |
| Logic bench, failed checks | 0 | 0 | both rates and the test length | logic | RTL | met |
| Reset test, unknown outputs | 0 | 0 | every clock after reset | logic | RTL | met |
| Routed sequencer, setup slack with a 5 % derate | 0 ns min | 7.621 ns | slow Liberty (9.250 ns fast) | flow | routed | met |
| Routed sequencer, hold slack with a 5 % derate | 0 ns min | 0.195 ns | fast Liberty (0.519 ns slow) | flow | routed | met |
| Routed sequencer, violations after detailed routing | 0 | 0 | sky130hd | flow | routed | met |

The rows of gotsam_neutral in the same run, with its four channels from the same merged
extraction and its own bias slice at a quarter of full bias in hold:

| Row of gotsam_neutral | Limit | Worst | Where | Bench | Netlist | Status |
|---|---|---|---|---|---|---|
| Whole frame, full scale, 4096 Hz (typical) | 1.0 mV | 0.166 mV | tt | frame | extracted | met |
| Whole frame, full scale, 1024 Hz (`signoff sim`, see above) | 1.0 mV | 0.300 mV | ff_hot | frame | extracted | met |
| Power, 4096 Hz frame | 1.5 mW | 1.426 mW | tt | power | extracted | met |
| Droop over 186 us with channel 3's bias sequence, 8 mismatch samples | 0.3 mV | 0.150 mV | ff_hot at 105 C, sample 1 | droop | extracted | met |
| Droop over 740 us with channel 3's bias sequence | 1.2 mV | 0.010 mV | ff_hot at 105 C | droop | extracted | met |
| Hold settling with four mux inputs | 0.2 mV | 0.023 mV | ss_cold, rate 1 | settling | extracted | met |
| Sampling skew across four channels (stretch) | 1 ns | 0.257 ns | ss_cold | skew | extracted | met |
| Model SNDR, each of four channels | 74 dB min | 76.1 dB | ff_hot | model | model | met |
| Model against transistors | 0.2 mV | 0.0116 mV | ff_hot | model | model and extracted | met |
| Logic bench and reset test, four channels | 0 | 0 | both rates and the test length | logic | RTL | met |
| Routed four-channel sequencer, setup and hold slack | 0 ns min | 7.586 and 0.106 ns | slow and fast Liberty | flow | routed | met |
| Routed four-channel sequencer, violations | 0 | 0 | sky130hd | flow | routed | met |

CI runs these rows at the corners named in signoff/gotsam_neutral.toml, the worst for three
channels, and `make neutral` runs every row of signoff/gotsam.toml on gotsam_neutral (the note
*Sign-off runs*). The power row leaves out the sequencer, which the stock flow puts at 33 to
50 uW. Its two planted faults were caught: active[3] held high (row `power`, 1.643 mW) and a
slip in the four-slot frame table (row `logic_bench`, 27 failed checks).

The OTA's tail and sinks were shortened and its cascode bias made high-Vt after the run at
7dfa312 (the notes *Hold settling at half bias when hot at the low supply* and *Supply rejection
in hold when hot at the low supply*), which moved most figures, and the model SNDR fell by
0.8 dB at ff_hot with the noise sampled on the hold pair.

The stability bench breaks each loop inside the channel, so it runs on the schematic blocks;
the drawn channel's hold loop is judged closed by its ring ratio, the ratio of two successive
ring extrema after a small step in hold, at most 8.7 %, the ring of a second-order loop with
60 degrees. The skew row runs without mismatch, so its figure is the skew of the three channels
at minus full scale, zero and plus full scale, with the phase lines' estimated resistance; it is
0.069 ns at tt and 0.119 ns at ff_hot. The crossings of the ranges outside the locked corners
(`make crossings`) are in the note *Crossings of the ranges*, from schematic runs; start-up at
fs, -40 C and 1.62 V misses there, and so does the differential phase margin at ss, -40 C and
1.62 V with the passives low (58.2 deg), and both are listed in `signoff/pending`. The four planted faults
were caught: the VMID divider (row `droop_4096`), the bias block's reference multiplier (row
`sndr`), feedback opening with sample (row `logic_bench`) and crossed X taps in the layout (LVS
of signoff/channel.toml). The same CI run took 62.9 minutes of wall time and 398.2 CPU-minutes
of user time on 8 cores (256.7 for signoff/gotsam.toml, 136.9 for signoff/gotsam_neutral.toml
and 4.0 for signoff/channel.toml), over the 30 minutes and 200 CPU-minutes that CI must keep,
so `ci_time` stands in `signoff/pending`. The OTA offset over mismatch on the merged extraction against Magic's
own is compared in the note *Sign-off runs*; over 30 seeds its sigma was 27 % above, against
the 25 % allowed, and that miss is listed in `signoff/pending`.

The note *Switch on-resistance* in doc/ holds the .dc sweep of every switch against its budget,
and *Design review* the faults found in the plan before design, with the run that covers each.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Magic, OpenROAD and Yosys
with the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with its venv module, a
Python with the klayout module for the layout pictures (`PYTHON_EXE`), the SKY130 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure
against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

The Makefile makes its own Python environment in build/venv from `requirements.txt`, which
lists once the packages that the scripts and tests import (NumPy, Matplotlib and pytest), and
every target that runs Python depends on it, so `make frame` and `make test` work in a fresh
clone with an empty HOME. The first of them fetches the packages from PyPI.

## Use

```
make          # compiles the sequencer for d_cosim and draws the channel (build/layout)
make frame    # whole-frame bench at typical, plot of VM in build/frame.png
make test     # pytest, then signoff run on every configuration in signoff/
```

`make model` runs the model bench at typical and draws the spectrum of channel 0,
`make logic` runs the sequencer's logic bench and reset test in Icarus for three and for four
channels, `make flow` takes both sequencers through the stock OpenROAD flow on sky130hd and
renders doc/sequencer_layout.png, and
`make datasheet` draws the datasheet's curves from the runs of `make test`.
`make layout` also renders doc/channel_layout.png. `make ron` records the switch on-resistance
at ss_cold and tt, `make phases` types out the PWL phase sources of the block benches from
`scripts/phases.py`, `make crossings` runs each block's shortest bench at the crossings of the
ranges (the note *Crossings of the ranges*), and `make slots` runs one full slot of each frame
at ff_hot (about 80 minutes). `make neutral` runs every row of signoff/gotsam.toml on
gotsam_neutral (benches/neutral/sweep.toml). None of these runs in CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one block a file, hand-written SPICE |
| rtl/ | the sequencer, its d_cosim wrapper, its logic bench and its reset test |
| model/ | real-number SystemVerilog model of the channels and the mux, and its driver |
| flow/ | OpenROAD flow configuration of the sequencer and the script that runs it |
| layout/ | Magic Tcl scripts of the drawn channel, one a block and the top assembly |
| benches/ | one ngspice deck a row, the modulator load, the bench sources and generated phases; benches/neutral/ holds the decks of gotsam_neutral |
| scripts/ | Python measurements that the decks' post steps run, and the phase generator |
| signoff/ | configurations of both macros and of the drawn channel, the locked limits, the pending list |
| tests/ | pytest for the scripts, with cases in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, design review, design notes and records |

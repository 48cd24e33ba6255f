Hold settling at half bias
==========================

Failure
-------

The settling row was missed at ff_hot and rate 1 in the first whole sign-off run: 0.242 mV
against 0.2 mV, in channel 1 (full scale, held at -0.6 V). At tt and at ss_cold the same rate
gave 0.192 mV and 0.192 mV, and rate 0 gave at most 0.111 mV.

Cause
-----

The largest error was in the first modulator phase of a conversion, 8 clocks after the slot's
first clock moved the channel from hold bias to full bias. It fell to about 0.03 mV within
five clocks. Channel 0, which has been at full bias since the hold began, showed only a slower
drift of up to 0.096 mV across the window. So most of the error was the OTA's recovery from the
bias change, which takes about 1 us at half bias, against the 8 clocks (0.64 us) of modulator
reset that precede the conversion.

Fix
---

The sequencer raises active[1] and active[2] 16 clocks (1.27 us) before slots 1 and 2, while
the previous channel still converts, so each channel has reached full bias when its first
phase is judged. Channel 0 needs no wake-up, because every channel is at full bias in the
sample window. We kept the OTA's local bias network as it is, since a faster one would cost
static current at every instant.

The wake-up edge then disturbed the channel that was converting, which the settling bench
showed once its references moved to a later frame. The cause was leakage through the mux and
is described in the note *Mux off-state leakage*. With the mux's T-switches the phases are
flat across the wake-up edge.

Result
------

``signoff sim signoff/gotsam.toml settling --corner ff_hot --at rate=1`` on the schematic
gave 0.141 mV, from a residue of 0.12 to 0.14 mV that is the same in every judged phase and
has the sign of the held value. The power bench at tt gave 1.2228 mW with the wake-up and the
mux T-switches, against 1.2192 mW before.

Mux off-state leakage
=====================

Failure
-------

After the wake-up of channels 1 and 2 was added, and the settling bench took its references
from a later frame, ``signoff sim signoff/gotsam.toml settling --corner ff_hot --at rate=1``
gave 0.440 mV against the 0.2 mV row. Channel 0, while converting, stepped by 0.3 mV when
channel 1 woke, 16 clocks before the end of its slot, and drifted by about 3 uV a clock
before that. Channel 1 showed the same step when channel 2 woke.

Cause
-----

Bench variants of the settling deck at ff_hot and rate 1 (run once, not kept) separated the
paths:

- with the wake-up removed, the step was gone
- with IREF from an ideal source, or VMID forced by a source, the step stayed
- with channel 1's outputs forced to 0.6 V and 1.2 V, the step and the drift were both gone

An idle channel at hold bias loses its output common mode, because its CMFB is static in hold
and CMC keeps the value it had at full bias. The sinks then draw more than the fold sources
supply, and the outputs fall until the sinks leave saturation, about 0.1 V lower (0.50 V and
1.10 V for a channel held at -0.6 V). The open mux gate of that channel has a native NMOS
with its gate at 0 V and its source near 0.5 V, which leaks tens of nanoamps from VM into the
channel. That current loads the converting channel's OTA, and it changed whenever the idle
channel's output drifted or the channel woke.

Fix
---

Each side of each mux input is now a T-switch: two transmission gates of 10 um in series,
with the middle node clamped to VMID while the channel is not selected. The outer gate's
leakage goes through the clamp into VMID, and the inner gate sees only VM against VMID. The
on-resistance is 541 Ohm at ss_cold against the 1 kOhm budget (bench ``switch_ron``).

A review of this change showed that the outer gates then return up to about 0.3 uA each to
VMID, which pulled the 0.5 MOhm divider down by 80 mV at ff_hot and raised the voltage across
the x half of S3 with it. The divider was lowered to 46 kOhm a side, and the droop rows were
added over mismatch and at the low supply (the note *Design review*, D17).

The drop of the idle channels' common mode stays. It returns during the wake-up, and the
settling and frame benches judge each conversion with it.

Result
------

The same settling run gave 0.141 mV, with every judged phase within 0.02 mV of its channel's
mean, across both wake-up edges.

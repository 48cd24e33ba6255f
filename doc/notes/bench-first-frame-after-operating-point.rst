First frame after the operating point
=====================================

Failure
-------

With its warm-up frame removed, the settling bench judged the first frame after the operating
point against the references of the second. At ff_hot and rate 1 the three channels then read
72.8, 63.4 and 72.4 uV where the bench with its warm-up frame reads 90.7, 88.5 and 94.7 uV. The
tolerance of a bench cut there is about 9 uV, so the cut was not kept.

Cause
-----

At ff_hot the first frame after the operating point samples a value that differs from the
frames after it by up to about 25 uV. The sample_error bench, cut in the same way, read
248.5 uV for channel 0 at ff_hot and rate 1 against 260.8 uV with its warm-up frame, and the
drawn channel's bench 249.3 uV against 263.5 uV. Those two moves are inside their tolerances
(26 uV), but in the settling bench the judged frame and the reference frame differ by exactly
this amount, so it shows up as a settling error. The frame bench, which starts from the supply
ramp rather than from an operating point, moved by at most 1.3 uV at ff_hot. Which node keeps
the memory between frames was not looked into.

Fix
---

The settling bench runs the sample window of a frame (40 clocks) before its judged frame, which
costs a quarter of the warm-up frame. The same warm-up put the sample_error bench at ff_hot and
rate 1 within 1.5 uV of its figures with the whole warm-up frame. The runs are in the note
*Sign-off runs* (section *Shorter benches*).

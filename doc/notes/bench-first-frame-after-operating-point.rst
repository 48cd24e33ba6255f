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

The droop bench
---------------

The droop bench was cut in the same way: its first frame removed, so that the hold that it
judges began in the first frame after the operating point. Without mismatch this moved no
figure past its tolerance. With the mismatch samples, on the merged extraction, 15 of the 210
figures moved past theirs: ten of the low-supply row at 1024 Hz, up by 10 to 17 % (sample 6
from 245.3 to 270.0 uV, against a tolerance of 24.5 uV), three of the 1024 Hz mismatch row at
ff_hot, down by 5 to 9 uV, and two at ss_cold and 1024 Hz, up by 5.2 uV. The cause is the
same: the value held after the first frame differs from the later ones, and the droop at the
low supply follows the held value through the leakage of the clamps. The fix is the same too:
the droop bench keeps its first frame, and only its 1 us time step in the hold was kept, which
moved no figure by more than 0.2 uV. Both versions were run with ``signoff sim`` on 2026-12-25
(the note *Sign-off runs*, section *Cuts checked on the merged extraction*).

Time points in the droop windows
================================

Failure
-------

With the droop bench's largest time step raised from 0.2 us to 1 us, the runs at tt and 105 C
printed ``droop_mv = 0`` for all three channels at both rates, and signoff took the zeros as met.
Each ``meas tran ... avg`` had read 0 for the held output, before and after the hold alike, and
ngspice gave no warning.

Cause
-----

ngspice's ``avg`` starts and ends at computed time points rather than at interpolated ones (the
runs printed a window end of 5.627 us for a window of 5.179 to 5.579 us). Once nothing switches,
the step grows to its limit, so a 0.4 us window can fall between two time points, and the
average then reads 0. With 0.2 us steps every window held at least two points, so the bench as
it was committed was not affected.

Fix
---

The bench keeps the 1 us limit and adds a source whose PWL corners fall every 0.1 us inside both
windows. ngspice stops at each corner, so each window is averaged over five time points. The runs
with the fix are in the note *Sign-off runs* (section *Shorter benches*).

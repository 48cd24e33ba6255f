Mode registers after power-up
=============================

Failure
-------

The first run of the reset test (``make logic``) printed ``unknown_outputs = 1``. HALF was
unknown for one clock after power-up, whatever RATE and TEST_LENGTH were. RST_N was low from
time 0, and every other output bit was known at every clock.

Cause
-----

The synchronizer of RATE and the register behind it that drives HALF had no reset. The first
clock edge loaded RATE into the synchronizer and, at the same edge, the still unknown
synchronizer into HALF. HALF became known at the second edge. TEST_LENGTH had the same two
stages, but they reach no output directly. The clock in question falls in the supply ramp of the
ngspice benches, where no figure is judged, so none of them showed it.

Fix
---

The two synchronizers and the two mode registers are cleared by RST_N. They load again in the
two clocks of the reset synchronizer, so the first frame after reset still has the pins' length,
which the logic bench checks. HALF is now low while RST_N is low, so the OTAs run at full bias
during reset at either rate. The reset test then printed ``unknown_outputs = 0`` and the logic
bench ``failures = 0``.

Reading a small step in hold
============================

Failure
-------

The drawn channel's step check read 13.1 % (55.2 degrees) on the extraction and 25.9 % (42.6
degrees) on the schematic at ss_cold and rate 0, where the loop-break bench gave 68.4 degrees.
Its readings also moved by 21 degrees between corners whose loop margins agree within a degree.

Cause
-----

The check took the ratio of the second excursion from the final value to the first. The kick
lands on X, and until S2 and the OTA respond the bottom plates follow X through the hold pair, so
the output is first pulled the wrong way through S2. That feedthrough and the first swing of the
loop are 2.2 ns apart on the extraction at ss_cold and rate 0, where the ring's half period is
3.4 to 3.7 ns, so their ratio is no damping.

Fix
---

``scripts/ring_ratio.py`` prints the largest lobe of the response, and any before it, as
feedthrough, and takes the ratio of the extrema of the next two lobes. They must lie a half
period apart within 25 %, the half period being the time between the crossings of the final
value on either side of the first, or the run fails. The ratio is 0 where the response after
the largest lobe passes its final value by less than 1 % of the step. Row ``channel_ring`` holds it to 8.7 % on
the extraction, which reads 7.77 % at worst.

The reading is taken from the final value, so the slow real pole of the closed loop at ss_cold
(5 to 7.5 ns) adds to the second extremum: the ring alone is 3.8 % there by a fit of the
response. The phase margin at the crossover does not give the damping either, since the hold loop
loses phase quickly above it. The note *Sign-off runs* has the figures.

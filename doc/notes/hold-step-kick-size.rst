Kick size of the small step in hold
===================================

Failure
-------

With the kick raised from 10 fC to 100 fC, so that its extrema stand far above numerical noise,
the ring ratio of the extracted channel at ss_cold and rate 0 went from 7.77 % to 21.6 %, and the
extrema no longer scaled with the kick.

Cause
-----

Until S2 and the OTA respond, the bottom plates follow X through the hold pair, so the kick sees
about 2 pF on each side and X jumps by about 1 mV differential for each fC. At 100 fC the input pair sees
102 mV, beyond its linear range, and the output common mode moved by 3.5 mV against 0.043 mV
at 10 fC. At 10 fC the extrema were the same at reltol 1e-4 and 1e-6, so the tolerance was not
the cause.

Fix
---

The kick stays at 10 fC, which gives 7.77 % against 7.75 % for 2.5 fC (50 fC gives 9.62 %).
The bench runs at reltol 1e-6, where a 2.5 fC kick, whose last extremum is 15 uV, reads within
0.4 % of the 10 fC ratio.

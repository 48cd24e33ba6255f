Minus full scale in the stability bench
=======================================

Failure
-------

The first run of the stability bench with the hold at three input levels ended with ngspice
warnings that an index was past the end of a vector, and its operating points showed an output of
zero where minus full scale was meant.

Cause
-----

``compose clevels values 0.6 0.6 0.6 0.6 -0.6 0 0.6`` reads ``0.6 -0.6`` as a subtraction, so the
vector had six values and every level after the fourth moved by one place.

Fix
---

The vector is composed with 0 in that place and ``let clevels[4] = -0.6`` sets it. The operating
points then show -0.6, 0 and +0.6 V of output.

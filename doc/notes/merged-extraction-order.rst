Order of the wiring capacitors in the extraction
================================================

Failure
-------

Two CI runs on 2026-12-25, of commits 27039d9 and 1d36aae, whose netlists and benches are the
same, gave figures that differed by up to 1.9 uV (sample_error over mismatch at tt, rate 1,
sample 7), 1.5 uV (sample_error at ss_cold, rate 0), 1.3 uV (settling at ff_hot, rate 0) and
0.2 uV (frame), with fixed seeds. The droop figures agreed within 0.1 nV.

Cause
-----

Magic numbers and orders the 459 wiring capacitors of the channel differently from one
extraction to the next; the two merged netlists held the same devices and the same capacitors,
but in another order and under other names. The order of the elements sets the order of
ngspice's matrix and so the rounding of every time step, which the transient benches carry to
about a microvolt.

Fix
---

``scripts/merge_fingers.py`` writes the wiring capacitors sorted by their nodes and values and
numbers them afresh, so the merged netlist is the same file after every extraction; its test
``test_wiring_capacitors_come_out_the_same_in_any_order`` checks this. Both earlier
extractions give the same merged netlist now. The 5 uV floor of the bench-cut rule lies above
this rounding, so the cut checks stand.

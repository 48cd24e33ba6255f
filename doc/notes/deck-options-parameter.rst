A parameter in .options
=======================

Failure
-------

A trial copy of the step bench set its tolerance with ``.options reltol={tol}``. It ran at the
configuration's reltol of 1e-4 with no warning, as its run log showed once ``option`` was added
to the control block.

Cause
-----

ngspice does not evaluate a parameter in an ``.options`` line, and the configuration's own
``.option`` line, which signoff writes at the head of the deck, stood.

Fix
---

Bench ``channel_step`` writes ``reltol=1e-6`` as a number. Its line comes after the
configuration's in the deck that signoff writes, so it wins, and a copy that printed the options
showed 1e-06.

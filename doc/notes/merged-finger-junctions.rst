Junction areas of Magic's merged fingers
========================================

Failure
-------

Magic's ``ext2spice merge aggressive`` writes each set of parallel fingers as one line with
M set to the number of fingers, and with the ad, as, pd and ps of one of them. The fingers of
a multi-finger device do not have equal junctions: the end fingers own the outer diffusion,
and a shared diffusion is credited to only one of its two neighbours. On the drawn channel the
merged lines of 10 of the 12 multi-finger devices therefore carried the wrong junction area on
one node. The worst cases were:

.. list-table::
   :header-rows: 1

   * - Device
     - Node
     - Fingers, area
     - Merged line, area
   * - P cascode of OUTP (10 fingers)
     - OUTP
     - 52.2 um2
     - 87.0 um2
   * - P cascode of OUTN (10 fingers)
     - OUTN
     - 52.2 um2
     - 43.5 um2
   * - input-pair dummies (2 fingers)
     - tail
     - 103.7 um2
     - 198.7 um2
   * - P-side sink (14 fingers)
     - VSS
     - 11.6 um2
     - 20.3 um2

The two outputs would have differed by 43.5 um2 of PMOS drain junction, an unbalanced
load that the drawn layout does not have. The line also gives the mismatch spread of one
finger, since the kit's models take the spread from l w mult and not from M.

Cause
-----

The merge keeps the first finger's parameters and adds only the multiplier.

Fix
---

``scripts/merge_fingers.py`` rewrites each merged line from the unmerged extraction of the
same layout. The drain and source areas and perimeters of all its fingers are summed on each
node and shared equally among the M copies, and mult is set to M. ``scripts/check_merge.py``
then compares every merged device with its fingers (width, length, l w mult, and the junction
area and perimeter on each node) and stops the layout step on any difference.

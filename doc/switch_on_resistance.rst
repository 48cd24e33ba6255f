Switch on-resistance
====================

Every switch at mid-rail is a transmission gate of a native NMOS (nfet_03v3_nvt, L 0.5 um) and a
pfet_01v8_lvt (L 0.35 um). The native device carries most of the conduction at the top of the
range and at ss_cold, so no gate needs boosting.

The figures below are the largest on-resistance of each switch over a .dc sweep of its node from
0.5 V to 1.3 V with 10 uA through it, the worse of the P and N sides. They come from the schematic,
from bench ``switch_ron`` through ``signoff sim`` on 2026-12-24: ``make ron`` runs it at ss_cold
and tt, and the ff_hot column was run the same way with ``--corner ff_hot``. The mux row was run
again after the mux became a T-switch (the note *Mux off-state leakage*).

.. list-table::
   :header-rows: 1

   * - Switch
     - Budget
     - ss_cold
     - tt
     - ff_hot
   * - S1, input (W 3 um)
     - 2 kOhm
     - 958 Ohm
     - 774 Ohm
     - 758 Ohm
   * - S2, hold (W 4 um)
     - 2 kOhm
     - 700 Ohm
     - 570 Ohm
     - 559 Ohm
   * - S3, both halves in series (W 4 um and 2 um)
     - 3 kOhm
     - 2169 Ohm
     - 1749 Ohm
     - 1702 Ohm
   * - Mux, both halves of the T-switch in series (W 10 um each)
     - 1 kOhm
     - 541 Ohm
     - 428 Ohm
     - 419 Ohm

The ss_cold corner has the passives high, which does not touch these figures.

Design review
=============

The plan was reviewed before any layout was drawn. The reviewers worked concrete cases
(headroom, corners, loads, run time) through it with the kit's rule decks, OpenROAD and small
ngspice decks of stand-in circuits, and reported only faults they could show. Each finding was
folded into the plan. The table keeps the failing case, its severity, what was done and what
covers it now. Where the covering test does not exist yet, the last column names the row of
``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenROAD's ``tapcell`` at 14 um leaves at most 13.3 um free across two rows, while the
       rules alone make ``nb_fa_glbb_1`` at least 15.2 um wide, so the placer cannot put a GLBB
       cell in a row.
     - high
     - GLBB cells are placed FIXED in datapath columns by a floorplan script before the tap step.
       CLASS BLOCK with ``row = false`` is the fallback.
     - pending ``block:acc16`` and ``cell:nb_fa_glbb_1``
   * - 2
     - The CI budget did not close: about 2,550 delay transients a corner on a 7 by 7 grid plus
       constraint searches came to 31 to 70 minutes a corner.
     - high
     - Capped time step, slowest side state found once per arc, fixed 5 by 5 grid, three CI
       corners, and every stage timed at each landing.
     - the stage table of the README, printed by ``.ci/run``; pending ``views:liberty`` for the
       characterisation stage
   * - 3
     - With ngspice's default gmin of 1e-12 S the junction current at 0.3 V is as large as an off
       device at SS, so leakage and the equal-leakage width are wrong.
     - high
     - gmin = 1e-18 in every deck and in ``[spice] options`` of ``signoff/nudgebody.toml``.
     - ``[spice] options`` in the sign-off configuration; the gmin test of the characteriser is
       pending ``views:liberty``
   * - 4
     - A GLBB delay depends on when the gate last switched (7 to 11 % slower one 80 FO4 period
       after an edge, about 30 % per stage with alternating carries), so a settled Liberty arc is
       optimistic.
     - high
     - One history H for arcs, energy and ``step_ns``; SDC period at least H; the
       alternating-carry case sets a GLBB derate.
     - pending ``nudgebody:arcs``, ``views:liberty`` and ``study:timing``
   * - 5
     - The kit's fa_1 does not switch at SS 0.2 V and takes 283 us at TT 0.3 V, so a delay
       measure with no crossing would stop the supply sweep.
     - high
     - A DC truth-table check against 10 % of a rail before timing; "does not switch" with the
       levels as the result; fa_1's energy at a period that covers its delay.
     - pending ``study:supply_sweep``
   * - 6
     - With k fixed while W is swept, the ZBB twin at equal leakage has a rise/fall ratio of 6.5.
     - medium
     - k is picked again at every width step and the final ratio is reported.
     - pending ``study:sizing``
   * - 7
     - A bare BBG swings 0.196 V where the same BBG inside the adder swings 0.112 V, so it is no
       check of the in-cell body swing.
     - medium
     - The swing is cross-checked against a DC operating point of the BBG loaded by the cell's
       own extracted body network.
     - pending ``study:body_swing``
   * - 8
     - Cutting the latch's feedback inverter to minimum width did not lose hold at SS 0.3 V in the
       stand-in latch.
     - medium
     - The hold row asks for a static noise margin of 10 % of the supply at SS at 0.2, 0.3 and
       0.5 V; a fault that escapes is listed as a miss.
     - pending ``fault:latch_feedback_cut`` and ``study:latch_margins``
   * - 9
     - A Liberty grid fitted to the routed block would move with every block change and fail
       ``rebuilt``.
     - medium
     - A fixed, committed 5 by 5 grid per corner, and a test that the block's worst slew and load
       lie inside it.
     - pending ``views:liberty`` and ``block:acc16``
   * - 10
     - ZBB cells between two GLBB cells can form an n-well run with no tap.
     - medium
     - Every n-well run between GLBB cells or a row end holds a tap, and no row segment beside
       them is under 14 um.
     - pending ``nudgebody:routed`` and ``block:acc16``
   * - 11
     - Internal energy over a window that waits for the body nets is a small difference of large
       leakage terms, and comes out negative at FF.
     - medium
     - The window is fixed at H for the characteriser and for sign-off.
     - pending ``nudgebody:arcs``

Items no reviewer reached, which the plan adds as checks: the hold race at the falling clk edge
between the master row and the gated clocks, double-height cells in OpenROAD and in sign-off's
harnesses, the clock gate at SS, and the junction currents at 0.5 V. Each is held by the pending
rows of the block, the GLBB adder and the studies.

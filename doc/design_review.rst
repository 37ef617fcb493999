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
     - ``tests/cases/double_height/run.sh``: OpenROAD placed double-height probes FIRM before
       ``tapcell`` and ``check_placement`` passed, and ``signoff`` passed drc, abutment, lvs and lef
       on them. ``nb_fa_glbb_1`` is 31.74 um wide, so it is a CORE cell on ``nb_dbl`` that the
       block must place FIXED; the block places it FIRM, pending ``block:column_fixed``
   * - 2
     - The CI budget did not close: about 2,550 delay transients a corner on a 7 by 7 grid plus
       constraint searches came to 31 to 70 minutes a corner.
     - high
     - Capped time step, slowest side state found once per arc, fixed 5 by 5 grid, three CI
       corners, and every stage timed at each landing.
     - the stage table of the README, printed by ``.ci/run``. The characterisation of this
       landing took 1934 to 1974 transients and 1089 to 1672 s a corner with six cells; the
       stimulus is now set by ``alter`` without a ``reset`` of the fixture, which halved the cost
       of a GLBB corner (``doc/characterisation.md``)
   * - 3
     - With ngspice's default gmin of 1e-12 S the junction current at 0.3 V is as large as an off
       device at SS, so leakage and the equal-leakage width are wrong.
     - high
     - gmin = 1e-18 in every deck and in ``[spice] options`` of ``signoff/nudgebody.toml``.
     - ``[spice] options`` in the sign-off configuration;
       ``tests/test_measurements.py``: the inverter's leakage moves under 1 % from 1e-18 to 1e-21
   * - 4
     - A GLBB delay depends on when the gate last switched (7 to 11 % slower one 80 FO4 period
       after an edge, about 30 % per stage with alternating carries), so a settled Liberty arc is
       optimistic.
     - high
     - One history H for arcs, energy and ``step_ns``; SDC period at least H; the
       alternating-carry case sets a GLBB derate.
     - H = 400 us as ``step_ns``, chosen from the history curve of ``nudgebody.studies.history``
       (``doc/characterisation.md``); ``signoff`` ``arcs`` passes on the GLBB adder at all three
       corners although it re-simulates from a settled state; the derate is pending ``study:timing``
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
     - the ``latch_hold`` row of ``signoff/nudgebody.toml`` (SS and TT at 0.2, 0.3 and 0.5 V),
       the ``latch_hold_mismatch`` row (20 samples at SS 0.2 V) and the ``latch_feedback_cut`` and
       ``latch_feedback_cut_mismatch`` faults. The real latch holds 54.9, 103.4 and 197.6 mV at SS
       and at least 18.6 % of the supply over the mismatch samples. With the feedback NMOS cut the
       stored 0 keeps 19.93 mV at SS 0.2 V against the row's 20 mV, so the nominal catch is
       0.07 mV, and every other corner and supply holds. Under mismatch 9 of 20 samples fall under
       10 % and the least holds 0 %, so the mismatch fault is caught
       (``cells/nb_latch_1/README.md``)
   * - 9
     - A Liberty grid fitted to the routed block would move with every block change and fail
       ``rebuilt``.
     - medium
     - A fixed, committed 5 by 5 grid per corner, and a test that the block's worst slew and load
       lie inside it.
     - ``lib/grid.toml``, read by the characteriser and checked by its tests; the test against the
       routed block is pending ``views:grid_check``
   * - 10
     - ZBB cells between two GLBB cells can form an n-well run with no tap.
     - medium
     - Every n-well run between GLBB cells or a row end holds a tap, and no row segment beside
       them is under 14 um.
     - ``nb_fa_glbb_1`` (``signoff run``, drc and abutment in every pair and flip): its ring reaches
       the left edge over the single-height well band, so a ZBB run on its left shares the ring's
       VPWR taps, while a run on its right meets no n-well of the cell and needs a tap of its own;
       ``signoff`` ``routed`` passes on the routed acc16 in CI
   * - 11
     - Internal energy over a window that waits for the body nets is a small difference of large
       leakage terms, and comes out negative at FF.
     - medium
     - The window is fixed at H for the characteriser and for sign-off.
     - ``signoff`` ``arcs``: the energy items of both adders pass at all three corners

Found while building the characteriser:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - ngspice's default ``chgtol`` (1e-14 C) exceeds the whole charge of a 0.3 V output, so the
       step control follows the step cap: one GLBB slew came out 3.89 us with the cap at H/20 and
       1.73 us at H/1000.
     - high
     - ``abstol=1e-15 chgtol=1e-19 trtol=1`` beside gmin in every deck and in ``[spice] options``
     - ``tests/test_measurements.py``: delay and slew move under 1 % and 2 % between caps of H/50
       and H/1000
   * - 16
     - The slowest side state chosen at the grid centre alone was not the slowest everywhere: the
       GLBB adder's A to SUM rising table came out 6.6 % short of ``signoff`` at 12 us and 30 fF.
     - medium
     - Side states are compared at five grid points, and every winner runs on the whole grid.
     - ``signoff`` ``arcs`` at all three corners
   * - 17
     - FO4 was measured on an inverter driven by an inverter that drove only it, a sharp edge:
       2.08 us at TT 0.3 V against 3.15 us in a chain where every stage drives four. The grids,
       the 80 FO4 period and the block's clock all follow FO4.
     - medium
     - FO4 is measured in such a chain, mean of rise and fall; the slew grids span 0.25 to 10 FO4.
     - ``tests/test_fo4.py``: the chain against C VDD / I from the extracted inverter's currents and
       capacitances, and against the Liberty tables
   * - 18
     - Transition tables took the delay's side state. Other side states gave 37 to 52 % more output
       slew (GLBB A to SUM rising at SS with B = CIN = 1, CIN to SUM rising at TT with A = B = 1).
     - medium
     - The slowest slew's side states are searched at the same five points as the delay's, and each
       table keeps its own slowest at every grid point.
     - ``tests/test_characterise.py``: delay and slew winners that differ, in both orders;
       ``signoff`` ``arcs``

A second review read the plan and the specification without simulating. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Word 5, x 1, we 1 and raddr equal to waddr: at the falling clk, ``nb_inv_4`` opens the master
       row while ``nb_icg_1`` and ``nb_buf_8`` are still closing the word, so the next sum (7) can
       be stored in place of 6. Both paths are a few gates long and a 15 mV threshold offset moves
       a gate's delay by about 1.4 times at 0.3 V.
     - high
     - The master row opens only after the gated clocks have fallen, and the hold check covers
       Monte Carlo mismatch at 0.3 V and 0.5 V.
     - ``benches/hold_race.sp`` (spec rows ``hold_race_margin`` and ``hold_race_kept``, ten
       mismatch samples at tt_027C_0v30 and tt_027C_0v50): on the poly.7 landing every word keeps
       its value and the least margin is 0.641 us (sample 4 at 0.3 V), so both rows pass. The
       master row still opens before the gated clocks fall, by 6.3 us at TT 0.3 V (Block timing,
       section The race at the falling clk edge), so the fix is not built, and the check is met by
       the master latch's GATE to Q delay
   * - 13
     - The schematic holds only MOS devices, so an LVS-clean extraction of a GLBB cell carries no
       well junction on its body nets. A 4 by 4 um island adds a few fF, which the BBG moves by
       tens of mV only in tens of us, so delay, history loss and body swing come out optimistic.
     - medium
     - The extracted body nets of ``nb_fa_glbb_1`` carry 1.7 to 4.5 fF to VPWR and 1.2 to 2.2 fF to
       VGND and no junction. A first study added the kit's ``diode_pw2dn`` and ``diode_pd2nw`` cards
       as they stand and reported vb_sum at 0.00 V and A to SUM rising at 8.64 us. That was a
       simulator artefact: the cards' series resistance of 9e-10 ohm sits beside body nets of 1e-11
       to 1e-15 S, past double precision, and the operating point put body nets at -0.35 V and
       +0.64 V. The junctions are now built from the kit's cards without their series resistance
       and added to every GLBB netlist that the characteriser and the studies simulate, and every
       operating point fails when a node lies more than 50 mV outside the rails.
     - ``tests/test_junctions.py``: the capacitance an AC probe reads on vb_sum, less that of the
       netlist without junctions, against the hand value from the kit's parameters, and the old
       netlist stopped by the operating-point guard; ``python -m nudgebody.studies.well_junctions``
       at both CI corners (``doc/characterisation.md``)
   * - 14
     - The GLBB derate comes from the alternating case only, whose last edges are falling carries.
       Rising carries use the other networks, whose body bias differs, so 0x5555 + 0x5555 then
       0xFFFF + 0x0001 may miss the clock while OpenSTA passes.
     - medium
     - 0x5555 + 0x5555 then 0xFFFF + 0x0001 is a second required case at both corners, and the
       derate is set from the larger excess.
     - pending ``study:timing``

A third review read the plan after the history, well-junction and sizing changes. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Timing agreement fails with or without a derate. After 0xAAAA + 0xAAAA, then 0xFFFF + 0x0000,
       each carry's last edge comes two stage delays after its previous one and the GLBB stage is
       about 14 % slower than its arc, while a derated OpenSTA is 13 % pessimistic for a settled
       ripple.
     - high
     - Agreement is judged without the derate on ripples of rising and of falling carries whose
       inputs were held for H. The alternating cases and one clock period of history measure the
       excess, and the larger sets the derate, reported beside the agreement.
     - pending ``study:timing``
   * - 20
     - A history H per corner cannot match the single ``step_ns`` of sign-off. With H = 166 us at TT
       0.3 V and ``step_ns`` = 700 us, sign-off re-simulates with four times the history and every
       GLBB delay misses by 9 to 20 %.
     - high
     - One H = ``step_ns`` = 400 us for every corner. The block's shorter clock is carried by the
       derate.
     - ``step_ns`` in ``signoff/nudgebody.toml``, read by the characteriser; ``signoff`` ``arcs`` on
       the GLBB adder at every corner
   * - 21
     - A blanket 'tool:' row would hide real faults. The junctions alone move GLBB delays by 7 to
       9 % at SS, so every GLBB delay item would go to 'tool:', and a swapped rise and fall table
       would hide under it.
     - high
     - A 'tool:' row stands for one item only, after our characteriser on sign-off's own netlist
       meets sign-off's value within 5 %, and gives both values. A deck written by hand on the
       annotated netlist checks one GLBB table entry.
     - ``tests/test_liberty_by_hand.py``; since ``signoff`` signs the GLBB cells off on the annotated
       netlist (row 26), ``signoff/pending`` holds no 'tool:' row
   * - 22
     - GLBB internal energy over H subtracts settled leakage while the body has not settled. At TT
       0.3 V with a body time constant of 0.33 ms the leakage over H is 3.1 fJ against about 1.0 fJ
       drawn, an over-subtraction of 2 fJ beside 1.8 fJ of internal energy.
     - medium
     - GLBB energy over five body time constants, less the current at the end of the window, with
       the body-following charge reported apart. The whole window proved negative (row 28), so the
       Liberty keeps the part up to the end of the switching.
     - rows 27 and 28
   * - 23
     - The BBG sweep could pick ``nfet_01v8`` followers, which the specification does not allow.
     - medium
     - The sweep uses ``nfet_01v8_lvt`` and ``pfet_01v8`` only; a regular-threshold follower is a
       study figure, never drawn.
     - pending ``study:sizing``
   * - 24
     - A cross-coupled tie (HI on the NMOS gate, LO on the PMOS gate) has a second stable state. With
       1 G to the other rail its operating point at ss_027C_0v30 came out with HI at 0.25 mV and LO
       at 0.2999 V.
     - high
     - Each output is driven by a device whose gate a diode-connected device of the other type
       holds, so the cell has one state; its levels are a bench of their own.
     - ``benches/tie_levels.sp``, rows ``tie_high`` and ``tie_low`` at every corner
   * - 25
     - With the step cap of H/50 alone, a rising delay at the slowest slew and least load came out
       6 % short of a run with a twentieth of that cap, past the 5 % of ``signoff`` ``arcs``.
     - medium
     - The measured edge is written as 51 points, each a breakpoint of the transient.
     - ``tests/test_measurements.py``

A review of ``signoff/pending`` against runs outside the project, after the sizing landing:

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The 60 'tool:' rows said that ``signoff`` could not serve the GLBB cells with their well
       junctions. It refused the annotated netlist only because its junctions were diodes whose
       model is no kit device. With the same junctions written as linear capacitors and that
       netlist set as ``extracted``, all 60 items passed, median error -0.5 %.
     - high
     - ``nudgebody.junctions`` writes each junction as a capacitor at 0.15 V of reverse bias times
       the kit's corner factor, and ``extracted`` points both GLBB cells at that netlist. The diode
       form stays in the well-junction study as the second simulation. A 'tool:' row may come back
       only with the proof that row 21 asks for.
     - ``signoff`` ``arcs`` (this landing's run: every GLBB delay, slew and energy item passes, and
       no 'tool:' row is left); ``tests/test_junctions.py`` (capacitor values, the corner factor
       against the kit's cards at ss and ff, the AC probe at ss_027C_0v30); the well-junction
       study, where the two forms agree within 0.05 % on three arcs at both CI corners
   * - 27
     - The read select's A1 rise plus fall energy was -0.254 fJ at tt_027C_0v30, against 0.36 to
       0.44 fJ in ``signoff``'s re-simulation. Energy over H less the settled leakage takes off a
       leakage that the cell reaches only once its body has followed the output.
     - medium
     - Energy up to the end of the switching, less the end current of a window of five body time
       constants, with the body-following charge reported apart (row 22).
     - ``tests/test_energy.py``: the rising read-select energy against C V squared of Y's own
       capacitance, the Liberty writer refusing a negative or garbled energy; ``signoff`` ``arcs``
       energy items of both GLBB cells at all three corners
   * - 28
     - Row 22's own method fails. Energy over five body time constants less the end current over
       the whole window is negative on most edges that raise the read select's leakage, -1.55 fJ for
       A1 rising at tt_027C_0v30 against 0.20 fJ of switching energy, because the leakage climbs
       from 2.6 to 10.4 pW while the body follows.
     - medium
     - The Liberty carries the energy up to the end of the switching, less the end current over
       that time. The body-following charge and the whole-window energy are reported apart in the
       characterisation results.
     - the table of ``doc/characterisation.md``, section Internal energy, from this landing's run;
       ``tests/test_body.py``

A review of the block plan before the block was built, on a stand-in acc16 with ideal wires (the
plan's rows 3.1 to 3.5, here 29 to 33):

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Every output had ``max_capacitance`` 30 fF, the top of the one load index, while pin
       capacitance alone put 70 to 79 fF on each select and gated-clock ``nb_buf_8`` and on
       ``nb_inv_4``, 50 fF on each twin carry and 88 fF on the read-merge inverter. OpenSTA
       extrapolated a 19.9 us slew on one such pin.
     - high
     - A load index per cell output in ``lib/grid.toml``, its top at the block's largest planned load
       on that output with room for wiring (120 fF for ``nb_buf_8`` and ``nb_inv_4``), and
       ``max_capacitance`` at that top. The twin's inputs get their own buffers in the block.
     - ``signoff`` ``arcs`` on the new index points at every corner; ``tests/test_load_indexes.py``
       (the committed Liberty against the grid); the H/3 and slew checks at the raised tops in
       ``doc/characterisation.md``; the grid test on the routed block (``python -m nudgebody.timing``,
       ``doc/timing.md``) finds 21, 21 and 121 pins outside the index at the three corners on the
       poly.7 landing, with the gated-clock ``nb_buf_8`` at up to 144.5 fF, and stands as
       ``views:grid_check``
   * - 30
     - The six-leg twin, 46.46 um wide, could not be placed between taps 26.68 um apart, and it drew
       two tap columns and no VPB or VNB.
     - high
     - The twin is ``nb_fa_zbb_6``, three legs in each row of a double-height cell, 23.46 um wide, no
       tap, VPB and VNB brought out. ``nb_fa_zbb_1`` is one leg again.
     - ``signoff`` drc (the twin between two stacks of ``nb_tap_1``, LU.2 and LU.3 in force),
       abutment, lvs and lef; ``tests/test_taps.py``; the acc16 run, where the floorplan places all 16
       twins FIXED in the column beside tap pairs, ``check_placement`` reports nothing and ``signoff``
       ``routed`` passes with Magic's LU rules in force (``block/acc16/README.md``)
   * - 31
     - CI could not close with the block on two cores: 3992 s before the block, and the twin was about
       three quarters of characterisation.
     - high
     - Trims by count only: the sizing script measures the leg units from the narrowest up and stops
       once every follower sizing has its legs. The block stage is to run beside characterisation.
     - the stage table of the README: on the block's landing, pinned to two cores, ``.ci/run`` ended
       green in 3556 s with the block's flow beside the characterisation (3286 s on the twin's
       landing, before the block); the 45 minutes before the block were not reached
   * - 32
     - The platform as listed could not run the flow (no ``setRC.tcl``, ``KLAYOUT_TECH_FILE`` or
       ``RCX_RULES``, so no ``6_final.spef``).
     - medium
     - The platform holds ``setRC.tcl`` and names the kit's OpenRCX rules and KLayout technology file.
     - ``make block``, run by CI, from synthesis to the final report; ``signoff`` ``routed``
   * - 33
     - ORFS always runs its clock tree step. On the stand-in it added 34 to 36 ``nb_buf_8`` and 20
       ``nb_inv_4`` and gave -18.4 us of hold, so the analysed race was not the built circuit.
     - medium
     - The RTL's clock cells are ``set_dont_touch``, and a check compares their counts in the routed
       block with the RTL's. The clock tree step is also told to skip the 18 clock nets, and the
       select and twin drivers are kept from buffer removal.
     - ``tests/test_block.py`` (1 ``nb_inv_4``, 8 ``nb_icg_1`` and 48 ``nb_buf_8`` in the routed block,
       as in the RTL); setup and hold on the final database (``make timing``, run by CI) are met
       at every corner with the measured GLBB derates, at tt_027C_0v30 only at 120 FO4; the race
       under mismatch passes ``hold_race_margin`` and ``hold_race_kept`` on the poly.7 landing
   * - 34
     - OpenSTA met hold from ``x[15]`` to ``master[15]`` on slowest-state tables, while the settled
       GLBB sum beat clk_n at 0.3 V.
     - high
     - A ``when`` group per side state, a settled min library, two ``nb_inv_1`` on each ``x``.
     - ``hold_rise`` rows, which pass on the poly.7 landing; in sample 4 of ten the sum crosses
       50 % 0.35 us before clk_n at TT 0.3 V (and 0.66 us at SS, in a sample run outside the rows),
       and the master keeps its value on the latch's negative hold time; ``make timing`` (hold
       slack from ``x[15]`` of 5106.3 ns at TT 0.3 V)
   * - 35
     - A diffusion step at a contact column sat 0.155 um past the wider gate in both ZBB adders and
       in the GLBB adder's sum island, under the 0.25 um of the kit's poly.7, which the deck that
       ``signoff`` runs does not code.
     - high
     - Such a column gets the wide gap on the wider device's side in row cells, and one more pitch
       with the step halfway between the gates in GLBB rows; each adder grew by one site.
     - ``make feol``, run by CI, on every cell and the routed block; ``tests/test_feol.py``, and
       the diffusion-step tests in ``tests/test_rowcell.py`` and ``tests/test_glbb.py``
   * - 36
     - NPC in ``nb_latch_1`` lay 0.075 um from two gates, under the kit's npc.4 (0.09 um), which
       the deck of ``signoff`` lacks.
     - high
     - The row generator steps NPC back from gates.
     - ``make feol``, run by CI; NPC tests in ``tests/test_rowcell.py``

Items no reviewer reached, which the plan adds as checks: the hold race at the falling clk edge
between the master row and the gated clocks, double-height cells in OpenROAD and in sign-off's
harnesses, the clock gate at SS, and the junction currents at 0.5 V. Each is held by the pending
rows of the block, the GLBB adder and the studies.

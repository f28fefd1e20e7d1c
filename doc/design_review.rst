Design review findings
======================

The plan of ilex-stack was examined before any design work, again by reading the plan and the
specification, and then after the first cell, after the core cells and after the pin-shape change. This
page keeps each finding, the change that answers it and the test, run or pending row that covers it. A
row of something built names its test or run, and a row of something planned names its pending row, a
line of ``signoff/pending``, which CI prints on every run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 1
     - The flip-flop cannot write a 1 from floating transfer nodes, because h only reaches
       VDD Cx/(Cx + Ch) once T0 closes.
     - high
     - Each branch has a master latch, an inverter from x to xb and a clocked C-element of xb and xbr
       that drives x while CLK is high, so x and xr stay driven. A first cut with a clocked feedback
       inverter was rejected (second review, case 1). The cell has 46 transistors against the paper's
       24, as the hardening notes record.
     - The write bench (``make writebench``) at both corners and both clock slews, which gates the
       layout. Sign-off checks logic and arcs pass on the extracted cell at both corners, arcs with the
       clock-to-Q tables, setup, hold and pulse widths of the characteriser.
   * - 2
     - The CI budget did not close with one deck per characterisation run.
     - high
     - Characterisation runs one ngspice session for each cell, corner and group of arcs, side by side on
       the cores, each loading its cell once and changing sources and load with ``alter`` between points
       (finding 18). The pair study and the edge window are planned for ``make study``, outside CI
       (finding 12). The project's own runs use one thread each and a pool sized from the cores
       (``ilex/spice.py``).
     - The stage times that ``.ci/run`` prints. Characterisation took 232 s on 8 cores (commit 5e4a019)
       against the plan's 5 minutes, and 1033 s pinned to two cores (commit ebb0791, the same
       characteriser) against its 13 minutes. The flip-flop takes about half of the 2,000 to 2,700 core
       seconds.
       The studies are pending rows ``roadmap:study:seu_single``, ``roadmap:study:pair_strikes`` and
       ``roadmap:study:edge_window``.
   * - 3
     - A sweep to 200 uA cannot tell a hardened cell from a plain one.
     - high
     - A second sweep to 2 mA gates the hold nodes, and sg13g2_dfrbp_1 runs as a control that must flip.
     - Spec rows ``hold_node_flips_2mA`` and ``control_flips``, pending until the SEU bench exists
       (``ilex:spec:hold_node_flips_2mA``, ``ilex:spec:control_flips``, ``roadmap:fault:short_hr_to_h``).
   * - 4
     - The planted faults ended in a crash or in no change.
     - high
     - The hr to h short is a Metal1 bridge in the layout, and the probed inner nets carry Metal1 labels
       (h, hr, hb, hbr, x, xr, xb, xbr, clkb_a, clkb_b). A fault's build remakes only its cell's CDL or GDS.
     - ``tests/test_layout.py`` checks inner labels on a test latch (``test_inner_labels``) and the ten
       labels of the built ilex_dfsei_1 (``test_flip_flop_labels``: each on Metal1, off the pins, no two
       on one Metal1 piece). Sign-off check faults plants the A1 and B1 swap in ilex_aoi22_2 twice: the
       remade CDL fails the equivalence step with the swapped pins named, and the remade CDL and GDS
       fail check logic. The short, which will show that the labelled names survive a layout fault, is
       the pending row ``roadmap:fault:short_hr_to_h``.
   * - 5
     - Yosys cannot read the kit's Verilog, so the name check could not run.
     - high
     - The name check compiles and simulates the kit models with Icarus Verilog, requires all 84 cells
       and cross-checks the kit's Liberty functions.
     - ``tests/test_names.py``: ilex_aoi22_1 refused, ilex_aoi22_2 and ilex_oai22_1 accepted, a missing
       file, the kit name nokit and a partial read each stop.
   * - 6
     - The rebuilt check compared each committed view with itself.
     - high
     - Every step writes under build/, ``make views`` copies to views/, and ``[[rebuilt]]`` pairs views/
       with build/.
     - Sign-off check rebuilt on every CI run.
   * - 7
     - The flow ignores ADDITIONAL_LIBS on ihp-sg13g2.
     - high
     - The block uses ADDITIONAL_TYP_LIBS (and ADDITIONAL_SLOW_LIBS with CORNERS).
     - ``make block`` in the CI run of eca697c pinned to two cores. Synthesis read the own typical Liberty,
       the flow timed both corners, and sign-off check routed passed on the block.
   * - 8
     - The frame step stopped on the kit's own cells, whose NWell and pSD edges differ.
     - medium
     - Rails and ties must agree. NWell and pSD take the value most combinational cells share, and the
       report lists the others. ``library.abuts`` adds sg13g2_dfrbp_2 and sg13g2_mux4_1.
     - ``tests/test_frame.py`` and sign-off check abutment with the added neighbours.
   * - 9
     - The channel between the rows cannot hold the wiring.
     - high
     - Metal1 tracks run over the whole height between the rails, contacted stubs are obstacles, and gate
       contacts may sit outside the channel. Metal2 is allowed in the flip-flop only, as obstruction.
     - Sign-off checks drc and lvs on the flip-flop, and check routed on the block, which the router
       finished with no violation (CI run of eca697c).
   * - 10
     - Mid-phase strikes miss the write window around the rising edge.
     - medium
     - A third strike set steps across the rising edge and is judged against the value D sets there.
     - Pending row ``roadmap:study:edge_window``.
   * - 11
     - The planned cross-check of critical charge cannot hold to a factor of 2.
     - medium
     - The injected charge is integrated in ngspice against I0 (tau1 - tau2), and one bisected threshold
       is re-run with a fixed 1 ps step at 5 % above and below.
     - Pending row ``roadmap:study:injection_check``.

Second review
-------------

The second review read the plan and the specification and simulated nothing. Each case below was
checked against the plan as it stood, and each of them held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Change
     - Covered by
   * - 1
     - A strike on h while CLK is high pulls x low through T2, the master latch keeps x at 0, and h stays
       wrong until CLK falls while hb and hbr float. Schematic runs of the first cut (clocked inverter as
       master feedback) showed h at 0.07 to 0.09 V for 15 ns at both corners.
     - x and xr are driven by clocked C-elements of xb and xbr, so a struck x floats and the h
       C-element restores it through T2 (1.6 ns typical, 2.2 ns slow). The cell has 46 transistors.
     - Spec rows ``long_high_flips`` and ``long_high_cases`` of ``signoff/ilex.toml`` (bench
       ``benches/long_high.sp``, h and hr struck with 2 mA in a 20 ns high phase, both stored values).
       ``tests/test_long_high.py`` shows that the bench flags the first cut.
   * - 2
     - Setup and hold bisected to the capture-failure point leave clock-to-Q far above the tabulated
       value at zero slack.
     - Setup and hold are bisected to the point where clock-to-Q has grown by 10 % over its value with D
       settled early, with x = xr and h = hr after capture.
     - ``tests/test_char.py`` (``test_setup_rule_lengthens_setup``: at the typical corner and 18.6 ps
       slews the rule gives 87.5 ps against 67.5 ps for capture alone), and the setup and hold items of
       sign-off check arcs, which find the cell working at each value and disturbed 30 % short of it.
   * - 3
     - The single-node study leaves out the master inverter outputs xb and xbr, yet meets its 36-case
       row.
     - xb and xbr are named and carry Metal1 labels. The SEU bench is to strike 11 nodes (44 cases) and
       to fail when a gate-driving net of the extracted cell is not in its strike list.
     - Not built yet. Pending row ``roadmap:study:seu_single``.
   * - 4
     - No minimum clock pulse width is measured, though T2 and T3 need time to overpower the hold stage.
     - The least CLK high and low widths are bisected at both corners with hb and hbr both written (for
       the high pulse already where CLK falls), and given in Liberty and in the Verilog width checks.
     - ``tests/test_char.py`` (``test_width_rule_lengthens_the_high_pulse``: at the typical corner and
       18.6 ps the high width is 263.8 ps against 141.2 ps when Q alone is judged), and the pulse items
       of sign-off check arcs.

Review of the changes after the first cell
------------------------------------------

The plan was changed after ilex_dfsei_1 landed (gate spacing from the rules with area bounds in the
locked limits, the flip-flop as built with 46 transistors, the setup, hold and pulse-width rules, and a
clock-to-Q row against sg13g2_dfrbp_1). One reviewer read the requirements, the plan and the next units of
work, and worked cases through them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 12
     - CI could not end within 60 minutes on 2 cores, because the SEU cases with bisection, the pair
       study and the edge window add thousands of transients.
     - high
     - The 2-core budget is 58 minutes. The pair study and the edge window are planned for ``make
       study``, outside CI, with one current grid for both sweeps and bisection only where a case flips.
       Worker pools take their size from the cores that the process may use (``ilex/spice.py``).
     - The stage times that ``.ci/run`` prints, and ``tests/test_spice.py``
       (``test_pool_follows_the_affinity_mask``). ``make study`` and the studies are pending rows
       ``roadmap:study:*``.
   * - 13
     - The synthesis proof would measure a flip-flop swap, because dfflibmap prefers ilex_dfsei_1 with
       fewer pins, and its read test would pass when ABC never saw the own cells.
     - high
     - dfflibmap gets the kit's Liberty in both runs and the own Liberty goes to ``abc`` only. A third
       mapping reports the register swap apart. The read test checks ABC's library cell count and a
       design that needs an own gate.
     - Not built yet. Pending row ``roadmap:step:synthesis_proof``.
   * - 14
     - The edge window ended at the hold time, yet the hold stage is still being written for about
       500 ps after the edge, and a strike on clkb_a there can return all four hold nodes to the old
       value.
     - high
     - The window ends at the later of the hold time and the moment hb and hbr have both settled,
       measured for each corner and clock slew, and that case is named.
     - Not built yet. Pending row ``roadmap:study:edge_window``.
   * - 15
     - Four locked area bounds failed at exactly their stated number of sites, because a goal compares
       the unrounded area.
     - medium
     - Each bound is rounded up to the next 0.01 um2 above its whole number of sites.
     - Sign-off check lock, which compares the limits with the locked copy, and check goals, on every
       CI run. After the density rework ilex_oai22_1 is exactly 7 sites (12.7008 um2 against 12.71) and
       passes. ilex_dfsei_1 misses its bound under the pending row ``ilex:goals:ilex_dfsei_1.area_um2``.
   * - lane grid
     - The layout step put every gate and every diffusion on lanes one Metal1 pitch apart, so any two
       gates stood 0.68 um apart. ilex_dfsei_1 came to 60 sites for 46 transistors, where
       sg13g2_dfrbp_1 needs 29 sites for 34.
     - high
     - Lane positions come from the kit's rules: gates on an uncontacted diffusion Gat_a + Gat_b apart,
       on a contacted one Gat_a + 2 Cnt_f + Cnt_a, breaks at what Act_b and the contact enclosure need.
       A device's fingers are placed one by one. A column opens to one Metal1 pitch from its contacts
       where the router needs a track on its gate lane.
     - ``tests/test_spacing.py`` (spacings measured on a drawn cell, a wider Cnt_f, the lower bound
       worked out from the rule values), the sticks report build/sticks/report.txt and sign-off check
       goals. ilex_dfsei_1 came to 60 sites on the commit that brought the rule spacing (0e1d9ae) and to
       53 sites on 0429dd6, and the combinational cells to 7 to 20 sites. The row marks a finding of the
       density issue, not of the review.
   * - 16
     - One cell added later that fails characterisation would remove Liberty for every cell and stop CI
       before sign-off.
     - medium
     - Cells are characterised one by one, the library is assembled from those that finished, a failed
       cell is listed in build/lib/failed.txt, and sign-off then fails its items.
     - ``tests/test_char.py`` (``test_one_unsettled_cell_leaves_the_others_in_the_library``): ilex_oai22_1
       with a copy that never settles gives a library of ilex_oai22_1 alone, and failed.txt names the
       copy, corner, arc and point. In CI, sign-off checks liberty and arcs judge each cell of the
       assembled library on its own items.

Review of the changes after the core cells
------------------------------------------

The plan was changed after the seven core cells landed: one ngspice runner for the project's own runs,
corners read from the locked limits, a recovery-time figure in the hardening study, the flip-flop as
re-sized with 52 fingers, and the measured CI stage times. One reviewer read the requirements, the plan
and the changes, and worked cases through them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 17
     - The benches that gate CI cannot use the own runner, and a runner-driven SEU bench would judge a
       stale netlist under a planted fault, because the fault's build remakes only the GDS.
     - high
     - The ``[[bench]]`` decks (long_high, speed) stay with ``signoff run``, which supplies their models
       and netlists. A bench that needs the runner's searches is to be a command bench that takes
       ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` from the command. ``ilex/spice.py`` writes the same
       model lines as the sign-off's decks.
     - ``tests/test_spice.py`` (``test_header_equals_the_signoff_deck``) runs ``signoff sim
       signoff/ilex.toml long_high --schematic`` and compares the header of each corner's run.sp with the
       runner's, line by line. The SEU command bench and the planted short are pending rows
       ``roadmap:study:seu_single`` and ``roadmap:fault:short_hr_to_h``.
   * - 18
     - One ngspice session per corner loses the corner for every cell when one value is missing, and caps
       the pool at two workers.
     - high
     - One session for each cell and corner, side by side on the cores. Probes that are meant to fail are
       listed as expected failures, and a failed cell goes to build/lib/failed.txt.
     - ``tests/test_char.py`` (the test named under finding 16), the stage times of ``.ci/run``, and the
       runner's parsers, which take the list of measures that may fail (``tests/test_spice.py``,
       ``test_parser_gives_none_for_an_expected_failure`` and
       ``test_parser_refuses_an_unexpected_failure``; ``tests/test_char.py``,
       ``test_garbled_session_output_fails``).
   * - 19
     - The recovery time has no value when no hold node leaves its band, or when the data flips.
     - medium
     - Recovery is 0 where no hold node left its band, and a case whose data flips has none and counts as
       a flip. It is a figure of ``make study``, not a gate.
     - Pending row ``roadmap:study:recovery_time``, whose tests are to cover both cases.
   * - 20
     - The plan's recovery figures had no recorded run, and its account of the slow case contradicted
       the mechanism it gave.
     - medium
     - The extracted cell of c3a1bd6 was struck at the slow corner with 400 uA, 2 ns before CLK falls. h
       was back above 90 % of VDD 3.65 ns after the strike, and Q never moved. Until CLK falls T2 ties h
       to x, and after it the keepers restore h alone.
     - The transient run recorded with these figures in the plan's hardening study. The project keeps no
       bench for it yet, and ``roadmap:study:recovery_time`` is to measure it.
   * - 21
     - The 2-core column of the CI budget had never been measured.
     - medium
     - CI is run pinned to two cores with taskset at each review and in the issues that add a stage. Worker
       pools take their size from the cores that the process may use (``os.sched_getaffinity``).
     - ``tests/test_spice.py`` (``test_pool_follows_the_affinity_mask``) and the stage times of
       ``.ci/run``. With the runner and the generated prerequisites, a clean clone took 726 s on 8 cores
       (commit 8a9e5e6) and 1095 s pinned to two cores (commit 11a20b6), against 355 s and 465 s at
       c3a1bd6 as the plan records them. The unit tests took 312 s and 379 s, and the sign-off 124 s and
       393 s. With characterisation, Verilog and datasheets, a clean clone took 937 s on 8 cores (commit
       5e4a019) and 2162 s pinned to two cores (commit ebb0791). The unit tests then took 323 s and 470 s,
       and the sign-off 100 s and 271 s.

Review of the pin-shape change
------------------------------

After a trial block with the seven cells, the plan gained a pin-access figure, a pin-shape rule and a
routed comparison with kit cells. One reviewer read the change against the requirements, the plan and the
trial's reports.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 22
     - A rule that keeps own pins away from the cell edge cannot make the routed block DRC-clean, because
       24 of 283 kit signal pins lie closer than 0.23 um to an edge and a decap placed after detailed
       routing meets their via landings (M1.b).
     - high
     - The block's filler after routing is sg13g2_fill_1 and sg13g2_fill_2, which carry only rails. The
       own edge rule is dropped.
     - Sign-off check routed, where the kit's DRC found no violation on the block (CI run of eca697c).
   * - 23
     - The pin rule had no number, and the offset count alone does not explain the violations.
     - medium
     - Pin limits are to come from violations per pin against the landing span and offset count over
       every cell of a routed comparison, and then hold in the LEF report.
     - Pending rows ``roadmap:step:pin_access`` and ``roadmap:study:routed_comparison``.
   * - 24
     - One seed per form cannot separate the causes, and the forms disagree on their own metrics.
     - medium
     - Three seeds per form, and a third form with the own flip-flop kept and the gates replaced.
     - Pending row ``roadmap:study:routed_comparison``.
   * - 25
     - The comparison cannot run on the CI block, which holds too few of the crowded instances.
     - medium
     - A probe-sized block of its own in ``make study``, about 80 minutes per seed of all forms on 4
       threads.
     - Pending row ``roadmap:study:routed_comparison``.
   * - 26
     - The Metal2 pitch had no stated source, and the kit's tech LEF gives a pitch that leaves one offset.
     - low
     - Pitch and offset are read from the platform's make_tracks.tcl, and the step stops if it cannot read
       them.
     - Pending row ``roadmap:step:pin_access``, whose LEF report tests are to cover a missing tracks file.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Finding
     - Severity
     - Change
     - Covered by
   * - 27
     - Setup of ilex_dfsei_1 came from a DC start and was 8 to 12 % short of clocked use.
     - high
     - Setup, hold and pulse-width runs first write the old value with a CLK pulse.
     - Spec row ``setup_clocked_outside`` (``benches/setup_clocked.sp``).

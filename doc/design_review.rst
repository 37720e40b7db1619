Design review
=============

This table holds the faults found in the architecture, each with the concrete case that shows it. Rows R1 to R14 come from the plan's review by reviewers who had only the requirements, the plan, the supply-sensitivity paper, signoff's manual and the kit, and each is fixed in the architecture. Rows D1 to D4 come from a second set of cases read from the plan. D1 to D3 were reproduced with short ngspice runs or a few lines of arithmetic (see `Runs behind the figures`_), and D4 follows from the plan's text. Their fixes are rules for parts that are not built yet. Rows R15 and R16 were found in the first three-cell library, and R17 while R15 was repaired. Rows R18 to R21 come from one fresh reviewer of that repair, who had the requirements, the plan, the method document's sections on decks and checks, and the code, and who worked each case with ngspice 45 runs of the project's own code. Rows R22 to R26 were found while the multi-input cells were built, and R30 by reading the tests after R28. Rows R27 to R29 come from one fresh reviewer of that work, who had the code, the method document and the last three commits' changes, and who worked each case with ngspice 45, OpenSTA and Yosys runs of the project's own code. Rows R31 to R34 and R38 were found while ``sg13g2_ebufn_2`` was built. Rows R35 to R37 come from one fresh reviewer of that work, who had the requirements, the plan, the change and a signoff report of the cell, and who worked each case with ngspice 45 and OpenSTA runs of the project's own code. The same reviewer found the enable start, the truth check of a released output (within 0.77 % of mid-rail at every corner it tried), the load convention and ``opal-drift convention`` sound. Rows C1 to C6 come from one fresh reviewer of the plan's change that cuts the work of a point and budgets CI for the whole mission, who checked each case with short ngspice runs or the measured figures. Row R41 was found while the ECSM waveforms were written, with a first playback deck that was not kept in the repository, and its figures were made again with the playback decks of the change that builds the gate. Row R42 was found while the timed paths were built. Rows R43 to R46 come from one fresh reviewer of the playback change, who had the code, the method document and the change, and who worked each case with ngspice 45 runs of the project's own code. The same reviewer found sound the independence of a point from the others in its deck (every point run alone gave the same figures), the step (25 times finer moved a receiver delay by at most 0.011 ps), the stop of all 385 fresh decks, the ideal source, the edges and states of the receivers, the wiring of the three-state fixture and the left-out rule. Rows R47 and R48 were found while the other corners were characterised, and R49 and R50 while the sensitivity study was built. Rows R51 to R58 come from one fresh reviewer of the drift change, who had the requirements of its two issues, the code, the tests, the planted faults and the drift document, and who worked each case with runs of the project's own code, one cell at a time, on a copy of a CI run's cache; R58 was read from the code and not run. The same reviewer found the tolerance limits sound for zero and negative references and for negative crossing times, found each writer fault caught with its own line, and found no group of the committed libraries that the pending list leaves out. Rows P1 and P4 come from one fresh reviewer of the plan's change that judges a group's tables and waveforms apart and lets refinement add up to eight points an axis, and R59 and R60 were found while that change was built. Rows R61 to R63 were found while every corner was built again with it, and R64 is the supply-sensitivity study's finding that its repair fixes. Rows R65 to R67, the second part of R63 and the README's claim of a waveform at every point come from one fresh reviewer of this change, who had the requirements, the plan, its review and the change, and who worked each case on a copy of the project and its build with every run read from the cache. The same reviewer found sound that the gates of ``opal-drift check`` read the very runs that ``opal-drift characterize`` judged, that the pending rows of every corner match its characterisation, the cap and the computed ceilings, the distance of the gate points from every point refinement can simulate, the figures of the README, and the edges, side states and stage loads of the shaping copies. Rows P2, P3 and P5 come from the plan's review of the next release, P6 and P7 were found while the first pads were built, and H1 to H6 while the HBT benches were built. Row H7, the target reading of H1 and the wording of H6 come from one fresh reviewer of the HBT change, who had the code, the method document and the change, read the limits of the kit's copy of the SG13G2 Process Specification from the text positions of its PDF, and worked each case with the project's benches and decks of its own, at commit 8eb86e7. The same reviewer found sound the bench circuits, IC07 and BETA, fT and fmax against separate decks of other topologies, the peak rule and step, the avalanche origin of the low VA, the match of signoff's runs with ``opal-drift devices``, the planted fault, the Runner's unchanged cache entries for the cells, and the device drift. Rows P8 to P10 come from one fresh reviewer of the pads change, who had the code, the method document and the change, and who worked each case with runs of the project's own code and signoff on a copy at commit b6bda82. The same reviewer found sound the standard-cell libraries (all eight rebuilt byte-equal to the committed baseline), the thresholds and ramp on two swings, 12 pad points against a fixed 2 ps step (within 0.007 of the bound), the staged netlist and its tie, the diode copy, the added ``p2c`` load, signoff's circuit against the project's, the kit median at the kit's grid points and the pad pending rows. Rows R68 to R70 were reported in the project's issues and reproduced with OpenSTA and ngspice on the committed files. Rows R71 and R72 come from one fresh reviewer of those repairs, who had the code, the method document and the change, and who worked each case with OpenSTA and ngspice runs of the project's own code on a copy at commit 094ba55. The same reviewer found sound the disable current at a fixed 0.1 ps step at four corners (one crossing of the tenth in each run, and the written tables matched), the refinement share of the disable tables at tt_1p50V_25C, the figures through the default groups on the typical corner's pending rows, the two OpenSTA settings behind R42 and R69, ``uncovered_states`` on the baseline and on a copy stripped of a default edge, and the written ``sg13g2_a221oi_1`` against commit 7434904. Rows R39 and R40 come from one fresh reviewer of the one-run decks that the change built, who had the requirements, the plan's sections on decks and budgets, the change and the method document, and who compared 226 points of six cells at tt_1p20V_25C, ss_1p08V_125C and ff_1p32V_m40C with a fixed fine step, all with ngspice 45 runs of the project's own code.

The bound written "5 % or 2 ps" means whichever of the two is larger, and the drift tolerance "1 % or 0.5 ps" likewise.

A row whose part is not built yet is covered by its row in the pending list, named by key.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - Playback bounded the arrival at the receiver output, which contains the cell's own delay. An ``sg13g2_xor2_1`` A to X rising waveform (B low, 0.4851 ns, 86.4 fF) stretched 1.3 times about its 50 % point moved that arrival by only 30.3 ps of 958 ps, so it passed while the receiver's delay was 11.4 % off.
     - serious
     - The playback figure is the receiver's own delay (its input 50 % crossing to its output 50 % crossing) with a bound of 5 % or 2 ps. The waveform is read back from the written file. Unseen points are placed one third into their intervals, away from the refinement centres.
     - the playback gate of ``opal-drift check``; ``tests/test_playback.py::test_waveform_stretched_about_its_middle_fails_playback`` (an ``sg13g2_buf_8`` rising waveform stretched 1.3 times about its 50 % point misses by up to 2.42 times the bound, while its falling groups stay as they were)
   * - R2
     - Fixture chains were timed in OpenSTA without their side states, so OpenSTA used the largest delay of all ``when`` groups. ``sg13g2_a221oi_1`` C1 to Y with A1, A2, B1 and B2 low came out 22 % slower than ngspice, and a correct arc would fail the 10 % path bound.
     - serious
     - Every side input gets ``set_case_analysis`` at the arc's state, and every ``a`` and ``b`` input of the adder does too. Case analysis alone was not enough (R42).
     - the timed-path gate of ``opal-drift check``; ``tests/test_paths.py::test_slower_default_group_leaves_the_timed_chain_alone``
   * - R3
     - Yosys ``write_spice`` writes instances in Liberty's pin order without supplies (``X0 a.3 b.3 1 sg13g2_nand2_1`` against the kit's ``Y A B VDD VSS``). ngspice stops on ``sg13g2_a221oi_1``, and appending the supplies would tie outputs to inputs.
     - serious
     - The adder netlist is written by the project from ``write_json`` with the subcircuit pin order of the cell table and the supplies tied. A DC truth check of that netlist runs before any timing.
     - ``tests/test_paths.py``: ``test_netlist_takes_the_kit_pin_order_and_ties_the_supplies`` in both orders, ``test_mapped_adder_passes_its_truth_check`` and ``test_swapped_output_and_input_fail_the_truth_check``
   * - R4
     - Senses read from simulated edges made both three-state groups of ``sg13g2_ebufn_2`` ``non_unate``. OpenSTA then timed a rising ``TE_B``, which turns the output off, with the enable table and gave no warning. The Boolean difference of ``Z = A`` with respect to ``TE_B`` is zero, so no side state was derived for ``TE_B``.
     - serious
     - Senses and side states of three-state groups are taken from the ``three_state`` expression. The enable groups are ``negative_unate`` and the disable groups ``positive_unate``, one for each level of A (R69).
     - ``tests/test_cells.py``: ``test_ebufn_enable_and_disable_arcs`` and ``test_three_state_senses_ignore_the_simulated_output_edges``, and ``tests/test_liberty.py::test_opensta_enables_only_on_falling_and_disables_only_on_rising_te_b``
   * - R5
     - The fixture fed the released ``Z`` of ``sg13g2_ebufn_2`` into the receiver's ``TE_B``. With A high the disable run never reached its 10 % point (``Z`` stayed near 1.28 V for 100 ns), and the enable run left the receiver floating.
     - serious
     - The receiver chain takes the net under test on pin ``A`` with ``TE_B`` low. A disable arc's fixture holds its own net at mid-rail and is timed there (R36). Disable arcs have no playback or sensitivity figure, and the reports state this.
     - the disable run with A high, and the enable run with A high, in ``tests/test_simulation.py`` (``test_disable_delay_matches_fine_step_reference``, ``test_enable_with_a_high_matches_fine_step_reference``), and both three-state arcs with A high in the fixture with its driver copy, in ``tests/test_playback.py::test_three_state_fixture_runs_with_a_high``
   * - R6
     - A default group that took its slew from the state with the largest delay had a step in the ``sg13g2_xor2_1`` A to X fall slews near 28.9 fF (about 100 ps to 181 ps at an input slew of 18.6 ps). Refinement used up its four points there and the cell was left out.
     - serious
     - The default group holds the pointwise largest delay and the pointwise largest slew over its states. signoff's report showed that it compares a default group with the whole range over its states (R24).
     - ``tests/test_simulation.py``: ``test_default_tables_are_continuous_where_the_slowest_state_changes`` and ``test_refinement_converges_where_the_slowest_state_changes``, and ``tests/test_refine.py::test_largest_point_takes_delay_and_slew_separately`` in both orders
   * - R7
     - A failed ngspice run or measure was turned into a pending row. The cell's ``present`` item then stood open, signoff ended with SIGNOFF OPEN and exit 0, and CI passed with a cell lost to a simulator error.
     - serious
     - An ngspice error, a measure that still fails after its retries, or an output line that does not parse makes ``opal-drift characterize`` exit 1. Only a measured miss leaves a part out, with its figure, and the run never writes the pending list.
     - ``tests/test_characterize.py::test_failed_measure_exits_1``
   * - R8
     - A centre's interpolation error is the sum of the errors along both axes, so the plan could not tell which axis should gain the point. On an ``sg13g2_a221oi_1`` arc, added slew points used up the cap and still missed, while 12.2 fF added alone passed every new centre.
     - serious
     - For a centre that misses, the four edge midpoints around it are simulated, and the point is added on the axis with the larger edge error.
     - ``tests/test_refine.py`` on synthetic tables in both orders (``test_choose_axis_both_orders``, ``test_refine_adds_point_on_curved_axis``). The ``sg13g2_a221oi_1`` arc itself is not built yet; pending row ``sg13g2:liberty:sg13g2_a221oi_1/tt_1p20V_25C/present``
   * - R9
     - Refinement was missing from the run budget. With one or two added load points per cell the tables need 8,500 to 10,100 runs, and a cap of four points per axis allowed 18,100 runs, about 60 minutes on 2 cores before any other step.
     - serious
     - The budget counts two added load points per cell. A run that would pass 14,000 table points stops and fails, naming the cell. The time per point is recorded by every run (see R15 for the step).
     - ``tests/test_refine.py::test_count_ceiling``, ``tests/test_characterize.py::test_ceiling_below_count_fails_naming_cell`` and the CI run on 2 cores, which prints the count and the CPU seconds
   * - R10
     - Playback was judged only where interpolation was already exact (middle cells, last intervals), and never at the fixture's own load of 2.2 to 8.6 fF in the first load interval, where the largest errors remain.
     - moderate
     - Playback points include the fixture's own load at two slews, and the same slews one third into the first load interval that lies wholly above the fixture's load, because no load below the receiver's pin can be built.
     - the playback gate; ``tests/test_playback.py::test_points_of_a_grid_whose_intervals_all_differ`` and ``test_no_point_but_the_fixture_load_lies_on_the_grid_or_at_a_refinement_centre``
   * - R11
     - The ``sg13g2_nand3b_1`` netlist fault ran twice, once in a pytest copy and once as a signoff fault entry, each with its own cache.
     - moderate
     - Each planted fault is a signoff ``[[fault]]`` entry and runs once per CI run. pytest covers the diff on small written cases, and the budget counts the fault entries.
     - the four ``[[fault]]`` entries of ``signoff/sg13g2.toml``; ``tests/test_drift.py`` only checks that each patch applies to a copy, with ``patch --dry-run``, and runs no planted copy
   * - R12
     - The supply steps and the VDD sweep went past the 1.5 V drain-source limit of the low-voltage models at tt_1p50V_25C (to 1.65 V) and ff_1p65V_m40C (to 1.815 V). S, alpha and VT there would have been extrapolations reported as measurements.
     - moderate
     - The sensitivity study runs only where VDD(1+h) is at most 1.5 V, and the sweep ends at 1.5 V. Those two corners are reported as outside the models' range.
     - ``tests/test_sensitivity.py``: ``test_step_just_past_the_models_range_is_refused``, ``test_step_just_inside_the_models_range_runs``, ``test_corners_outside_the_range`` and ``test_corner_outside_the_range_is_reported_as_refused_never_as_zero``; pending rows ``opal-drift:sensitivity:tt_1p50V_25C`` and ``opal-drift:sensitivity:ff_1p65V_m40C``
   * - R13
     - Load independence was measured with the extra load on one stage only. On the last copy, S stayed at -2.026 for every load, a check that cannot fail. On the cell under test, S spread by 11 % because the stages were loaded unequally. The supply-sensitivity paper adds the load to every stage (1 % spread).
     - moderate
     - The capacitor is added to every stage of the fixture, and the delay of the cell under test is printed at each load.
     - ``tests/test_ring.py::test_load_on_every_stage_of_the_fixture``, and the load independence of ``opal-drift sensitivity --claims``
   * - R14
     - OpenSTA prints Warning 1140 when two per-cell files carry the same library name.
     - moderate
     - Each file's library is named after its cell and corner (``sg13g2_inv_1_tt_1p20V_25C``).
     - ``tests/test_liberty.py::test_library_names_differ`` and signoff's ``liberty`` check
   * - D1
     - Drift compares tables at their index points, but the refined grid of each side depends on its own centre verdicts, and the plan says nothing about tables whose indices differ. Changing ``reltol`` from 1e-3 to 1e-4 moved the ``sg13g2_inv_1`` centre delay at 57.6 ps and 12.2 fF by 0.00004 ps and its interpolation error by about 0.0003 ps at most, so ``reltol`` alone flips a verdict only for a centre that close to its bound. ``method=gear`` moved the centre delay error by 0.0045 ps and a grid point by 0.024 ps, and a changed corner or netlist moves the centre errors themselves, so the two grids can differ.
     - moderate
     - Both configurations are characterised on one common grid, the union of the points that refinement adds on either side. Supplied Liberty directories whose indices differ on any arc are an error naming the arc.
     - ``tests/test_drift.py``: ``test_union_of_grids_with_points_on_one_side_only``, ``test_a_simulated_side_that_holds_the_union_already_runs_once`` and ``test_supplied_libraries_with_unequal_grids_fail_naming_the_cell``; the worked examples of the drift document
   * - D2
     - Ranking by relative drift puts harmless arcs above the worst one. 0.1 to 0.4 ps is a 300 % drift at 0.6 of its tolerance, while 100 to 150 ps is 50 % at 50 times its tolerance and is the only arc out. A zero reference gives an infinite relative drift and goes first. A change of sense, ``when``, function, related pin or timing type has no numeric drift and so no rank.
     - serious
     - Arcs are ranked by their largest drift over the tolerance at that point and quantity. Structural changes and arcs present on one side only come first. Ties are broken by absolute drift, then by name, and the ranking tests use unequal inputs in both orders.
     - ``tests/test_drift.py``: ``test_ranking_by_share_of_tolerance_in_both_orders``, ``test_structural_and_one_sided_rows_come_before_a_large_drift`` and ``test_equal_shares_rank_by_drift_then_name``
   * - D3
     - A default group's ECSM waveform contradicts its own slew table where the slowest states for delay and slew differ. On ``sg13g2_xor2_1`` A to X falling at 18.6 ps and 23.4 fF, the B=0 state (A falling) has the larger delay (147.8 ps against 137.9 ps) and the B=1 state (A rising) the larger slew (151.0 ps against 85.4 ps). The default waveform's 20 to 80 % span is then 85.4 ps while its slew table holds 151.0 ps. The slowest delay state changes to B=1 between 26.0 and 28.9 fF.
     - serious
     - The default group carries the waveform of the state with the largest slew, shifted in time so that its 50 % crossing equals the largest delay. Default groups are included in playback, with that state's transistor-level driver as the reference.
     - ``tests/test_refine.py::test_largest_point_takes_delay_and_slew_separately``, ``tests/test_playback.py::test_default_group_meets_its_largest_slew_state_in_both_orders`` and the playback gate, which plays every default group
   * - D4
     - The planted fault that scales an ECSM time axis by 1000 can count as caught without any comparison. Planted in the writer ahead of its consistency check, it trips the check on the 20 to 80 % span, and the drift command exits non-zero before it compares anything.
     - serious
     - Writer faults are planted after the writer's consistency check, in the written library that drift reads. A fault counts as caught only when the finished drift report names the patched arc and quantity as out of tolerance, and the ``[[fault]]`` entry's expected output is that report line.
     - signoff's ``faults`` check with the entries of ``signoff/sg13g2.toml``; ``tests/test_drift.py::test_fault_entries_name_the_line_the_report_prints``
   * - R15
     - The largest time step of a point was a thousandth of its stop time, and the stop time grew with the load ratio to the previous point of its row. ``sg13g2_buf_8`` A to X rise at 96.6 ps and 187.2 fF, measured after its 1 fF neighbour, gave a slew of 103.95 ps, while the same point alone gave 101.35 ps and a fixed fine step 101.34 ps. A to X fall at 1.263 ns and 187.2 fF was written as 110.2 ps against 104.6 ps, past the 5 % bound at a grid point that signoff did not simulate.
     - serious
     - Each point has a pilot run whose length follows its own load, and the largest step of its measured run is a 25th of the shorter of its input slew and its output slew. No value of a point's runs comes from another point.
     - ``tests/test_simulation.py``: ``test_point_alone_and_after_a_small_neighbour_agree`` and ``test_buffer_point_matches_fine_step``, both edges, which fail on the earlier deck. The sweep of every shipped grid point in `Runs behind the figures`_.
   * - R16
     - The unseen-point gate simulated the centres of the grid cells with the same deck that refinement used, and refinement runs until those centres pass, so the gate could not fail on a written arc.
     - serious
     - The gate judges points one third into every interval of both axes and two thirds into the last, which bisection never reaches, and asserts that before it simulates.
     - ``tests/test_gates.py``: ``test_gate_judges_one_third_points_that_centres_miss`` (just past and just inside the bound) and ``test_gate_points_miss_every_point_of_a_twice_refined_grid``, and the gate in every CI run
   * - R17
     - A step set by the output slew alone follows a fast input edge too coarsely when the load is large. ``sg13g2_inv_1`` fall at 18.6 ps and 108 fF measured 251.97 ps against 254.04 ps with a fixed 0.1 ps step (0.8 % short), while its slew agreed within 0.06 %.
     - moderate
     - The step was bounded by the input slew as well as the output slew. Since R26 the input ramp is cut into segments whose corners are breakpoints, and since R28 they are held for one more ramp length.
     - ``tests/test_simulation.py::test_fast_input_into_a_large_load_matches_fine_step``, which failed when the input slew was left out of the rule on a ramp of one segment. With the segments it no longer fails without the input slew, and ``test_internal_stage_after_the_input_edge_matches_fine_step`` guards the rule instead.
   * - R18
     - The unseen-point gate passed a written table that missed the bound. ``sg13g2_buf_8`` A to X fall on the 18.6 ps row at 27.07 fF read 61.60 ps from the table against 64.88 ps (1.0095 of the bound), and A to X rise at 459.15 ps and 28.15 fF 1.004, while the gate's worst points were 0.951 and 0.989. Refinement had stopped at a centre of 0.90, the error peaked a quarter of the way into the 1 to 94.1 fF interval, and points off the grid in both axes mixed the 18.6 ps row with the milder 96.6 ps row.
     - moderate
     - Refinement aims every centre at 0.8 of the bound, which adds 47.55 fF to ``sg13g2_buf_8``. The gate also judges its points along every grid line.
     - ``tests/test_gates.py::test_error_on_one_row_is_judged_on_that_row``, ``tests/test_refine.py::test_centre_within_the_bound_but_past_the_share_gains_a_point`` and ``test_spent_axis_keeps_an_arc_only_within_the_bound``, and the dense scans in `Runs behind the figures`_
   * - R19
     - ``sg13g2_xor2_1`` B to X fall with A low at 18.6 ps and 1 fF dips below 95 % of the swing while B falls, then rises to 1.285 V before the edge. The first falling crossing put the 95 % point at -5.03 ps, ahead of the input's 50 % point, while the 90 % point lay at 62.86 ps.
     - moderate
     - Every output level is taken at its last crossing in the direction of the edge.
     - ``tests/test_simulation.py::test_feedthrough_before_the_edge_is_not_a_crossing``, which fails with the first crossing
   * - R20
     - The gate's points were simulated without a count. On the three built cells they took 33.3 CPU seconds against 64.6 for the whole characterisation, and no ceiling or budget row held them.
     - moderate
     - The gate counts its points against its own ceiling, first 14,000 and now 20,000 (R25), fails naming the cell beyond it, and prints its count in the CI log.
     - ``tests/test_gates.py::test_check_stops_at_its_ceiling_naming_the_cell`` and the count in every CI run
   * - R21
     - A pilot sized for a 20 kohm driver was too short for ``sg13g2_a221oi_1`` C1 rise. At tt, 21 of its 49 shipped points needed a second pilot, and at ss_1p08V_125C 40 of 49, where the arc cost 0.29 CPU seconds a point.
     - minor
     - The pilot is sized for 40 kohm. Each point's marker counts its pilot repeats.
     - the pilot runs in `Runs behind the figures`_

   * - R22
     - ABC, as Yosys 0.69 runs it with ``abc -liberty``, could not read the written files. A ``lu_table_template`` with no index values crashed its Liberty reader (segmentation fault). With the shipped 7 by 7 grid as the template's index, it stopped on an assertion that a table has as many index values as its template, because refined tables are 8 by 10 and the like.
     - serious
     - Each shape of table in a file has its own template (``delay_template_8x10``) with as many index values, and every table still carries its own index.
     - ``tests/test_liberty.py::test_every_table_shape_has_its_template`` and the mapping gate in every CI run
   * - R23
     - ABC drops a library of one cell ("Library with only 1 cell classes cannot be used"), so ``abc`` with one ``-liberty`` for each written per-cell file failed whichever cells were given.
     - serious
     - The mapping gate merges the written files into one library, with their cell groups unchanged, their headers required to agree, and one template of each shape.
     - ``tests/test_synth.py``, and the mapping gate in every CI run
   * - R24
     - signoff's ``arcs`` items compare a default group with the range over its side states. A copy of ``sg13g2_xor2_1`` whose default delay tables held the smallest delay over the states passed all 50 items (a table of 782.6 ps against ``ngspice 784.6 to 1293 ps``), and so did one whose default slew tables held the smallest slew. signoff's manual says that a delay must be that of the slowest state that its ``when`` allows.
     - moderate
     - signoff is not edited. The pending row ``opal-drift:default-groups`` records what was seen with a reason that starts with 'tool:', and the unseen-point gate judges every default group against the largest delay and slew over its states.
     - ``tests/test_gates.py::test_default_group_is_judged_against_its_largest_state`` (the largest, the smallest, and the slowest state's slew with the largest delay), and the gate in every CI run
   * - R25
     - The seven-cell library needs 16,779 gate points (9,576 of them for ``sg13g2_a221oi_1``), and the gate stopped at its ceiling of 14,000 in ``sg13g2_a221oi_1``.
     - moderate
     - The gate's ceiling is 20,000 points, and its count and CPU time are recorded in the README beside the characterisation's. The characterisation keeps its ceiling of 14,000.
     - the counts printed in every CI run
   * - R26
     - A step held below a 25th of the input slew for the whole run made slow outputs after fast inputs expensive. Four ``sg13g2_a221oi_1`` arcs over the shipped 7 by 7 grid took 30.5 CPU seconds (0.16 s a point).
     - minor
     - The input ramp is written as 25 straight segments whose corners are breakpoints, and the measured run's step follows the output slew alone. The same 196 points took 17.2 s and moved by 0.15 % at most.
     - ``tests/test_simulation.py``: the fine-step comparisons of ``sg13g2_inv_1``, ``sg13g2_buf_8`` and ``sg13g2_xor2_1``
   * - R27
     - A timing group written with one edge left out could not be read back. When refinement leaves out ``sg13g2_xor2_1/A-X/default/fall``, the writer keeps the A default group with its rise tables only, which OpenSTA reads without a warning, but the gate stopped with "sg13g2_xor2_1 A has 0 cell_fall tables". Every miss is for one edge, so no left-out arc could pass CI.
     - moderate
     - The gate skips an edge that has neither of its tables, and fails on an edge with one of the two or on a group with no table.
     - ``tests/test_liberty.py``: ``test_group_with_one_edge_left_out_reads_back`` and ``test_group_with_half_an_edge_or_no_table_fails``
   * - R28
     - With the breakpoints of R26 on the input ramp only, an internal stage that switches after the ramp was followed with the output slew's step. ``sg13g2_xor2_1`` B to X rise with A low at 18.6 ps and 23.4 fF measured 200.89 ps against 200.13 ps at a fixed 0.1 ps step (+0.38 %), at ss_1p08V_125C +0.40 % and at ff_1p32V_m40C +0.35 %, while the earlier deck gave 0.005 %. ``sg13g2_mux2_1`` S and ``sg13g2_nand3b_1`` A_N were biased the same way, by up to +0.23 %.
     - minor
     - The ramp's breakpoints continue at its end value for one more ramp length. The reviewer's 270 points on the cells with an internal stage then agreed with the fixed step within 0.13 % in delay and 0.14 % in slew, and the cost of ``sg13g2_xor2_1`` over its 7 by 7 grid rose from 21.5 to 25.0 CPU seconds (31.4 s with the step bounded by the input slew).
     - ``tests/test_simulation.py::test_internal_stage_after_the_input_edge_matches_fine_step``, at 0.2 %, which fails on the deck of R26
   * - R29
     - The README, the method document and R20 still gave the gate's ceiling as 14,000 after it was raised, and no document held the gate's count or time.
     - minor
     - The documents give 20,000 and the run's counts and CPU time.
     - this table and the README
   * - R30
     - ``pytest.approx`` adds an absolute tolerance of 1e-12 unless told otherwise. On values in seconds that is a whole picosecond, so every relative bound on a delay or slew in the tests was looser than written, and the internal-stage case of R28 passed even at a bound of 0.001 %. Comparisons of loads in farads were not bounded at all.
     - moderate
     - Every such comparison passes ``abs=0``.
     - the tests of ``tests/test_simulation.py``, ``tests/test_gates.py`` and ``tests/test_characterize.py``, and the internal-stage test failing on the deck of R26

   * - R31
     - A disable arc timed with a 10 kohm pull resistor measured a driver that is weakening, not one that is off. As TE_B rises the driver's resistance grows, and Z moved 10 % of the swing while TE_B was still below its 50 % point. ``sg13g2_ebufn_2`` A high at 2.507 ns and the index 8.4 fF gave -794 ps, and the disable transition tables, which then held the delay, had slews below zero.
     - serious
     - Superseded by R36: Z is held at mid-rail and the delay runs to the driver's current falling to a tenth of its driven value, so no resistor is chosen.
     - ``tests/test_simulation.py``: ``test_disable_delay_matches_fine_step_reference`` and ``test_disable_edges_differ_beyond_tolerance``
   * - R32
     - signoff's ``arcs`` re-simulation places a three-state output's load index as its capacitor, while OpenSTA adds the pin's own capacitance to the net and the kit's index includes it. Six ``sg13g2_ebufn_2`` items failed at small loads by -5.1 to -25.1 % although the tables are right under OpenSTA's convention.
     - serious
     - The decks place the index less the written capacitance. The six items stand on pending rows whose reason starts with 'tool:', and ``opal-drift convention`` judges every delay and slew item of the cell at the index plus the written capacitance against signoff's own ngspice value, within 5 % or 2 ps (worst 0.48 of the bound). The pending rule accepts such a row on one named item only.
     - ``tests/test_convention.py``, ``tests/test_liberty.py::test_opensta_adds_the_three_state_pin_to_its_load``, ``tests/test_pending.py::test_tool_row_on_one_arcs_item`` and ``make signoff``
   * - R33
     - The charge of Z with A high on a rising edge (5.72 fF) lies above the first rise load index, 5.4993 fF, so the deck's capacitor for that index would have been negative.
     - moderate
     - Each edge takes the largest charge over the released states that lies at or below its first load index, and a deck whose index is below the pin's capacitance stops the run.
     - ``tests/test_refine.py::test_released_capacitance_takes_the_largest_below_the_first_index`` in both orders, and ``tests/test_cells.py::test_deck_load_is_the_index_less_the_pin``
   * - R34
     - The enable rise of ``sg13g2_ebufn_2`` (TE_B falling with A high) bends too sharply for bilinear interpolation. Nothing opposes the pull-up of a released output, so with a 2.507 ns TE_B slew the delay runs from -185 ps at the index 5.5 fF to +107 ps at 17 fF. After refinement a centre missed by 5.62 times its bound, and with six points per axis in place of four by 1.73 times.
     - moderate
     - None yet. The arc is left out of the written library and stands on the pending list with its error.
     - pending row ``opal-drift:left-out:sg13g2_ebufn_2/TE_B-Z/enable/A1/rise/tt_1p20V_25C``
   * - R35
     - OpenSTA takes the largest slew over every arc into Z for every path through Z, and the disable groups' transition tables held the delay. ``sg13g2_ebufn_2`` driving ``sg13g2_inv_1`` at 5 fF with 18.6 ps inputs gave 145.0 and 152.1 ps from A to the inverter's output against 98.0 and 99.5 ps in ngspice, because Z's slew came out 194.9 ps against 29.9 ps. With 300 fF on Z the paths were 9.9 and 14.6 % slow, and OpenSTA reported a false slew violation of 3.44 ns.
     - serious
     - A disable group's transition tables hold, at each load, the smallest slew of the same output edge over the slew index of the driven table.
     - ``tests/test_liberty.py::test_disable_transition_leaves_the_data_path_slew``, which fails with the delay in the tables, and ``tests/test_refine.py::test_disable_transition_is_the_least_driven_slew_at_each_load`` in both row orders
   * - R36
     - The disable delay measured the pull resistor's RC as much as the cell. With A high at 18.6 ps it was 18.6, 177 and 1,689 ps at 1 fF and 0.79, 6.61 and 65.0 ns at 600 fF, for 10 kohm, 100 kohm and 1 Mohm, while the kit's disable tables are flat in load.
     - serious
     - The disable delay runs to the driver's current into Z, held at mid-rail, falling to a tenth of its driven value. It times the driver alone and is flat in load (method document, section Three-state outputs).
     - ``tests/test_simulation.py``: ``test_disable_delay_matches_fine_step_reference`` and ``test_disable_delay_does_not_depend_on_the_load``; ``tests/test_paths.py::test_three_state_bus_longest_path_within_ten_percent``
   * - R37
     - Charge over the swing understates what released outputs load a bus with. ``sg13g2_inv_1`` at 18.6 ps driving three released ``sg13g2_ebufn_2`` outputs was 12.0 % (fall, A high) and 8.0 % (rise, A low) slower in ngspice than OpenSTA predicted from the capacitance then written, 4.86 fF fall and 4.42 fF rise, both with A low, because with A high the stack node gives up 6.25 to 6.69 fF of charge before the 50 % point at 100 to 400 ps ramps.
     - moderate
     - The fall capacitance now takes A high (R33), which leaves the fall case 8.5 % and the rise case 8.0 % slow when three written capacitances stand in for the outputs in ngspice. No single capacitance removes the rest, and the case stands as a listed miss.
     - ``tests/test_simulation.py::test_released_outputs_load_a_bus_as_written``, a strict expected failure
   * - R38
     - With ``sg13g2_ebufn_2`` built, CI on two cores of the machine of that run was heading for about 70 minutes against its 60. The characterisation alone took 3,413.6 CPU seconds for 13,070 table points, and every point's ``reset`` read the models again, about a sixth of the point's cost.
     - serious
     - Each point is set with ``alter`` and never reset, and the pilot runs on a plain ramp. A ten-point ``sg13g2_a221oi_1`` deck fell from 7.47 to 5.47 billion instructions, with crossing times moved by 4e-5 at most, and CI took 57 min 48 s.
     - the CI run on 2 cores, and the fine-step and alone-against-shared tests of ``tests/test_simulation.py`` on the new decks
   * - C1
     - A run that stops once the output passes its last level can stop before the input's 50 % crossing. ``sg13g2_ebufn_2`` enable rise (A high, Z held at 0, TE_B falling over 2.5074 ns, 1 fF) reaches 95 % at 1.803 ns at tt_1p50V_25C, 1.884 ns at ff_1p32V_m40C and 1.579 ns at ff_1p65V_m40C, while TE_B crosses 50 % at 2.0995 ns. The input measure fails on every retry, and the cell is lost at three corners.
     - serious
     - A run halts only once its input has reached the ramp's end level and its output has passed its last level. A missing input crossing is an error in the deck and is never retried.
     - ``tests/test_simulation.py::test_enable_arc_that_finishes_before_its_input_is_measured``, which also shows that the same deck stopped on its output alone fails on the input crossing
   * - C2
     - The whole-mission budget summed to 33 minutes from 6-core figures. With the 2-core figures (2,638 and 3,672 CPU s), 99 driven sets for playback, pytest and signoff run one after the other, and 2 minutes of installs, it came to 44.8 minutes, with no room for a slower machine.
     - serious
     - Wall time is the pool's CPU time over the cores plus the serial steps plus installs, from 2-core figures. Each point is one run whose step follows the truncation error, which cut the work of a point from 554 to the figure in the budget table of the method document.
     - the budget table of the method document (section CI budget), renewed with each part's run
   * - C3
     - Decks included the staged netlist by its absolute path, so a deck's text and its cache key changed with the folder. signoff plants each fault in a copy of the project and its build, so every deck of a fault copy missed the cache.
     - serious
     - Decks include the netlist by a path relative to their run folder.
     - ``tests/test_cache.py::test_deck_text_does_not_depend_on_the_build_folder``
   * - C4
     - A disable arc's last level is relative to its driven start voltage (1.1795 V, so the 10 % point is 1.0595 V), which a stop condition set before the run cannot hold. ``stop when v(out) < 1.08`` stopped at 1.0799 V and the measure failed on every retry.
     - moderate
     - A disable run keeps its own rule. It lasts its ramp plus 200 ps, and is doubled when the driver's current has not fallen far enough (R36).
     - ``tests/test_simulation.py::test_disable_delay_matches_fine_step_reference``
   * - C5
     - Staged files shared by corners running side by side were rewritten in place. A file rewritten every 5 ms while ngspice read it gave "unknown subckt" in 4 of 40 runs.
     - moderate
     - A cell is staged under a name from the hash of its text, written under a temporary name and renamed, and left alone when it is already there.
     - ``tests/test_characterize.py::test_runs_side_by_side_finish_and_their_decks_still_run`` and ``tests/test_kit.py::test_staged_file_is_named_by_its_text_and_left_alone``
   * - C6
     - Staging only the cell's own subcircuit fails on cells that call others (``sg13g2_IOPadOut4mA`` calls five), and a netlist override of a called subcircuit would be lost under the caller's name.
     - moderate
     - A cell is staged together with every subcircuit it calls, and the file's name hashes all of that text.
     - ``tests/test_kit.py::test_cell_is_staged_with_the_subcircuits_it_calls``, on a buffer made of two calls to one inverter subcircuit
   * - R39
     - ngspice's ``reset`` clears its counts, so the pin capacitance deck, which resets before each case, reported only its last case. The ``sg13g2_a221oi_1`` deck's ten cases took 10,390 time points and the runner counted 1,039.
     - minor
     - Each case of that deck prints its own count, and the parser adds up every count line of a log.
     - ``tests/test_simulation.py::test_pin_capacitance_count_is_the_sum_of_its_cases_run_alone`` and ``tests/test_cache.py::test_parse_output_adds_the_counts_of_every_case``
   * - R40
     - At the slowest input into the smallest load (2.5074 ns, 1 fF), 19 of 75 arcs measured their slew more than 0.2 % long against a fixed fine step, all at that point, with every slew long and every delay short. The worst was ``sg13g2_a221oi_1`` C1 rise with B2 high at ss_1p08V_125C, 363.25 against 362.22 ps (0.285 %). A bound on the largest step of a tenth of the output's own 5 to 95 % transition left it at 0.273 % and about tripled the time points of ``sg13g2_mux2_1`` there, in runs of the project's decks with that bound outside the repository.
     - minor
     - None. ``trtol=0.003`` brings the worst case to 0.108 % for about 15 % more time points, which the CI budget cannot spare, and the error is about 1 ps against the gates' 5 % or 2 ps. The worst case stands as a listed miss.
     - ``tests/test_simulation.py::test_slowest_input_into_the_smallest_load_matches_fine_step``, whose ss case is a strict expected failure
   * - R41
     - Playback at the fixture's own load and a slow input misses its bound on many cells. Over all eight cells (594 points of the 99 driven groups that refinement kept), 28 points of 27 groups missed the bound of 5 % or 2 ps on the receiver's delay, all but one at 2,092.6 ps into the fixture's own load (the receiver's written pin capacitance, 3.5 to 5 fF, nothing added). The worst were ``sg13g2_inv_1`` A to Y rise, 69.29 ps from the written waveform against 80.66 ps behind the cell (2.82 times the bound), ``sg13g2_a221oi_1`` C1 rise (2.34), ``sg13g2_nand2_1`` A fall (2.12) and ``sg13g2_nand3b_1`` B fall (1.38). ``sg13g2_mux2_1``, ``sg13g2_ebufn_2`` and ``sg13g2_buf_8`` stayed within 0.95. Under the real receiver, the ``sg13g2_inv_1`` net crosses 50 % 16.8 ps earlier and 80 % 25.6 ps later than the written waveform into a lumped 3.749 fF, because the receiver's output kicks back on a net its driver moves slowly. Fed with the net's own eleven crossings, the same receiver chain gives the reference's delay to 0.04 ps, and no lumped load from 1 to 4.5 fF brings the written waveform's within 9.9 ps of it.
     - serious
     - None in the model: a lumped load index cannot carry the receiver's charge as it flows, and a class bound of twice the specification's, the widest it allows, would not cover 2.8 times it. As the specification requires, the model that misses is left out of the written library: each group that misses loses its ECSM waveforms, keeps its tables, which their own gates judge, and stands on the pending list as ``opal-drift:left-out-ecsm:GROUP/CORNER`` with its worst point and both receiver delays. Until commit 830eb74 the whole group was left out, so ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` kept no timing group and OpenSTA could not time the adder's carry path through them.
     - the playback gate of ``opal-drift check`` and the ``opal-drift:left-out-ecsm`` rows of playback; the figures come from the decks of the change that built playback, run on its library (see the method document, The fixture and playback)

   * - R42
     - ``set_case_analysis`` on every side input did not keep OpenSTA to the state's ``when`` group. With every ``sg13g2_xor2_1`` A default table doubled, the fixture chain of A rising with B high moved from 282.86 to 332.84 ps, because OpenSTA keeps a pin's default group beside its conditional ones.
     - serious
     - Every OpenSTA script of the project sets ``sta_cond_default_arcs_enabled`` to 0, which drops a pin's default group wherever the pin has conditional groups. The same chain then gave 282.80 ps with either default.
     - ``tests/test_paths.py::test_slower_default_group_leaves_the_timed_chain_alone``

   * - R43
     - A default group was played into a state whose waveform it does not hold. For ``sg13g2_xor2_1`` B to X rise at 225.8 ps and 8.467 fF, the written slew tables rank A high first (105.71 against 98.25 ps), so the default holds that state's waveform, but the nets behind the cell rank A low first (109.75 against 104.99 ps), and the default was judged in A low's receiver (130.49 against 134.30 ps). 7 of 120 default-group points were played so, without a change of verdict.
     - moderate
     - The state is the one whose written slew table is the largest at the point, as the writer chose it. Where a state's own group is left out of the file, the largest net slew behind the cell stands in, because playing into every state's receiver judged a waveform against a state whose shape it does not hold (``sg13g2_a221oi_1`` B1 to Y default rise, 2.73 times the bound).
     - ``tests/test_playback.py``: ``test_default_group_meets_its_largest_slew_state_in_both_orders`` and ``test_default_group_of_a_state_left_out_meets_the_widest_net``, in both orders
   * - R44
     - Row R41 counted 100 driven groups, where the run had 99, because refinement had already left out ``sg13g2_ebufn_2`` TE_B to Z enable rise.
     - minor
     - R41 says 99.
     - this table
   * - R45
     - Row R10 said that playback judges a point one third into the first load interval, while the code takes the first interval wholly above the fixture's load. The fixture's own load is never held off the grid, and 3.749 fF lies 0.051 fF from the written 3.8 fF of ``sg13g2_inv_1``.
     - minor
     - R10 and the method document say what the code does, including that the fixture's load is taken as it comes.
     - ``tests/test_playback.py::test_no_point_but_the_fixture_load_lies_on_the_grid_or_at_a_refinement_centre``
   * - R46
     - The groups that playback left out reached no report. The report's playback histogram showed a worst of -4.85 %, while ``sg13g2_inv_1``'s -14.1 % stood only on the pending list, and ``characterize.json`` gave that cell no left-out group.
     - minor
     - ``opal-drift report`` lists every left-out group with its reason, counted by the check that left it out, and ``characterize.json`` records them per cell.
     - ``tests/test_report.py::test_left_out_groups_are_counted_by_the_check_that_left_them_out``

   * - R47
     - A run could halt at its start. When a point's stop is met on the last time point of its run, ngspice leaves the stop pending and the next point's run halts right after its initial solution. ``sg13g2_a221oi_1`` A1 to Y rise with A2 and B1 high at ss_1p08V_125C, 57.6 ps and 12.2 fF, left the next point, 31.2 fF, without an input crossing, and the deck was taken for a faulty one, so the whole corner failed.
     - serious
     - A run that never reached the start of its input edge is run again as a retry, in the arc and fixture decks. Any other missing input crossing is still an error in the deck.
     - ``tests/test_simulation.py::test_run_cut_short_by_a_pending_stop_is_run_again``
   * - R48
     - ``sg13g2_ebufn_2``'s fixture load at ss_1p08V_125C (its receiver's pin and its own Z, 8.234 fF) lies below its first load index (8.383 fF), and playback stopped the corner.
     - moderate
     - A fixture load below the first index is read by extrapolation from the first interval, as OpenSTA reads it. A fixture load beyond the last index still fails.
     - ``tests/test_playback.py``: ``test_fixture_load_below_the_index_is_kept_for_extrapolation`` and ``test_fixture_load_beyond_the_index_fails``
   * - R49
     - The paper's two-point estimate, taken as the plan states it, alpha from the currents at VDD and VDD/2 and VT from the line of I^(1/alpha), needs each from the other. Solved in turns from VT = VDD/4, it ran away from the answer for ``sg13_lv_nmos`` at tt_1p20V_25C, because near the answer the line's VT moves about 1.2 times as far as the VT it is given.
     - moderate
     - VT is the root of the line's VT less the VT it was given, found by Brent's method between 1 mV and VDD/2 less 1 mV. No root in that range fails with a message.
     - ``tests/test_sensitivity.py``: ``test_two_point_estimate_recovers_known_alpha_and_vt`` and ``test_two_point_estimate_by_hand``
   * - R50
     - The stages of a cell are the nets that drive a transistor gate. A netlist that calls another subcircuit would pass its inputs as gates and hide its stages, so a staged cell would be predicted as one stage without a word.
     - minor
     - A cell whose netlist calls anything but the kit's two low-voltage devices fails the study with the call named.
     - ``tests/test_sensitivity.py::test_gate_nodes_of_a_hierarchical_cell_fail``

   * - R51
     - A diff across corners flagged "ecsm levels" on every driven group. The ECSM levels are written in volts, so ``sg13g2_buf_8`` at ss_1p08V_125C (0.054 to 1.026 V) and at tt_1p20V_25C (0.06 to 1.14 V) always differed, the structural rows ranked above a 39-fold delay drift, and no crossing time was compared.
     - serious
     - Levels are read as shares of each file's ``nom_voltage`` and compared as shares, and the crossing times are compared level by level.
     - ``tests/test_drift.py::test_ecsm_levels_compare_as_shares_of_each_supply``; the tt against ss example of the drift document
   * - R52
     - A ``nan`` in a table hid the rest of it. With the first rise delay of ``sg13g2_buf_8`` set to ``nan`` and another point moved by 100 ps, the diff reported nothing out of tolerance, because no share compares greater than a NaN.
     - moderate
     - A delay, slew or crossing time that is not a number fails the read, naming the group.
     - ``tests/test_drift.py::test_a_value_that_is_not_a_number_fails``
   * - R53
     - The pending list's excuse could hide a group that the candidate dropped. With a group deleted from a candidate file and a left-out row added to the pending list, the diff counted the group as not compared and passed.
     - moderate
     - Only groups that a supplied reference lacks, and that a pending row leaves out at that corner, go uncompared, and the report names each. A group that the candidate lacks always counts.
     - ``tests/test_drift.py::test_only_groups_the_reference_leaves_out_by_a_pending_row_go_uncompared``
   * - R54
     - The ``sg13g2_nand3b_1`` long-channel fault was caught through a group that the project's own analysis called untouched: B to Y rising, 177.9 to 281.4 ps at 2507.4 ps, while the analysis named only the falling groups, whose transitions pass through the changed nMOS.
     - moderate
     - A device touches the groups whose output transition passes through its channel on every path and the groups whose switching input is its gate, which sets their switching threshold. B to Y rising is touched. A flagged group outside that set is still printed as a finding (C to Y rising, in the run of the drift document).
     - ``tests/test_drift.py::test_groups_touched_by_the_long_channel_device``
   * - R55
     - A patch that adds a device applied, simulated for 75 s and then failed, because the analysis read the kit's netlist. A patch that changes only a continuation line was not analysed at all.
     - moderate
     - The analysis reads the patched copy, or the kit's netlist for a removed device, before anything is simulated. A changed continuation line fails, because the diff does not name its device.
     - ``tests/test_drift.py``: ``test_a_patch_that_adds_a_device_is_read_from_the_patched_copy`` and ``test_a_patch_of_a_continuation_line_fails``
   * - R56
     - A two-cell patch with wrong context for its second cell applied with fuzz 2, and a patch naming a cell that was not staged failed with "1 out of 1 hunk ignored".
     - minor
     - The patch is applied with ``--fuzz=0``, and a file that it names and the staged folder lacks stops it with the file named.
     - ``tests/test_drift.py``: ``test_a_patch_that_does_not_apply_fails_before_anything_is_simulated`` and ``test_a_patch_of_a_cell_not_in_the_library_fails``
   * - R57
     - The drift document had no worked example from a real run and no figure for the faults, and it said that both sides run through one pool, while each side has its own runner.
     - moderate
     - The document gives the three worked examples and every fault's flagged group and figure with their runs, and says that the sides run one after the other with their own runners over one cache.
     - the drift document
   * - R58
     - A fixed union grid is finer than either side's own, but a centre of it that misses its bound leaves the group out of that side, and the group would then read as present on one side only. Found by reading ``refine``; no run has shown it.
     - minor
     - None yet. Such a group is printed by name as present on one side only, so it cannot pass unseen.
     - not run
   * - P1
     - A crossing bound of 5 % of the crossing's own time from the input's 50 % point falls to the 2 ps floor near that point. ``sg13g2_inv_1`` rise at 1,677.8 ps and 1.933 fF passes on delay and slew, yet its 20 % crossing (15.7 ps) is 2.45 ps off and a good waveform would be dropped.
     - serious
     - Each crossing is bounded by 5 % of the point's simulated slew or 2 ps, whichever is larger. The 50 % crossing stays under the delay's bound.
     - ``tests/test_gates.py``: the P1 point (a 187.0 ps slew from the project's arc deck, so 2.45 ps is 0.26 of the bound), and the cases just past 5 % of the slew and just past 2 ps on each side of 40 ps
   * - P4
     - Eight added points an axis "within the cell's count ceiling" contradicted the rule that a run past its ceiling fails. The ``sg13g2_ebufn_2`` enable rise still missed at six points an axis, so CI would fail instead of leaving the arc out, or an uncounted rise of the ceiling would cost about 2,800 points.
     - serious
     - Eight an axis is refinement's cap, and only a centre whose tables miss the bound gains a point past four. Running out of the cap is a measured miss. The default ceilings are computed from the cap, (2S + 15)(2L + 15) table points and 3(S + 8)(L + 8) gate points an arc, so they stop a run only on a fault.
     - ``tests/test_refine.py``: a fifth to seventh point taken, the cap reached with the arc in the misses, no fifth point for a centre within the bound, and a ``CountError`` naming the cell on a grid other than the one counted
   * - R59
     - The crossing bound of P1 is far tighter than the delay bound at a slow input. On the CI library of this change at tt_1p20V_25C, 38 of the 65 driven tables whose waveforms passed playback missed it at the unseen points while their tables passed. At ``sg13g2_buf_8`` A to X rise, 848.2 ps and 16.52 fF, the written delay is 7.0 ps off a 224.4 ps delay (0.62 of its bound), and every crossing carries about that shift against a bound of 2.46 ps, 5 % of a 49.2 ps slew. The ``sg13g2_a221oi_1`` A1 default rise misses by 1.75 at its 5 % crossing, where a blend of two states' waveforms between grid points is 27 ps early.
     - serious
     - Each group whose crossings miss keeps its tables and loses its waveforms, and stands on the pending list as ``opal-drift:left-out-ecsm`` with its worst crossing. Refinement that also judged the crossings at its centres, tried on the eight CI cells, brought the misses to 7 tables, but took 22,606 table points and 29,046 gate points against 13,560 and 18,903, about 14 minutes more on two cores at the speed of the CI run of commit 3c8dfd1. The CI budget cannot carry that, so refinement judges tables alone.
     - the ECSM crossing verdict of ``opal-drift check`` and the ``opal-drift:left-out-ecsm`` rows; ``tests/test_liberty.py::test_group_whose_unseen_crossings_miss_loses_only_its_waveforms`` in both orders
   * - R60
     - With playback leaving out waveforms alone, the ``sg13g2_a221oi_1`` C1 groups keep their tables and are timed for the first time. OpenSTA takes the slew of Y over all nine C1 groups, and their chains came out up to 23.04 % slow against ngspice (185.98 against 151.22 ps with A1, A2, B1 and B2 low), 8.3 % slow walked through their own groups alone.
     - moderate
     - None in the model, because the slew merge is OpenSTA's. As for the B1 group of R42's run, each group whose chain misses is left out whole and stands on the pending list with both arrivals.
     - the timed-path gate of ``opal-drift check`` and the ``opal-drift:left-out`` rows of the timed paths
   * - R61
     - At ff_1p65V_m40C the ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` tables run about 12 % slow against their own fixture chains, in OpenSTA and walked through the tables alike (``sg13g2_inv_1`` A to Y rising 59.55 against 52.98 ps). Their groups are left out, and with ``sg13g2_nand2_1`` A to Y falling gone the adder's carry path cannot be timed, so the corner's library misses the timed-path gate.
     - serious
     - The corner is left out of the release with its reason in the corner table and a row ``opal-drift:left-out-corner``, as a model that misses is. Its supply, 1.65 V, also lies past the models' 1.5 V. Why the lumped-load tables of one-stage cells run slow in context only at the fast, high-supply corner was not run down.
     - ``tests/test_corners.py::test_the_release_corners_are_those_not_left_out``; the corners build of ``results/corners.rst``
   * - R62
     - signoff's ``liberty`` and ``reference`` checks cannot run at all, for any corner, when one corner of the locked corner list has no library file, and the project cannot drop that corner's ``lib`` from a locked file.
     - moderate
     - The left-out corner is still characterised and its library judged by signoff like the others, while the project's own checks, which it misses, are not run for it (``make corners``).
     - the signoff run of the corners build, SIGNOFF OPEN on tool rows alone
   * - R63
     - A miss that only signoff and the convention check found, after a build, had no step that left its group out: ``sg13g2_ebufn_2``'s enable rise at ss_1p08V_125C, whose slew at a grid point misses by 1.06 times its bound at the load that OpenSTA sums, passed refinement, the unseen points and the timed paths. A first repair left the group out by its pending row, which then could never be measured again.
     - moderate
     - Every driven table of a three-state output is also judged at each grid point at its index plus the output's written capacitance, in the unseen-point runs of every build, and left out where it misses. There the enable rise at ss_1p08V_125C passed: the project's run of signoff's very circuit gave 181.15 ps and a fixed 0.2 ps step 181.07 ps, against the table's 181.08 ps and signoff's 191.21 ps. Since R69 named the three-state groups by their ``when``, signoff no longer simulates that point, and at tt_1p20V_25C two items of the enable rise stand open on 'tool:' rows in the same way, with a fine-step run as their own check.
     - ``tests/test_liberty.py::test_summed_points_by_hand``, ``tests/test_refine.py::test_a_three_state_output_counts_a_fourth_gate_point_for_its_driven_arcs``, ``tests/test_corners.py::test_slow_enable_rise_where_signoff_differs_matches_a_fine_step_run`` and ``tests/test_convention.py::test_an_item_past_its_bound_stays_open_only_on_a_row_that_names_signoffs_simulation``
   * - R64
     - The fixture's ideal ramp does not scale with the supply, and one driver copy does not regenerate the edge, so the S of a one-stage cell followed the ramp: ``sg13g2_inv_1`` A to Y rising gave -1.537 with a 100 ps ramp against the ring's -2.074, and the closed form's largest error, 71.2 %, was taken against such figures.
     - serious
     - The driver is fed through one, two and, where needed, three shaping copies, and S settles once one more copy moves it by at most 1 %. All 80 driven arcs settle at tt_1p20V_25C, ``sg13g2_inv_1`` at -2.057 with three copies.
     - ``tests/test_sensitivity.py``: the recorded ``sg13g2_inv_1`` case, the cases just inside and past 1 %, and the study against fixed-step chains with the same copies

The first set of cases also found no fault in the ramp and threshold definitions (the kit's ``sg13g2_inv_1`` tables were reproduced with a median error of 3 % in delay and 4 % in slew), the count of 82 arc, state and edge sets, the convergence of refinement within four points on ``sg13g2_inv_1`` and ``sg13g2_buf_8``, OpenSTA reading ECSM groups and per-table index overrides without a warning, the closed form of the supply-sensitivity paper following from its assumption, and the time per table point.

Runs behind the figures
-----------------------

Rows D1 and D3 rest on scratch ngspice 45 runs made outside the repository, and row D2 on a few lines of Python arithmetic. Row D4 follows from the plan's text alone and has no run. The sweep behind R15 and R17 is described at the end of this section.

Every deck loads ``.lib cornerMOSlv.lib mos_tt`` once, contains the kit's subcircuit unchanged with its own pin order, and sweeps its points with ``alterparam`` and ``reset``. The related pin is driven by a straight ramp that starts at 50 ps and makes its full swing in slew/0.6, the output carries a lumped capacitor, VDD is 1.2 V and the temperature 25 C. ngspice runs with ``-b``, ``set num_threads=1``, ``PDK=ihp-sg13g2`` and the kit's ``.spiceinit`` beside the deck. The ``tran`` step is a 500th of the stop time (0.5 ns for ``sg13g2_inv_1``, 1 ns for ``sg13g2_xor2_1``), as in the plan's decks. Delay is taken from the input's 50 % crossing to the output's, slew from 20 to 80 %.

The ``sg13g2_inv_1`` decks simulate the four corners of the first grid cell (slew 18.6 and 96.6 ps, load 1 and 23.4 fF) and its centre (57.6 ps, 12.2 fF). The centre error is the centre's value less the mean of the four corners, which is bilinear interpolation at the midpoint.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - R65
     - The count ceilings lie above what refinement's cap of eight can add, so they stop a run only on a fault. At the speed of the CI run of commit 3770702 they would allow about 89 minutes of characterisation and unseen points on two cores, so no count keeps CI within its 60 minutes.
     - moderate
     - None in the ceilings, which must not stop a run on an arc that needs more points. The budget is held by the counts that each CI run prints and the method document's budget table quotes.
     - the CI budget table of the method document
   * - R66
     - ``make release`` ran neither the left-out corner's characterisation, which signoff's locked corner list needs, nor ``opal-drift convention``, so on a clean tree it failed for a missing file and in a used one it signed off a stale library.
     - moderate
     - ``make release`` takes the same steps as ``make corners``, with ``--release``.
     - ``make -n release``
   * - R67
     - A group left out whole at the unseen points after playback had left out its waveforms kept its waveform row (``sg13g2_xor2_1`` B to X default rise at ff_1p65V_m40C), and playback and the timed paths did not run again on the smaller file.
     - minor
     - Playback and the timed paths run again after a group is left out at the unseen points, a group left out whole keeps no row for its waveforms, and ``opal-drift check`` fails on a pending row that its corner's written file contradicts.
     - ``tests/test_liberty.py``: ``test_a_group_left_out_at_the_unseen_points_takes_its_waveform_row_and_runs_the_steps_again`` and ``test_stale_rows_are_found_and_true_rows_pass``
   * - P2
     - The io header's slew runs from 10 to 90 %. A ramp cut for 20 to 80 % gives a 2.5 ns index a 10 to 90 % time of 3.33 ns (about 0.40 ns of extra delay at 1 pF), and the writer's 20 to 80 % span check would refuse every pad file.
     - serious
     - The ramp, the measured slew, the writer's span check and the ECSM bound follow the header's thresholds and derate. Nothing assumes 20 and 80 %.
     - ``tests/test_pads.py``: the ramp of a 2.5 ns index at the io header's thresholds, the writer refusing a pad waveform whose 10 to 90 % span differs from its slew table, and one pad point against a fixed 1 ps step; signoff's ``arcs`` check of the pads
   * - P3
     - The bare playback receivers lie below the pads' load grids: ``sg13g2_IOPadIn`` at 0.221 pF against 1 pF, and ``sg13g2_inv_1`` at 2.87 fF against the ``p2c`` index of 24 fF. Playback there either cannot run or extrapolates, and the pad timed path reads ``p2c`` below its range.
     - serious
     - The written ``p2c`` axis gains a first index of 2 fF, below the 3.75 fF that the written ``sg13g2_inv_1`` gives its input, with the kit's grid kept. Pad playback points will lie inside the written grid, receiver plus capacitor, when pad playback is built.
     - ``tests/test_pads.py``, the ``p2c`` grid test; pad playback and the timed path through pads by their pending rows ``opal-drift:playback:pads`` and ``opal-drift:timed-paths:pads``
   * - P5
     - The CI budget did not close. At the speed of commit 3c8dfd1 the new parts brought the run to about 40.7 minutes before the input pad, about 60 minutes at the spread of 1.4 seen between runs.
     - serious
     - The whole run must fit 42 minutes on two cores at that speed. The pads are counted in points and time points, and both fit, so CI characterises both.
     - the CI budget table of the method document, renewed with each part's run
   * - P6
     - Refinement judges the centre of each grid cell only. Where a delay passes through zero inside an interval its bound falls to 2 ps, and a point along a grid line can miss while the centre passes: ``sg13g2_IOPadIn`` pad to ``p2c`` rise runs from 13.8 ps at a 1.2 ns slew to -305.7 ps at 2.4 ns into 240 fF, and one third into that interval the table gives -92.68 ps against -88.25 ps in ngspice (1.004 times the bound).
     - serious
     - None yet. The unseen-point gate leaves the group out, and it stands on the pending list with its figure. Refinement that also judged the middles of the grid lines would cost every cell more points.
     - the unseen-point gate and the pending row ``opal-drift:left-out:sg13g2_IOPadIn/pad-p2c/none/rise/typ_1p2V_3p3V_25C``
   * - P7
     - The kit's ``dantenna`` models stall every pad transient in ngspice 45: their soft breakdown makes the diode current step by two orders of magnitude at -3 n Vt (-0.21 pA at 70 mV of reverse bias, -35 pA at 80 mV), and the 700 ns transit time turns the step into a step of charge. No simulator setting tried ran past it.
     - serious
     - The staged pads call a copy of ``dantenna`` whose area and perimeter models have no transit time. Against the 45 grid points at which runs with the kit's models reached their 50 % crossing before they stalled, the copy moved the delay by at most 0.35 ps (0.084 %) and the slew by at most 0.055 ps (method document, section Pads). signoff simulates the same netlist through its ``netlist`` key, and the written files name the change.
     - ``tests/test_pads.py``: the lone diode that stalls with the kit's model and runs with the copy, and the input pad's fall against the kit's models up to their stall
   * - P8
     - The truth check read any output above 0.9 of its swing as a 1, so a ``p2c`` that a stand-in runner reported at 3.3 V on its 1.2 V swing passed.
     - minor
     - A level is read within 10 % of its own rail on either side.
     - ``tests/test_characterize.py::test_truth_check_rail_windows_just_inside_and_just_past``, with 1.3201 V and 3.3 V on a 1.2 V swing
   * - P9
     - ``make signoff`` printed the pads' kit median from ``build/checks/typ_1p2V_3p3V_25C/summary.json``, which only ``opal-drift check`` writes, while it depended on the library alone: on a fresh build it failed for the missing file, and on a used one it printed a stale median.
     - minor
     - ``make signoff`` depends on the gates.
     - ``make -n signoff``
   * - P10
     - The written ``pad`` pin of ``sg13g2_IOPadIn`` is 0.110 pF against the kit's 0.221 pF, and nothing compares a pin capacitance with the kit. signoff's charge measurement on the same netlist gives 0.111 pF.
     - minor
     - None. The figure is the netlist's, and the method document states the difference.
     - not covered: no check compares a pin capacitance with the kit (signoff's ``arcs`` capacitance item holds the written value to signoff's own run of the same netlist)
   * - H1
     - With IB held at its value at VBE = 0.7 V, the model's base-collector avalanche adds to the base drive as VCE rises, and at an IB of about 5 nA it sets the slope: VA of ``npn13G2`` comes out 18.62 V at ``hbt_typ`` against the limits file's minimum of 150 V, which the SG13G2 Process Specification gives as a target, and 217 V with ``avc1`` set to zero. Over the window the local VA falls from 190 V at 0.7 V to 2.5 V at 1.1 V, so the figure also depends on the fit.
     - moderate
     - None in the project, because the bench follows the specification's condition and the figure is the model's. The figure stands on the pending list with its value, as does VA of ``npn13G2l`` (19.04 V).
     - signoff's ``spec`` items ``va_npn13g2`` and ``va_npn13g2l`` and their pending rows
   * - H2
     - A peak of fT or fmax at an end of the VBE sweep would be reported at that end, below the true peak.
     - moderate
     - A peak at either end fails the bench, and the sweep runs from 0.6 to 1.098 V.
     - ``tests/test_devices.py::test_peak_at_an_end_of_the_sweep_fails``
   * - H3
     - With 10 mV steps the sharp fmax peak of ``npn13G2v`` (VBE = 0.826 V) read 0.8 % low.
     - minor
     - The rf sweep takes 2 mV steps. The peak then stays at 267.7 GHz at 1 mV steps. It misses its limit of 280 GHz and stands on the pending list.
     - signoff's ``spec`` item ``fmax_npn13g2v`` and its pending row
   * - H4
     - Swapping the two ports leaves fmax unchanged, because U is the same with either port first, so a fault planted on the fmax row could not be caught.
     - moderate
     - The planted port swap is judged on the fT row (28.36 GHz against at least 300).
     - the ``rf-ports-swapped`` fault of ``signoff/sg13g2_hbt.toml``; ``tests/test_devices.py::test_swapped_ports_change_ft_and_leave_fmax``
   * - H5
     - A data file that a rerun of a deck appends to holds two sweeps, and the extraction would mix them.
     - minor
     - VBE and VCE must rise through a file, and a header repeated inside one fails.
     - ``tests/test_devices.py::test_appended_points_out_of_order_fail``
   * - H6
     - With the base open the self-heating runs away near 3 V and aborts the breakdown deck.
     - minor
     - Superseded by H7, whose forced collector current stays below the runaway.
     - the tests of H7
   * - H7
     - BVCEO was the collector voltage at which a base-open voltage sweep reached 1 uA, which is not the specification's condition (extrapolation from JC = 0.3 to 0.75 mA/um2 of the VCE(IC) characteristic): ``npn13G2`` gave 1.560 V against 1.603 V, and the crossing moved to 2.048 V with ``gmin`` at 1e-15.
     - moderate
     - The collector current is forced with the base open and BVCEO is the intercept of the least-squares line of VCE against IC over the specification's window. It no longer depends on ``gmin``, and no sweep meets the runaway of H6.
     - ``tests/test_devices.py``: a line by hand, points just outside the window, a short sweep, a falling VCE, and the bench against a separate run that forces the collector voltage (1.6028557 against 1.6028545 V)
   * - R68
     - A one-edge ``when`` group disabled the pin's default group on both edges under held side inputs, so ``sg13g2_a221oi_1`` B1 and C1 lost their rising output in three states.
     - serious
     - Both edges or none, so the default group times the state.
     - ``tests/test_paths.py::test_held_side_inputs_leave_a_path_on_both_edges``
   * - R69
     - OpenSTA timed a bus of two ``sg13g2_ebufn_2`` 1.9 to 2.9 times slow through disable arcs holding the pull resistor's RC, and took an enable edge that A held off.
     - serious
     - R36's current criterion, and a ``when`` on every three-state group.
     - ``tests/test_paths.py::test_three_state_bus_longest_path_within_ten_percent``
   * - R70
     - The written input capacitance holds the receiver's late Miller charge, so OpenSTA reads one-gate paths 11 to 13 % slow, while long chains pass only because it offsets the net's tail.
     - moderate
     - None, because each of three capacitances tried missed a path (method document, section Pin capacitance).
     - listed misses in ``tests/test_paths.py``
   * - R71
     - A disable arc ends when the released driver lets go, before the net crosses 50 % under a driver still turning on. The bus reads 14.0 to 18.4 % fast at 1 and 2.5 ns inputs, and 12.4 % with a third released output.
     - serious
     - None yet, and the cases stand as listed misses.
     - ``tests/test_paths.py::test_three_state_bus_at_slow_inputs_and_with_a_third_output``
   * - R72
     - OpenSTA writes a disable group's ``sdf_cond`` as one conditional IOPATH and reads it back onto both disable arcs, so an SDF round trip of the bus gave u1's 1Z 0.08 ns against 0.03 ns from Liberty.
     - minor
     - None. The project's SDF check covers the adder alone.
     - not covered
   * - deck
     - measured
     - figure
   * - ``sg13g2_inv_1`` A rising, Y falling, ``reltol`` 1e-3 and 1e-4 (two decks)
     - delay and slew at five points, centre error
     - Centre delay 61.067 ps in both, a shift of 0.00004 ps. Centre delay error 3.852 ps against a bound of 3.053 ps in both. Largest shift at any point 0.0002 ps.
   * - ``sg13g2_inv_1`` A falling, Y rising, ``reltol`` 1e-3 and 1e-4 (two decks)
     - delay and slew at five points, centre error
     - Centre delay 67.947 ps in both, a shift of 0.00002 ps. Centre delay error 3.616 ps (1e-3) and 3.617 ps (1e-4) against a bound of 3.397 ps. Largest shift 0.0012 ps (slew at 96.6 ps and 1 fF).
   * - ``sg13g2_inv_1`` A rising, Y falling, ``reltol`` 1e-3 with ``method=gear``
     - as above, against the trapezoidal run
     - Centre delay 0.0042 ps shorter. Centre delay error 3.856 ps. Largest shift 0.024 ps (slew at 18.6 ps and 1 fF).
   * - ``sg13g2_xor2_1`` A falling, X falling, B at 0 V
     - delay and slew at 18.6 ps and 23.4, 26.0, 28.9, 31.2, 35.0 and 39.0 fF
     - Delay 147.8, 153.8, 160.3, 165.5, 174.0 and 182.8 ps. Slew 85.4, 92.9, 101.1, 107.8, 118.7 and 130.3 ps.
   * - ``sg13g2_xor2_1`` A rising, X falling, B at 1.2 V
     - as above
     - Delay 137.9, 148.6, 160.5, 169.9, 185.5 and 201.8 ps. Slew 151.0, 165.1, 180.8, 193.3, 213.9 and 235.5 ps.
   * - ranking arithmetic in Python, tolerance 1 % or 0.5 ps
     - relative drift and drift over tolerance of three arcs (0.1 to 0.4 ps, 100 to 150 ps, 0 to 0.3 ps)
     - Relative drift 300 %, 50 % and infinite, drift over tolerance 0.6, 50 and 0.6. Ranking by relative drift gives the zero reference, the 0.1 ps arc, then the 100 ps arc. Ranking by drift over tolerance puts the 100 ps arc first.

The sweep behind R15 and R17 was a scratch script outside the repository, run on the project's own ``measure.simulate`` at commit ec5e2e9 and, for R17, on the same deck with the input slew left out of the step rule. It simulated every point of the shipped grids of ``sg13g2_inv_1`` and ``sg13g2_buf_8``, both edges (196 points), and compared each with ``tests/cases/edge_reference.sp.j2`` at a fixed 0.1 ps step with ``method=trap`` and ``reltol=1e-5``, crossings found by linear interpolation in Python. That reference moved by less than 0.001 ps between 0.2 ps and 0.025 ps steps at ``sg13g2_buf_8`` A to X rise, 96.6 ps and 187.2 fF.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - step rule
     - worst delay error
     - worst slew error
     - worst crossing error, 5 to 95 %, share of the 10 to 90 % span
   * - a 25th of the output slew
     - 0.82 % (``sg13g2_inv_1`` fall, 18.6 ps, 108 fF)
     - 0.21 % (``sg13g2_buf_8`` rise, 1.263 ns, 187.2 fF)
     - 0.46 % (``sg13g2_inv_1`` fall at 95 %, 18.6 ps, 64.8 fF)
   * - a 25th of the shorter of input and output slew
     - 0.15 % (``sg13g2_buf_8`` rise, 2.507 ns, 1.44 pF)
     - 0.21 % (``sg13g2_buf_8`` rise, 1.263 ns, 187.2 fF)
     - 0.21 % (``sg13g2_buf_8`` rise at 5 %, 329.4 ps, 312 fF)

The reviewer of R18 to R21 also found the following sound. Every arc of the three built cells on its full shipped grid (392 points) measured bit for bit the same alone and inside a 49-point deck. 56 points at the grid corners of eight cells and side states agreed with a fixed fine step within 0.28 % in delay and 0.22 % in slew. The step rule's repeat never fired in 28,006 points, and its loop is capped by the retry count. The gate's points stay at least 1/96 of a shipped interval from any point that refinement can simulate.

The runs behind R18 and R21 were scratch scripts outside the repository, run on the project's own ``measure.simulate`` and ``checks.read_tables`` (now ``library.read_tables``). After the fix, the committed library (equal to the one written by ``make lib`` at commit 8b99c26) was scanned at every twelfth of every interval along every grid line (1,042 intervals) and at every sixth of both axes inside every grid cell (11,500 points). The worst errors were 0.716 of the bound along the lines (``sg13g2_nand2_1`` A to Y fall slew at 1 fF, 0.42 of the way from 18.6 to 57.6 ps) and 0.827 inside the cells (``sg13g2_nand2_1`` A to Y fall slew at 38.1 ps and 2.87 fF). The same line scan of the library before the fix found 1.005 of the bound on ``sg13g2_buf_8`` A to X fall, as in R18.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pilot run, one arc or cell at a corner
     - repeated pilots, 20 kohm
     - repeated pilots, 40 kohm
     - CPU seconds a point, 20 and 40 kohm
   * - ``sg13g2_a221oi_1`` C1 rise, A2 and B2 high, tt_1p20V_25C (49 points)
     - 19
     - 0
     - 0.197 and 0.186
   * - the same at ss_1p08V_125C
     - 37
     - 0
     - 0.323 and 0.302
   * - ``sg13g2_inv_1``, both arcs (98 points)
     - 0
     - 0
     - 0.039 and 0.035
   * - ``sg13g2_nand2_1``, four arcs (196 points)
     - 0
     - 0
     - 0.066 and 0.059
   * - ``sg13g2_buf_8``, both arcs (98 points)
     - 0
     - 0
     - 0.064 and 0.076


The reviewer of R39 and R40 also found the following sound. Delays above 50 ps were within 0.054 % of the fine step, fast inputs into large loads within 0.04 % in slew, and every ECSM crossing from 5 to 95 % within 1.15 ps (0.19 % of its 5 to 95 % span). ``sg13g2_buf_8`` at 18.6 ps into 2.4 pF agreed within 0.035 % at all three corners. A 7 by 7 ``sg13g2_xor2_1`` deck and 16-point ``sg13g2_ebufn_2`` enable and disable decks measured bit for bit the same as their points alone. The stop rule halted after the ramp's end and the last level at supplies from 1.08 to 1.65 V, disable arcs agreed within 0.04 % at tt and ss, and ``sg13g2_IOPadOut4mA`` staged with all 12 subcircuits it calls.

The reviewer of R27 to R29 also found the following sound. On cells of one stage (``sg13g2_inv_1``, ``sg13g2_nand2_1``, ``sg13g2_a221oi_1`` and ``sg13g2_buf_8`` up to 2.4 pF) the deck of R26 agreed with a fixed 0.1 ps step within 0.07 % in delay at fast inputs into large loads, and slow inputs into small loads matched the earlier deck within 0.06 % in delay and 0.22 % in slew. A line scan of ten committed default groups of ``sg13g2_xor2_1`` and ``sg13g2_mux2_1`` at every sixth of every interval found at most 0.776 of the bound, at the bend where the slowest state of ``sg13g2_xor2_1`` A to X fall changes (18.6 ps, 28.6 fF). OpenSTA read all seven committed files without a warning, and with A1, A2, B1 and B2 held low by ``set_case_analysis`` it timed ``sg13g2_a221oi_1`` C1 to Y rise from the matching ``when`` group (0.16781 ns) rather than the default group (0.28397 ns). The side states, senses, ``when`` and ``sdf_cond`` strings agreed with the committed files, and Yosys mapped the adder onto 25 cells with none unmapped.

The runs behind R28 were scripts outside the repository on the project's own ``measure.simulate``, comparing 490 points of the seven cells (both edges, fast inputs into large loads and slow inputs into small ones, with some at ss_1p08V_125C and ff_1p32V_m40C) with ``tests/cases/edge_reference.sp.j2`` at a fixed 0.1 ps step with ``method=trap`` and ``reltol=1e-5``. After the fix, the 270 points on cells with an internal stage were run again in the same way. The CPU figures of R26 and R28 come from four arcs over the shipped 7 by 7 grid on fresh build folders with four to six jobs on an 8-core machine. The copies of R24 were checked with ``signoff run --only arcs`` on a one-cell configuration outside the repository, on the file written at commit f04b5fc.

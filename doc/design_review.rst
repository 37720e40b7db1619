Design review
=============

This table holds the faults found in the architecture, each with the concrete case that shows it. Rows R1 to R14 come from the plan's review by reviewers who had only the requirements, the plan, the supply-sensitivity paper, signoff's manual and the kit, and each is fixed in the architecture. Rows D1 to D4 come from a second set of cases read from the plan. D1 to D3 were reproduced with short ngspice runs or a few lines of arithmetic (see `Runs behind the figures`_), and D4 follows from the plan's text. Their fixes are rules for parts that are not built yet.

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
     - not built yet; pending rows ``opal-drift:ecsm`` and ``opal-drift:fixture``, with which the playback gate comes
   * - R2
     - Fixture chains were timed in OpenSTA without their side states, so OpenSTA used the largest delay of all ``when`` groups. ``sg13g2_a221oi_1`` C1 to Y with A1, A2, B1 and B2 low came out 22 % slower than ngspice, and a correct arc would fail the 10 % path bound.
     - serious
     - Every side input gets ``set_case_analysis`` at the arc's state, and every ``a`` and ``b`` input of the adder does too.
     - not built yet; pending rows ``opal-drift:fixture`` and ``opal-drift:adder``, with which the timed-path gate comes
   * - R3
     - Yosys ``write_spice`` writes instances in Liberty's pin order without supplies (``X0 a.3 b.3 1 sg13g2_nand2_1`` against the kit's ``Y A B VDD VSS``). ngspice stops on ``sg13g2_a221oi_1``, and appending the supplies would tie outputs to inputs.
     - serious
     - The adder netlist is written by the project from ``write_json`` with the subcircuit pin order of the cell table and the supplies tied. A DC truth check of that netlist runs before any timing.
     - not built yet; pending row ``opal-drift:adder``
   * - R4
     - Senses read from simulated edges made both three-state groups of ``sg13g2_ebufn_2`` ``non_unate``. OpenSTA then timed a rising ``TE_B``, which turns the output off, with the enable table and gave no warning. The Boolean difference of ``Z = A`` with respect to ``TE_B`` is zero, so no side state was derived for ``TE_B``.
     - serious
     - Senses and side states of three-state groups are taken from the ``three_state`` expression. The enable group is ``negative_unate`` and the disable group ``positive_unate``, each with both output edges.
     - not built yet; pending row ``sg13g2:liberty:sg13g2_ebufn_2/tt_1p20V_25C/present``
   * - R5
     - The fixture fed the released ``Z`` of ``sg13g2_ebufn_2`` into the receiver's ``TE_B``. With A high the disable run never reached its 10 % point (``Z`` stayed near 1.28 V for 100 ns), and the enable run left the receiver floating.
     - serious
     - The receiver chain takes the net under test on pin ``A`` with ``TE_B`` low. A disable arc's fixture carries the pull resistor and is timed at its own net. Disable arcs have no playback or sensitivity figure, and the reports state this.
     - not built yet; pending rows ``opal-drift:fixture`` and ``sg13g2:liberty:sg13g2_ebufn_2/tt_1p20V_25C/present``
   * - R6
     - A default group that took its slew from the state with the largest delay had a step in the ``sg13g2_xor2_1`` A to X fall slews near 28.9 fF (about 100 ps to 181 ps at an input slew of 18.6 ps). Refinement used up its four points there and the cell was left out.
     - serious
     - The default group holds the pointwise largest delay and the pointwise largest slew over its states. The slew that signoff compares is taken from its report when the cell is built.
     - not built yet; pending row ``sg13g2:liberty:sg13g2_xor2_1/tt_1p20V_25C/present``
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
     - The budget counts two added load points per cell. A run that would pass 14,000 table points stops and fails, naming the cell. The transient step is set from the stop time so that the per-point time holds.
     - ``tests/test_refine.py::test_count_ceiling``, ``tests/test_characterize.py::test_ceiling_below_count_fails_naming_cell`` and the CI run on 2 cores, which prints the count (1,238 table points)
   * - R10
     - Playback was judged only where interpolation was already exact (middle cells, last intervals), and never at the fixture's own load of 2.2 to 8.6 fF in the first load interval, where the largest errors remain.
     - moderate
     - Playback points include the fixture's own load at two slews and a point one third into the first load interval.
     - not built yet; pending rows ``opal-drift:ecsm`` and ``opal-drift:fixture``, with which the playback gate comes
   * - R11
     - The ``sg13g2_nand3b_1`` netlist fault ran twice, once in a pytest copy and once as a signoff fault entry, each with its own cache.
     - moderate
     - Each planted fault is a signoff ``[[fault]]`` entry and runs once per CI run. pytest covers the diff on small written cases, and the budget counts the fault entries.
     - not built yet; pending row ``opal-drift:drift``
   * - R12
     - The supply steps and the VDD sweep went past the 1.5 V drain-source limit of the low-voltage models at tt_1p50V_25C (to 1.65 V) and ff_1p65V_m40C (to 1.815 V). S, alpha and VT there would have been extrapolations reported as measurements.
     - moderate
     - The sensitivity study runs only where VDD(1+h) is at most 1.5 V, and the sweep ends at 1.5 V. Those two corners are reported as outside the models' range.
     - not built yet; pending row ``opal-drift:sensitivity``
   * - R13
     - Load independence was measured with the extra load on one stage only. On the last copy, S stayed at -2.026 for every load, a check that cannot fail. On the cell under test, S spread by 11 % because the stages were loaded unequally. The supply-sensitivity paper adds the load to every stage (1 % spread).
     - moderate
     - The capacitor is added to every stage of the fixture, and the delay of the cell under test is printed at each load.
     - not built yet; pending row ``opal-drift:sensitivity``
   * - R14
     - OpenSTA prints Warning 1140 when two per-cell files carry the same library name.
     - moderate
     - Each file's library is named after its cell and corner (``sg13g2_inv_1_tt_1p20V_25C``).
     - ``tests/test_liberty.py::test_library_names_differ`` and signoff's ``liberty`` check
   * - D1
     - Drift compares tables at their index points, but the refined grid of each side depends on its own centre verdicts, and the plan says nothing about tables whose indices differ. Changing ``reltol`` from 1e-3 to 1e-4 moved the ``sg13g2_inv_1`` centre delay at 57.6 ps and 12.2 fF by 0.00004 ps and its interpolation error by about 0.0003 ps at most, so ``reltol`` alone flips a verdict only for a centre that close to its bound. ``method=gear`` moved the centre delay error by 0.0045 ps and a grid point by 0.024 ps, and a changed corner or netlist moves the centre errors themselves, so the two grids can differ.
     - moderate
     - Both configurations are characterised on one common grid, the union of the points that refinement adds on either side. Supplied Liberty directories whose indices differ on any arc are an error naming the arc.
     - not built yet; pending row ``opal-drift:drift:common-grid``
   * - D2
     - Ranking by relative drift puts harmless arcs above the worst one. 0.1 to 0.4 ps is a 300 % drift at 0.6 of its tolerance, while 100 to 150 ps is 50 % at 50 times its tolerance and is the only arc out. A zero reference gives an infinite relative drift and goes first. A change of sense, ``when``, function, related pin or timing type has no numeric drift and so no rank.
     - serious
     - Arcs are ranked by their largest drift over the tolerance at that point and quantity. Structural changes and arcs present on one side only come first. Ties are broken by absolute drift, then by name, and the ranking tests use unequal inputs in both orders.
     - not built yet; pending row ``opal-drift:drift:ranking``
   * - D3
     - A default group's ECSM waveform contradicts its own slew table where the slowest states for delay and slew differ. On ``sg13g2_xor2_1`` A to X falling at 18.6 ps and 23.4 fF, the B=0 state (A falling) has the larger delay (147.8 ps against 137.9 ps) and the B=1 state (A rising) the larger slew (151.0 ps against 85.4 ps). The default waveform's 20 to 80 % span is then 85.4 ps while its slew table holds 151.0 ps. The slowest delay state changes to B=1 between 26.0 and 28.9 fF.
     - serious
     - The default group carries the waveform of the state with the largest slew, shifted in time so that its 50 % crossing equals the largest delay. Default groups are included in playback, with that state's transistor-level driver as the reference.
     - not built yet; pending rows ``opal-drift:ecsm:default-waveform`` and ``sg13g2:liberty:sg13g2_xor2_1/tt_1p20V_25C/present``
   * - D4
     - The planted fault that scales an ECSM time axis by 1000 can count as caught without any comparison. Planted in the writer ahead of its consistency check, it trips the check on the 20 to 80 % span, and the drift command exits non-zero before it compares anything.
     - serious
     - Writer faults are planted after the writer's consistency check, in the written library that drift reads. A fault counts as caught only when the finished drift report names the patched arc and quantity as out of tolerance, and the ``[[fault]]`` entry's expected output is that report line.
     - not built yet; pending row ``opal-drift:drift:fault-after-check``

The first set of cases also found no fault in the ramp and threshold definitions (the kit's ``sg13g2_inv_1`` tables were reproduced with a median error of 3 % in delay and 4 % in slew), the count of 82 arc, state and edge sets, the convergence of refinement within four points on ``sg13g2_inv_1`` and ``sg13g2_buf_8``, OpenSTA reading ECSM groups and per-table index overrides without a warning, the closed form of the supply-sensitivity paper following from its assumption, and the time per table point.

Runs behind the figures
-----------------------

Rows D1 and D3 rest on scratch ngspice 45 runs made outside the repository, and row D2 on a few lines of Python arithmetic. Row D4 follows from the plan's text alone and has no run.

Every deck loads ``.lib cornerMOSlv.lib mos_tt`` once, contains the kit's subcircuit unchanged with its own pin order, and sweeps its points with ``alterparam`` and ``reset``. The related pin is driven by a straight ramp that starts at 50 ps and makes its full swing in slew/0.6, the output carries a lumped capacitor, VDD is 1.2 V and the temperature 25 C. ngspice runs with ``-b``, ``set num_threads=1``, ``PDK=ihp-sg13g2`` and the kit's ``.spiceinit`` beside the deck. The ``tran`` step is a 500th of the stop time (0.5 ns for ``sg13g2_inv_1``, 1 ns for ``sg13g2_xor2_1``), as in the plan's decks. Delay is taken from the input's 50 % crossing to the output's, slew from 20 to 80 %.

The ``sg13g2_inv_1`` decks simulate the four corners of the first grid cell (slew 18.6 and 96.6 ps, load 1 and 23.4 fF) and its centre (57.6 ps, 12.2 fF). The centre error is the centre's value less the mean of the four corners, which is bilinear interpolation at the midpoint.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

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

Drift
=====

``opal-drift diff --reference SPEC --candidate SPEC`` tells which timing arcs moved between two configurations, by how much, worst first. It is the job a library team runs after a kit model drop, a change of ngspice options or an added corner.

Configurations
--------------

A configuration is one of:

===============================  ==========================================================================
``lib=FOLDER``                   a folder of written per-cell Liberty files, read as they are
``default``                      the project's characterisation at ``--corner``, with its own options
``reltol=V``, ``method=M``       the same with these ngspice options in place of the project's
``corner=NAME``                  the same at another corner of ``config/corners.toml``
``netlist=PATCH``                the same on a copy of the staged cell netlists with a unified diff applied
===============================  ==========================================================================

Keys may be joined with commas (``corner=ss_1p08V_125C,reltol=1e-3``); ``lib=`` stands alone. An unknown key, a corner that the table lacks, a missing folder or patch, an empty folder, a garbled file and an unknown cell each stop the command with a message before anything is simulated.

A netlist patch is applied with ``patch -p1`` in a folder that holds one file ``CELL.sp`` for each chosen cell, the cell's subcircuit and every one it calls, as the kit's netlist gives them, so its paths read ``a/CELL.sp`` and ``b/CELL.sp``. It is tried first with ``--dry-run``, and a patch that does not apply, or names a cell whose file is not there, fails before any simulation, with the patch named, and writes nothing. The kit's netlist is never touched.

Both simulated sides run in one invocation, one after the other, each through its own runner of the same number of ngspice jobs, over one cache and one ngspice. A simulated side is characterised as the characterisation measures it: truth table, refinement, tables, ECSM waveforms and pin capacitances, but no playback and no timed path, which are gates of the release, not of drift. Its files are written under ``build/diff/SIDE/CORNER/``.

One common grid
---------------

Refinement adds points where a centre misses, so two configurations can refine to different grids (design review D1). Each simulated side records the grid it refined for every cell and output edge (``characterize.json``). Where a simulated side's grid is not the union of both sides' grids, the simulated sides are characterised again with the union as a fixed grid, on which refinement adds nothing; points already simulated come from the cache. A supplied side is never simulated, so its own points are the ones compared. Two supplied folders are compared only where every table has the same index, and a pair whose indices differ stops the command, naming the group and table.

A group that a supplied reference leaves out, and that a pending row leaves out at that corner, is not compared, and the report names it. The committed library leaves out groups that playback or the timed paths missed, while a simulated side writes every group it measured. A group that the candidate lacks always counts.

Tolerances and ranking
----------------------

========================================  ================================================================
figure                                    out of tolerance when
========================================  ================================================================
delay or slew at any common index point   it moves more than 1 % of the reference or 0.5 ps, whichever is larger
ECSM crossing time at any voltage level   it moves more than 1 % of the reference waveform's 10 to 90 % span or 0.5 ps
``timing_sense``, ``timing_type``,        any change
``function``, the ECSM levels as shares
of the file's ``nom_voltage``
a group on one side only                  always
========================================  ================================================================

A group's figure of each quantity is its worst point, as a share of the tolerance at that point. Groups are ranked by that share (design review D2): changes of structure and one-sided groups first, then the largest share, then the largest drift, then the name. A relative drift would put 0.1 to 0.4 ps, a 300 % drift at 0.6 of its tolerance, above 100 to 150 ps, at 50 times it.

The report prints the table worst first (group, quantity, where in slew and load, reference, candidate, drift, tolerance, share), writes every row to ``build/reports/drift_CANDIDATE.csv``, and prints a line for every group and quantity out of tolerance and, last, the worst (``drift worst: GROUP QUANTITY``). ``--check`` exits 1 when any is out of tolerance. A value that is not a number fails the read. For a netlist candidate the report also states which groups each changed device touches, read from the patched copy before anything is simulated: the groups whose output transition passes through its channel on every path (an nMOS that every nMOS path from the output to ground crosses carries every falling transition), and the groups whose switching input is its gate, which sets their switching threshold. Every flagged group outside that set is named as a finding.

``make check`` ends with the drift of the library just written against the committed one (``make drift``).

Planted faults
--------------

Four planted faults guard the drift check, each a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug, and each a ``[[fault]]`` entry in ``signoff/sg13g2.toml``. signoff's ``faults`` check applies each in a copy of the project and its build, and the entry counts only when the command, which passes on a clean copy, fails on the planted one and prints the entry's line.

The three writer faults patch ``opaldrift/liberty.py`` after the writer's consistency check, so a library is written (design review D4). Their command, ``make drift-check CELLS=CELL``, characterises the cell again from the cache with the copy's own code and compares it with the committed library. A fault is caught only when the finished report names the patched group and quantity:

- ``a221oi_rise_fall_swap.patch`` writes the rise delay table of one ``sg13g2_a221oi_1`` group as ``cell_fall`` and its fall table as ``cell_rise``. The group is the one whose rise and fall delays differ most at a grid point that both hold, by ``opaldrift.drift.most_different`` on the committed library: A2 to Y with A1 and B1 high, by 1451.8 ps, and a test keeps the patch on that group.
- ``ecsm_time_scale.patch`` writes the ECSM crossing times of ``sg13g2_buf_8`` A to X falling 1000 times too large.
- ``inverted_sense.patch`` writes the ``timing_sense`` of ``sg13g2_nand3b_1`` A_N to Y as ``negative_unate``.

The netlist fault, ``nand3b_long_channel.patch``, doubles the channel length of XN2, the middle nMOS of ``sg13g2_nand3b_1``'s pull-down stack, whose gate is B. Its entry's build step copies the patch to ``build/candidate.patch``, and its command, ``make drift-netlist CELLS=sg13g2_nand3b_1``, simulates the kit netlist and the patched copy in one run; on a clean copy both sides are the kit netlist.

Worked examples
---------------

The runs below used the cache of the CI run at commit 24af6ca for the typical corner, on 4 cores (``--jobs 4 --ceiling 20000``), with the code of commit 1ee98a8.

``opal-drift diff --reference default --candidate reltol=1e-3`` compares ngspice's ``reltol`` of 1e-3 with the project's 1e-4 over the CI library. The ``sg13g2_nand2_1`` fall grids differed, so both sides were characterised again on their union. No group of the 101 compared moved out of tolerance. The largest shares were 0.99, on ``sg13g2_a221oi_1`` C1 to Y rising with A1 high (its slew moved from 141.067 ps to 142.464 ps at 640.8 ps and 1 fF, with a tolerance of 1.411 ps) and on the 5 % crossing of ``sg13g2_mux2_1``'s default A1 to X rising group (a drift of 3.936 ps with a tolerance of 3.982 ps). ``reltol=1e-3`` took 92.8 accepted time points a table point against 168.6, over 13,055 points.

The four planted faults, each in its own clone at commit 1ee98a8 with its patch applied, flagged these lines, all with exit status 1:

====================================  ====================================================================================
fault                                 flagged
====================================  ====================================================================================
``a221oi_rise_fall_swap``             A2 to Y with A1 and B1 high, rise and fall delay at 18.6 ps and 1 fF, 57.77 and 136.82 times the tolerance (the rise delay 123.341 ps read as 52.083 ps); no other group
``ecsm_time_scale``                   ``sg13g2_buf_8`` A to X falling, ECSM: 410,708.67 times the tolerance, the 5 % crossing at 640.8 ps and 1 fF read 215,731 ps in place of 215.731 ps
``inverted_sense``                    ``sg13g2_nand3b_1`` A_N to Y, ``timing_sense`` positive_unate against negative_unate on both edges
``nand3b_long_channel``               five of six groups, topped by B to Y rising, delay from 177.854 ps to 281.367 ps at 2507.4 ps and 1 fF (58.20 times the tolerance)
====================================  ====================================================================================

The long channel touches four groups of ``sg13g2_nand3b_1``: the three falling ones, whose transitions pass through XN2, and B to Y rising, whose input is its gate. Four of the five flagged groups are among them. The fifth, C to Y rising (ECSM crossings 9.90 times the tolerance, delay 8.99 times at 2507.4 ps), is printed as a finding. At the slowest input slew the fault moves the switching point of B: B to Y falling becomes faster, from 294.603 ps to 133.948 ps, while B to Y rising becomes slower, and the fast edges through the stack become slower (C to Y falling, from 61.410 ps to 67.932 ps at 18.6 ps and 1 fF). Why the long device moves B's threshold that way was not run down.

``opal-drift diff --reference default --candidate corner=ss_1p08V_125C`` compares the slow corner with the typical one over the CI library. Nine cell edges refined to different grids, so both sides were characterised again on their union: the slow side took 12,511 table points (2,004,813 accepted time points) on its own grids and 13,207 (2,157,615) on the union, in a run on 2 cores that read its first pass from the cache of an earlier run of the same command. Every one of the 101 groups compared is out of tolerance in delay and slew, and the 99 that carry waveforms in their ECSM crossings. At each group's worst point the slow corner's delay is a median 1.65 times the typical one's, and so is its slew. The report is topped by ECSM crossings, because a slow input into a small load has a short 10 to 90 % span and so the 0.5 ps floor as its tolerance: the 5 % crossing of ``sg13g2_mux2_1`` S to X falling with A0 high and A1 low, at 2507.4 ps and 3.8 fF, moved from 460.772 ps to 676.103 ps, 429.91 times its tolerance of 0.501 ps. The largest delay share is ``sg13g2_nand2_1`` A to Y rising at 2507.4 ps and 1 fF, from 112.984 ps to 203.577 ps (80.18 times).

Measurement method
==================

Each cell is characterised on the kit's transistor netlist (``sg13g2_stdcell.spice``, unextracted) with the PSP models of ``cornerMOSlv.lib``, so that the written tables describe the same circuit that signoff simulates again. The tables follow Liberty's own definitions, and OpenSTA reads them as they were measured.

Corners
-------

Corners are listed in ``config/corners.toml``. Each names its section of ``cornerMOSlv.lib``, its supply and temperature, and the shipped Liberty of the same conditions, from which the header is read. CI characterises ``tt_1p20V_25C`` only.

Shipped header
--------------

The header of the matching shipped Liberty is read with liberty-parser. It supplies the units, the delay and slew thresholds, ``slew_derate_from_library`` and each cell's own slew and load indices (``sg13g2_buf_8`` runs to 2.4 pF). Table values are never read. A missing or unreadable attribute stops the run with the file and attribute named.

============================  =====================
header item                   ``typ_1p20V_25C``
============================  =====================
time, capacitance units       1 ns, 1 pF
delay thresholds              50 % in, 50 % out
slew thresholds               20 % and 80 %
``slew_derate_from_library``  1
============================  =====================

Stimulus and load
-----------------

The related pin is driven by a straight ramp whose 20 to 80 % time equals the slew index, so the full swing takes slew/0.6. The output carries one lumped capacitor equal to the load index (``total_output_net_capacitance``). Side inputs are tied to the rails at the arc's side state. Delay runs from the input's 50 % crossing to the output's, and slew from the output's 20 % to its 80 % crossing. The ECSM levels (5 to 95 %) are measured at every point as well, but they are not written yet.

Side states and timing sense come from the cell's function by Boolean difference. Before any arc runs, a DC run over every input vector must give each output within 10 % of the rail that the function names. An output that moves the other way than its sense never crosses its level, so its measure fails and the run stops.

Decks
-----

Every deck is rendered from a Jinja2 template in ``decks/``. A deck loads the models once and sweeps its points in a ``.control`` block with ``alterparam``, ``reset`` and ``tran``.

Each point is simulated twice. A pilot run finds roughly where the output crosses its levels, and a measured run with a bounded time step gives the point's values. The pilot lasts the input ramp plus 200 ps plus the time a 20 kohm driver would take to charge the point's own load, which is longer than any built cell needs. Its largest step is a 200th of its length. A pilot whose output has not crossed 5 % and 95 % of the swing is run again with twice the length, at most three times.

The largest time step of the measured run is a 25th of the shorter of the point's input slew and its output slew. The output slew is taken from the pilot, and after the run it is checked against the run's own slew. When the step is more than twice its share of that slew, the run is repeated with the step set from its own slew. The measured run lasts until the pilot's last crossing plus the pilot's 5 to 95 % span, and a run whose levels have not all been crossed is repeated with twice the length and the same step. Both the input and the output edge set the step, because the delay also depends on how finely the input ramp is followed. With the output slew alone, ``sg13g2_inv_1`` fall at 18.6 ps and 108 fF measured 0.8 % short against a fixed 0.1 ps step.

Nothing in a point's runs comes from another point, so a point measures the same whichever points share its deck. The step is the one constant ``steps_per_slew`` in ``arc.sp.j2``. A point that still fails after its retries fails its deck, and ``opal-drift characterize`` then exits 1 and writes nothing for that cell.

============  ==============================================================
template      purpose
============  ==============================================================
truth.sp.j2   DC truth table of a cell
arc.sp.j2     one arc, side state and edge over a list of slew and load points
pincap.sp.j2  input charge over the swing, for each pin and edge
============  ==============================================================

Grid refinement
---------------

Tables are first measured on the shipped grid. The centre of every grid cell is then simulated and compared with bilinear interpolation of the table, which is how OpenSTA reads between points. A centre misses when its delay or slew is off by more than 5 % or 2 ps, whichever is larger. For a centre that misses, the four midpoints of the cell's edges are simulated as well. The axis whose edge midpoints miss more gains the centre's coordinate, because a centre's error is the sum of both axes' errors. The new points and centres are simulated, and the loop runs until every centre passes. Each axis gains at most four points. An arc that still misses is left out of the written library and printed as a pending row with its measured error. The shipped grid always stays a subset of the written one.

The run counts the table points it needs, cached or not, and stops with the cell named once the count would pass its ceiling (14,000 for CI). Nothing in the run is limited by seconds.

Pin capacitance
---------------

The capacitance of an input is the charge drawn from its ramp source over the swing, divided by VDD, with the other inputs at the pin's first sensitising state and the output loaded by the first load index. This charge includes the Miller charge of the switching output. ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``.

Runs and cache
--------------

A pool of workers runs the decks, one single-threaded ngspice in its own folder under ``build/runs/`` with the kit's ``.spiceinit`` beside it. A result is cached in ``build/cache/`` under the SHA-256 of the deck text, together with a checksum of its own. The deck's first lines hold the ngspice version and the SHA-256 of every file of the kit's model and OSDI folders, the staged netlist and the ``.spiceinit``, so a kit drop or an ngspice update misses the cache. An entry that fails its checksum is run again, and a failed run is never cached.

Liberty output
--------------

Each cell and corner is written as its own library, named ``CELL_CORNER`` (for example ``sg13g2_inv_1_tt_1p20V_25C``), because OpenSTA warns when two files share a library name. The header repeats the shipped units, thresholds and derate, and adds ``voltage_map`` entries for VDD and VSS. Every pin names its ``related_power_pin`` and ``related_ground_pin``. Cell area is the width times the height of the cell's LEF macro. Each table carries its own ``index_1`` and ``index_2``, so that refined grids need no extra template.

No SPEF is written, because every netlist the project simulates is the kit's unextracted one.

Checks
------

``opal-drift check`` reads the written files back with liberty-parser and runs two checks of the project's own.

* The unseen-point gate judges every written table at points that refinement never simulated. Their slews lie one third into every slew interval of the written table and two thirds into the last one, and their loads likewise, so a table of 8 slews and 10 loads is judged at 80 points. Refinement only halves intervals, so every point it simulates is a dyadic fraction of a shipped interval. The gate fails before it simulates anything if one of its points lies within a millionth of such a fraction, or if the written grid lacks a shipped point. Each point is simulated afresh, and the gate fails when any delay or slew read from the table by bilinear interpolation is off by more than 5 % or 2 ps, whichever is larger. It also fails when a built cell has neither a written file nor a pending row that leaves it out, and when a written index cannot be read. The centres of the grid cells stay refinement's own criterion and are not judged again.
* The pending rule fails when ``signoff/pending`` holds a row that names an accuracy gate: signoff's ``arcs`` or ``reference`` checks, or the project's unseen-point, playback or timed-path gates.

signoff then reads every file with OpenSTA and Yosys, checks the logic, simulates delays and slews at grid points, between points and at sharp bends, compares pin capacitances roughly, and takes the median error against the kit's shipped tables.

Results
-------

The figures below come from ``.ci/run`` (``make check``) on a clean clone of commit c1f000b, on two cores (``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - made by
   * - kit median error, ``tt_1p20V_25C``, three cells
     - 5.16 %
     - signoff ``reference``
   * - worst centre error of the written tables
     - 0.90 of its bound (``sg13g2_buf_8`` A to X rise, 951.9 ps, 47.55 fF)
     - ``opal-drift check``
   * - signoff ``arcs`` items
     - 36 of 36 passed
     - signoff ``arcs``
   * - table points of the CI library
     - 1,238
     - ``opal-drift characterize``

The median errors per cell and table below were computed from signoff's ``models/reference.tt_1p20V_25C.csv`` of the same run, as the absolute difference over the kit's value. They cover every point of the written grids, refined points included.

.. list-table::
   :header-rows: 1

   * - cell
     - ``cell_rise``
     - ``cell_fall``
     - ``rise_transition``
     - ``fall_transition``
   * - ``sg13g2_inv_1``
     - 5.3 %
     - 6.3 %
     - 5.1 %
     - 7.7 %
   * - ``sg13g2_nand2_1``
     - 5.2 %
     - 3.6 %
     - 5.3 %
     - 3.8 %
   * - ``sg13g2_buf_8``
     - 6.0 %
     - 7.8 %
     - 2.2 %
     - 4.7 %

Input pin capacitances of the same run stand beside the kit's shipped values below. The kit's values were read for this comparison only and are never written. The project's values are higher because the charge over the swing contains the Miller charge of the full output swing into the first load index, and the quasi-static second calculation below gives the same charge. signoff compares pin capacitance within a factor of 1.35 of its own charge measurement, and every item passed.

.. list-table::
   :header-rows: 1

   * - pin
     - rise (fF)
     - fall (fF)
     - kit rise (fF)
     - kit fall (fF)
   * - ``sg13g2_inv_1`` A
     - 3.748
     - 3.750
     - 2.919
     - 2.816
   * - ``sg13g2_nand2_1`` A
     - 3.749
     - 3.749
     - 2.928
     - 2.844
   * - ``sg13g2_nand2_1`` B
     - 3.692
     - 3.607
     - 3.096
     - 2.860
   * - ``sg13g2_buf_8`` A
     - 9.686
     - 9.694
     - 8.709
     - 8.423

Second calculations in the tests compare one point of each kind of figure with an independent run, and the tests bound the difference. The figures quoted here are from a run of those tests on the same code as commit c1f000b.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - difference seen
     - test bound
   * - ``sg13g2_inv_1`` delay and slew at 96.6 ps and 23.4 fF, both edges
     - fixed 0.05 ps step, trapezoidal integration, crossings found in Python (``tests/test_simulation.py``)
     - 0.003 % at most
     - 1 % or 0.3 ps
   * - ``sg13g2_inv_1`` pin capacitance, both edges (3.75 fF)
     - quasi-static charge, integrated from AC analyses over the input bias (``tests/test_simulation.py``)
     - 0.04 %
     - 0.5 %
   * - delay and slew between grid points of a written table
     - OpenSTA's own lookup (``report_dcalc``) against the project's bilinear interpolation (``tests/test_characterize.py``)
     - 3e-6
     - 0.1 %

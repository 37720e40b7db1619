Measurement method
==================

Each cell is characterised on the kit's transistor netlist (``sg13g2_stdcell.spice``, unextracted) with the PSP models of ``cornerMOSlv.lib``, so that the written tables describe the same circuit that signoff simulates again. The tables follow Liberty's own definitions, and OpenSTA reads them as they were measured.

Corners
-------

Corners are listed in ``config/corners.toml``. Each names its section of ``cornerMOSlv.lib``, its supply and temperature, and the shipped Liberty of the same conditions, from which the header is read. The kit ships no Liberty for its skewed corners, so sf_1p20V_25C and fs_1p20V_25C take the header, units, thresholds and index grids of ``typ_1p20V_25C``, and signoff claims no kit median for them (``unlike_kit``). tt_1p50V_25C and ff_1p65V_m40C are characterised at the kit's own shipped conditions, although 1.65 V passes the 1.5 V that ``cornerMOSlv.lib`` gives as the largest drain-source voltage of its devices. A corner name that the table lacks, or a shipped Liberty that the kit lacks, stops the run before anything is written, with the known corners or the shipped files listed.

CI characterises ``tt_1p20V_25C`` only. ``make corners`` characterises and checks every corner of the release with the same method and gates, and runs signoff on all eight with ``signoff/sg13g2_corners.toml``. A cell or group that misses a gate is left out of that corner's library and listed by name, as at the typical corner, and nothing is copied from another corner. The count ceilings of the characterisation and of the unseen-point gate follow from each corner's grids and cells (section Grid refinement), and the playback ceiling is the same at every corner. The slow and high-supply corners refine more: 13,004 table points at ss_1p08V_125C against 15,609 at tt_1p50V_25C. The figures of every corner are in ``results/corners.rst``, and one small sample of each corner's written files in ``results/corners/``.

A corner whose library as a whole misses a gate is left out of the release, with its reason in ``config/corners.toml`` (``left_out``) and a row ``opal-drift:left-out-corner:CORNER`` on the pending list. At ff_1p65V_m40C the tables of ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` run 12 % slow against their own fixture chains, in OpenSTA and walked alike, so the nand2 group that the adder's carry path needs is left out and the carry path cannot be timed. That corner is left out. ``make corners`` still characterises it, because signoff's locked corner list holds its library and signoff's ``liberty`` and ``reference`` checks cannot run for any corner while one corner has no file, but it does not run the corner's own checks, which it misses.

A driven group of a three-state output is also judged at every grid point at the load that OpenSTA sums, its load index plus the output's written capacitance, in the unseen-point runs (see Checks). A run there has exactly the index as its capacitor, which is the circuit that signoff simulates at that grid point, so a group that would miss signoff's ``arcs`` item at the summed load is found and left out by the project itself. At tt_1p20V_25C signoff's own run of the enable rise at 2196.3 ps into 5.499 fF, A high and Z starting at 0 V, gives a delay of -21.76 ps and a slew of 311.2 ps, where a fixed 0.2 ps step run of the same circuit gives -3.81 and 292.58 ps and the table at the summed load -3.99 and 292.70 ps. Each such item stands open on a 'tool:' row whose reason starts with "tool: signoff's ngspice", which ``opal-drift convention`` prints as open rather than failed, and ``tests/test_corners.py::test_slow_enable_rise_where_signoff_differs_matches_a_fine_step_run`` stands in for it.

Pads
----

The pads ``sg13g2_IOPadOut4mA`` (``c2p`` in, ``pad`` out, function ``c2p``) and ``sg13g2_IOPadIn`` (``pad`` in, ``p2c`` out, function ``pad``) are characterised at typ_1p2V_3p3V_25C by the method of the cells, on the kit's ``sg13g2_io.spi`` netlist. Their entries in ``config/cells.toml`` name their library (``sg13g2_io``) and, under ``supplies``, the power and ground pin of each signal pin. An io corner in ``config/corners.toml`` names the pad ring's supply (``vddio``), and its decks load the sections of ``cornerMOShv.lib``, ``cornerRES.lib`` and ``cornerDIO.lib`` that go with its MOS section, because the pads hold thick-oxide devices, ``rppd`` resistors and antenna diodes.

=================  ======================  ===============  ===============
MOS section        ``cornerMOShv.lib``     ``cornerRES.lib``  ``cornerDIO.lib``
=================  ======================  ===============  ===============
``mos_tt``         ``mos_tt``              ``res_typ``      ``dio_tt``
``mos_ss``         ``mos_ss``              ``res_wcs``      ``dio_ss``
``mos_ff``         ``mos_ff``              ``res_bcs``      ``dio_ff``
=================  ======================  ===============  ===============

Each signal pin swings between its own supply pins: ``c2p`` and ``p2c`` between ``vss`` and ``vdd`` (1.2 V), ``pad`` between ``iovss`` and ``iovdd`` (3.3 V). Every threshold is taken on the pin's own swing, so a delay of the output pad runs from ``c2p`` crossing 0.6 V to ``pad`` crossing 1.65 V, and the truth check reads each output within 10 % of its own rails, on either side of each rail. The io header's slew thresholds are 10 and 90 %, so a ramp takes its slew index over 0.8 and the slew is measured from 10 to 90 % of the swing. The pin capacitance is the charge drawn over the pin's own swing. The written ``pad`` pin of ``sg13g2_IOPadIn`` is 0.110 pF against the kit's 0.221 pF, while ``c2p`` of the output pad agrees with the kit (39.34 against 39.22 fF), and signoff's own charge measurement on the same netlist gives 0.111 pF. No run here explains the kit's figure, and no check compares a pin capacitance with the kit.

The kit's ``rppd`` resistors name their body ``sub!``, which ngspice takes as a node of each subcircuit instance, so ``sg13g2_IOPadIn`` fails its operating point with a singular matrix at ``xdut.xleveldown.xsecondprot.sub!``. A staged pad therefore declares ``.global sub!``, and every pad deck ties it to ``iovss``.

The kit's antenna diode ``dantenna`` stalls every pad transient in ngspice 45. Its area and perimeter models carry a soft breakdown (``nbv`` of 48.9 and 112.1) whose matched breakdown voltage comes out below zero, so ngspice's piecewise diode enters its breakdown branch at the very edge of its forward branch, at -3 n Vt, and the current steps there by two orders of magnitude. A DC sweep of the ``dantenna`` of a clamp gate (0.64 by 0.48 um) gives -0.21 pA at 70 mV of reverse bias and -35 pA at 80 mV. The models' transit time of 700 ns turns that step into a step of charge, and no time step resolves it: a lone such diode driven through 1 kohm stops with "timestep too small" at 1.357 ns, and every edge of both pads either stops so or crawls on at steps near 1e-15 s. No simulator setting changed this, because the step lies in the model equations. Gear integration, backward Euler, ``gmin`` of 1e-10 and 1e-9, ``rshunt`` of 1e9 and 1e12, ``reltol`` of 1e-3, ``abstol`` of 1e-9 with ``vntol`` of 1e-4, ``chgtol`` of 1e-11, ``itl4`` of 200, ``xmu`` of 0.3 and the default ``trtol`` all stalled the output pad's rise at 1.146 to 1.149 ns. These runs were made outside the repository on a copy of the kit's pad netlist. The lone diode runs to its end once either the transit time or the breakdown parameters are taken out of its area and perimeter models, in the same kind of run.

The staged pads therefore call ``dantenna_notransit``, a copy of ``dantenna`` built from the kit's ``diodes.lib`` at staging time, whose ``darea`` and ``dperim`` models have their transit time set to zero and every other parameter as the kit gives it. ``dcorner``, which has no transit time, and ``dpantenna``, whose transit time is 1 ps, stay the kit's own. A transit time shapes only a forward-biased junction, and these diodes sit in reverse between the pad and the rails. The effect of the change was measured at every grid point of both pads on the project's own arc decks, one point a deck, once with the copy and once with every call changed back to the kit's ``dantenna``, each run bounded to 20,000 written time points (``stop after``). Every grid point was run with the copy, and 146 with the kit's models: all of the input pad, every output-pad rise point and six output-pad fall points, because the kit's output-pad fall crawls at about 5 ps of simulated time for 20,000 points. No kit run reached its end. They reached the output's 50 % crossing at 45 points (the input pad's fall at 38, the output pad's rise into 1 pF at 7), and the 10 and 90 % crossings together at 19, all on the input pad's fall. At those points the copy moved the delay by at most 0.35 ps (0.084 %, 0.331 ps of 393 ps at 0.12 ns into 2 fF) and the slew by at most 0.055 ps (0.05 %), and no crossing that both runs reached moved by more than 0.39 ps. The kit's runs were the later ones at every point. The kit's output-pad rise stopped with "timestep too small" at the clamp gate's diode (``d.xdut.xnclamp.xdgate.d1#internal``) between 1.46 and 4.23 ns, once the output had reached 5 to 60 % of its swing, the input pad's rise stopped before its output moved, and its fall stopped with the output between 80 and 20 % of its swing at its heavier loads. These runs were made outside the repository on the decks of commit b6bda82. ``tests/test_pads.py`` repeats one of the points: the input pad's fall from a pad ramp of 125 ps into 24 fF crosses 50 % of ``p2c`` at 498.73 ps with the kit's diode and at 498.37 ps with the copy. The shift lies in the kit's runs near their stall rather than in the transit time: a third variant whose diodes keep the kit's transit time but lose the breakdown parameters gave 498.376 ps on that deck, and at 11 points over both pads and both edges it agreed with the copy within 0.005 ps in delay and 0.01 ps in slew, in runs outside the repository on the decks of commit b6bda82. signoff simulates the same staged netlist, handed to it by ``netlist = "build/netlist/{corner}/{cell}.sp"`` in ``signoff/sg13g2_io.toml`` with the ``sub!`` tie as its ``fixture``, and the header comment of every written pad names the change.

A ``p2c`` output drives core cells of a few femtofarads, below the kit's first ``p2c`` index of 24 fF, so the input pad's load axis gains a first index of 2 fF (``added_loads`` in the cell table), below the 3.75 fF that the written ``sg13g2_inv_1`` gives its input. The kit's grid stays a subset of the written one.

A written pad carries a ``voltage_map`` and a ``pg_pin`` for each of ``vdd``, ``vss``, ``iovdd`` and ``iovss``, each pin's ``related_power_pin`` and ``related_ground_pin``, ``pad_cell`` and, on its ``pad`` pin, ``is_pad``. Its ECSM levels are shares of the output's own swing.

The unseen-point gate and its ECSM crossings judge the pads as they judge the cells. signoff's ``reference`` check compares no pad with the kit, because it looks for the cells' Liberty at tt, 1.2 V and 25 C, so ``opal-drift check`` compares every written delay and slew with the kit's ``sg13g2_io`` tables at the kit's own grid points and fails above a median error of 25 %. The pending row ``opal-drift:signoff-reference:sg13g2_io`` records signoff's side of this. A pad is no cell that a synthesised design maps onto, so the mapping gate is not run at the io corner, and signoff's ``liberty`` check has Yosys read each pad. Pad playback and the timed path through pads are not built yet, and stand on the pending list as ``opal-drift:playback:pads`` and ``opal-drift:timed-paths:pads``.

The power pads, ``sg13g2_IOPadAnalog``, the corner cell and the fillers hold no logic, so they are not characterised. The other eight pads and the five other io corners stand on the pending list as ``opal-drift:release:sg13g2_io/NAME``.

The input pad's rise is left out. Its delay falls from 13.8 ps at a 1.2 ns slew to -305.7 ps at 2.4 ns into 240 fF, because the pad's level shifter switches near 0.6 V while the delay is taken at 1.65 V, so the delay passes through zero inside that interval, where the bound is 2 ps. Refinement judges the centre of each grid cell, which passed, while the unseen point one third into the interval along the 240 fF line missed by 1.004 times its bound (-92.68 ps in the table against -88.25 ps in ngspice, and -88.25 ps again with a fixed 1 ps step). The group stands on the pending list with that figure (design review P6).

Shipped header
--------------

The header of the matching shipped Liberty is read with liberty-parser. It supplies the units, the delay and slew thresholds, ``slew_derate_from_library`` and each cell's own slew and load indices (``sg13g2_buf_8`` runs to 2.4 pF). Table values are never read. A missing or unreadable attribute stops the run with the file and attribute named.

============================  =====================  ===========================
header item                   ``typ_1p20V_25C``      ``sg13g2_io`` ``typ_1p2V_3p3V_25C``
============================  =====================  ===========================
time, capacitance units       1 ns, 1 pF             1 ns, 1 pF
delay thresholds              50 % in, 50 % out      50 % in, 50 % out
slew thresholds               20 % and 80 %          10 % and 90 %
``slew_derate_from_library``  1                      1
============================  =====================  ===========================

Stimulus and load
-----------------

The related pin is driven by a straight ramp whose time between the header's slew thresholds, divided by its derate, equals the slew index, so the full swing takes slew/0.6 for the cells and slew/0.8 for the pads. The output carries one lumped capacitor equal to the load index (``total_output_net_capacitance``). Side inputs are tied to the rails at the arc's side state. Delay runs from the input's 50 % crossing to the output's, and slew between the output's crossings of the header's slew thresholds (20 and 80 % for the cells). The output's crossings of 5, 10, 20 and every tenth up to 90, and 95 % of the swing are measured at every point as well, for the ECSM waveforms.

Before any arc runs, a DC run over every input vector must give each output within 10 % of the rail that the function names. A three-state output is tied to mid-rail through 1 Mohm in this run, and it must sit within 10 % of mid-rail exactly where its ``three_state`` expression holds. The side states of each pin are then taken from that simulated truth table by Boolean difference. A state of the other inputs sensitises the pin when the pin's two levels give two output levels, and the arc's timing sense follows from which level gives the high output. An output that moves the other way than its sense never crosses its level, so its measure fails and the run stops.

Decks
-----

Every deck is rendered from a Jinja2 template in ``decks/``. A deck loads the models once and sweeps its points in a ``.control`` block. An arc deck sets each point's load capacitor and input source with ``alter`` and runs ``tran``. It never calls ``reset``, which reads the models again. On a deck of ten ``sg13g2_a221oi_1`` points, ``alterparam`` with a ``reset`` for each point took 7.47 billion instructions and ``alter`` 6.30 billion, with equal crossing times, counted with valgrind's callgrind on copies of the deck outside the repository. The truth and pin capacitance decks still use ``alterparam`` and ``reset``, once for each vector or case.

Each point is one run. Its input is a plain straight ramp, and the run halts (``stop when``) once the input has reached its end level and the output has passed its last level, 5 % of the swing for a falling output and 95 % for a rising one. Both conditions are needed, because an enable arc can pass its last level before its input's 50 % crossing (design review C1). The ramp's end is found by its level, because a ``stop when time`` earlier than the previous run's end sets no breakpoint and ngspice warns. The run's end time only has to be late enough. It is the ramp plus 200 ps plus the time a 40 kohm driver would take to charge the point's own load, and a run whose output has not crossed every level by then is repeated with twice the length, at most three times. A run in which the input never crosses its 50 % level is an error in the deck and is never repeated, with one exception. When a run's stop is met on its very last time point, ngspice leaves the stop pending, and the next run halts as soon as its initial solution is found. ``sg13g2_a221oi_1`` A1 to Y rise with A2 and B1 high at ss_1p08V_125C met this at 57.6 ps and 12.2 fF, and its next point, 31.2 fF, never reached its input edge. A run that never reached the start of its input edge is therefore run again, which counts as a retry.

The time step follows the truncation error of the trapezoidal method with ``trtol=0.005``, far below ngspice's default of 7 (``DEFAULT_OPTIONS`` in ``decks.py``). The error estimate shortens the step wherever a node bends, at the output's levels and at internal stages that switch during or after the input edge, and lengthens it where nothing moves, such as the first part of a slow ramp. A largest step (``tmax``) still holds a quarter of the point's own input ramp plus its output's 5 to 95 % transition. The first run takes the ramp plus the transition that a 1 kohm driver would make into the load, and when the run's own transition shows that step to be more than twice the bound, the run is repeated with the step from its own figures. Neither the first step nor the run's end comes from another point.

The earlier deck ran every point twice. A pilot of 200 steps found the output's span, and a measured run on a ramp cut into 25 segments and held for 25 more bounded the step by a 25th of the output slew. At commit 79b6f5b that cost 554 accepted time points a point over every ``sg13g2_xor2_1`` deck. With default tolerances a bound on the largest step is the only thing that keeps the output crossings fine, and such a bound costs the whole run whatever moves. With ``trtol=0.01`` and no bound from the output slew, ``sg13g2_xor2_1`` A to X fall with B low took 162 time points a point over its 7 by 7 grid, and its delays and slews agreed with the earlier deck within 0.19 %. At 2.5074 ns and 1 fF, the slowest input into the smallest load, the slews are hardest to measure. Against a fixed 0.02 ps step, ``sg13g2_inv_1`` rise measured 0.25 % long with ``trtol=0.01``, above the 0.2 % of its test, and 0.141 % with ``trtol=0.007``, where ``sg13g2_xor2_1`` A to X fall with B low measured 0.197 %. With ``trtol=0.005`` the two measure 0.168 % and 0.113 %. These runs were scripts outside the repository on the project's own decks and the tests' reference deck.

Every output level is taken at its last crossing in the direction of the edge, because a fast input couples through the cell. With B falling and A low, the output of ``sg13g2_xor2_1`` dips below 95 % of the swing before it falls, and its first crossing of that level lay 5 ps ahead of the input's 50 % point.

Nothing in a point's run comes from another point, so a point measures the same whichever points share its deck. A point that still fails after its retries fails its deck, and ``opal-drift characterize`` then exits 1 and writes nothing for that cell.

=================  ================================================================================
template           purpose
=================  ================================================================================
truth.sp.j2        DC truth table of a cell
arc.sp.j2          one arc, side state and edge over a list of slew and load points
pincap.sp.j2       charge over the swing, for each input and edge, or for a three-state output
disable.sp.j2      a disable arc, its output held at mid-rail
fixture.sp.j2      the supply-sensitivity paper's fixture of one arc (see The fixture and playback)
playback.sp.j2     written waveforms as PWL sources into the fixture's receiver chain
adder_truth.sp.j2  the mapped adder's DC truth table
adder_path.sp.j2   the mapped adder's carry path
iv.sp.j2           DC sweep of the gate of one low-voltage device, for the supply-sensitivity study
=================  ================================================================================

State-dependent groups
----------------------

Each sensitising side state of a pin is simulated on both output edges and written as its own timing group, whose ``when`` and ``sdf_cond`` name the levels of every other input. A pin with one side state has one group with no ``when``, because its function leaves nothing to choose. A pin with several also gets a default group with no ``when``, which holds at each point the largest delay over its states and, separately, the largest slew. Taking both from the slowest state would put a step in the slew table where the slowest state changes. On ``sg13g2_xor2_1`` A to X fall at 18.6 ps, B low is slower below about 28.9 fF and B high above, while B high has the larger slew throughout (151.1 against 85.5 ps at 23.4 fF). The default group's sense is ``non_unate`` where its states disagree. Its ECSM crossings are those of the largest-slew state, shifted so that its delay becomes the largest delay.

.. list-table::
   :header-rows: 1

   * - cell
     - ``when`` groups
     - default groups
     - groups of pins with one state
   * - ``sg13g2_xor2_1``
     - 4
     - 2, both ``non_unate``
     - none
   * - ``sg13g2_mux2_1``
     - 6
     - 3, that of S ``non_unate``
     - none
   * - ``sg13g2_a221oi_1``
     - 21 (nine of them C1's)
     - 5
     - none
   * - ``sg13g2_nand3b_1``
     - none
     - none
     - 3

signoff's ``arcs`` items compare a default group with the range over its side states. For the ``sg13g2_xor2_1`` default groups they print, for example, ``ngspice 907.5 to 1650 ps`` against a table slew of 1648 ps (A to X fall at 96.6 ps and 300 fF). No single state's slew is compared: a copy of the file whose default slew tables held the smallest slew over the states passed every item, and so did a copy whose default delay tables held the smallest delay, although signoff's manual says that a delay must be that of the slowest state its ``when`` allows. A default group is what a timing tool uses when no state is known, so it must bound every state, and the bench keeps the largest. The pending row ``opal-drift:default-groups`` records this with a reason that starts with 'tool:', and the unseen-point gate below stands in for it. These two copies were checked with ``signoff run --only arcs`` on a one-cell configuration outside the repository, on the file written at commit f04b5fc.

A ``when`` group is written with both output edges or not at all. OpenSTA takes a ``when`` group that case analysis makes true as the pin's only group, for both edges, so a group written with one edge would leave its state with no arc on the other once the side inputs are constant. When one edge of a state is left out, the other edge is left out with it, on a pending row whose reason starts with 'other edge:', and the pin's default group then times the state on both edges. A state whose group is left out is timed by its pin's default group, which holds the slowest state, so a path through it runs late, and the shortest path through the pin is that of the fastest written group. The writer refuses a ``when`` group with one edge, and ``opal-drift check`` fails when a state of a pin with several states has neither a ``when`` group nor a default group that holds an edge. ``tests/test_paths.py`` times ``sg13g2_a221oi_1`` B1 and C1 in the three states that had been written with their fall edge alone, with OpenSTA's own settings and the side inputs held, and finds a path for both input edges, longest and shortest.

Three-state outputs
-------------------

``sg13g2_ebufn_2`` drives Z from A while TE_B is low and releases it while TE_B is high, as its ``three_state`` expression (``TE_B``) states. Its A to Z arc is simulated with TE_B low, the only state in which Z follows A. The groups of TE_B take their side states and senses from the ``three_state`` expression, never from the simulated edges, because Z = A does not depend on TE_B. The edge of TE_B that makes the expression true disables Z and the other edge enables it. Each level of A gives one output edge of each type, and each is written as a group of its own whose ``when`` names that level. The A to Z group names TE_B low as its ``when``.

.. list-table::
   :header-rows: 1

   * - group
     - ``when``
     - sense
     - TE_B
     - Z
     - tables
   * - ``combinational`` (A)
     - ``!TE_B``
     - ``positive_unate``
     - low
     - follows A
     - all four
   * - ``three_state_enable``
     - ``A``
     - ``negative_unate``
     - falls
     - rises from 0 V (Z1)
     - ``cell_rise``, ``rise_transition``
   * - ``three_state_enable``
     - ``!A``
     - ``negative_unate``
     - falls
     - falls from VDD (Z0)
     - ``cell_fall``, ``fall_transition``
   * - ``three_state_disable``
     - ``!A``
     - ``positive_unate``
     - rises
     - released from 0 V (0Z)
     - ``cell_rise``, ``rise_transition``
   * - ``three_state_disable``
     - ``A``
     - ``positive_unate``
     - rises
     - released from VDD (1Z)
     - ``cell_fall``, ``fall_transition``

With A held, an enable or disable group without a ``when`` would still give OpenSTA the edge that A holds off. On the bus below at 50 fF, the same tables written without a ``when`` on the TE_B groups, by a script outside the repository, gave a longest path 10.7 % slow for a rising input, through the enable rise of the output whose A is low. OpenSTA also takes a group with no ``when`` beside conditional groups of the same output for a default group, so ``sta_cond_default_arcs_enabled 0`` would leave the A to Z group out (section Timed paths). OpenSTA reads the groups so. On a written file, ``report_edges`` lists ``v -> Z1`` and ``v -> Z0`` as the enable arcs and ``^ -> 0Z`` and ``^ -> 1Z`` as the disable arcs, and a test keeps this.

An enable arc starts with Z released and held at the other rail by an initial condition (``.ic``), and is then measured like a combinational arc.

A disable arc starts with Z driven and held at mid-rail by a voltage source, as a driver that takes the net over would pull it through its edge. As TE_B rises, the current that the cell still sinks or sources into Z falls, and the delay runs from TE_B's 50 % crossing until that current has fallen to a tenth of its value before the edge. The load index does not enter this circuit, so a disable table is flat in load, as the kit's are, and the points of one slew in a deck share one run. A disable run lasts the ramp plus 200 ps and is doubled while the current has not fallen far enough. Its largest step is a quarter of the ramp, and the truncation error sets the step where the current falls.

A released output has no slew of its own, but OpenSTA needs transition tables in every group (it warns "missing rise_transition" without them), and it takes the largest slew over every arc into Z for every path through Z. A disable group's transition tables therefore hold, at each load, the smallest slew of the same output edge over the slew index of the A to Z table, so that a disable arc never slows a data path. With the delay in them, ``sg13g2_ebufn_2`` driving ``sg13g2_inv_1`` at 5 fF came out 48 % slower in OpenSTA than in ngspice, because Z's slew became 194.9 ps against 29.9 ps (design review R35).

How far Z moves once it is released, and how fast, is set by whatever else holds the net (a keeper, a pull resistor or another driver), not by the cell. A disable delay timed to Z moving a tenth of the swing into its load and a 100 kohm resistor was mostly that resistor's RC, 10.7 ps per fF and 0.16 to 6.66 ns over the grid, and OpenSTA, which times a disable arc into the data path through Z like any other arc, then timed a bus of two ``sg13g2_ebufn_2`` 1.9 to 2.9 times slow. The current criterion times the driver itself. At tt_1p20V_25C the written 0Z delay is 39.2 ps at 18.6 ps and 226.6 ps at 2.507 ns, against the kit's 46.1 and 236.9 ps, and the 1Z delay 25.5 and 134.7 ps, against the kit's 27.6 and 95.6 ps.

``tests/test_paths.py`` times that bus by OpenSTA on the committed files against ngspice on the kit's netlists (the figures below from a run of the test with its printed output at commit 47f55e4): u1 with A high and TE_B on the input, u2 with A low and TE_B on the input through an ``sg13g2_inv_1``, both on net z, which drives an ``sg13g2_inv_1`` with 5 fF on its output, at 5 and 50 fF of wire on z and an input transition of 0.1 ns. For a rising input u1 releases z and u2 pulls it low, and for a falling input u1 starts to drive before u2 has let go.

.. list-table::
   :header-rows: 1

   * - wire on z
     - input
     - ngspice
     - OpenSTA longest path
     - shortest path
   * - 5 fF
     - rise
     - 193.2 ps
     - 192.9 ps (-0.2 %)
     - 70.6 ps (-63.5 %)
   * - 5 fF
     - fall
     - 177.3 ps
     - 164.3 ps (-7.3 %)
     - 141.4 ps (-20.3 %)
   * - 50 fF
     - rise
     - 321.0 ps
     - 320.2 ps (-0.3 %)
     - 104.6 ps (-67.4 %)
   * - 50 fF
     - fall
     - 334.1 ps
     - 313.1 ps (-6.3 %)
     - 205.3 ps (-38.5 %)

The longest path must lie within 10 % of ngspice, and the shortest is recorded, not judged. For a rising input the longest path runs through u2's enable arc and the shortest through u1's disable arc, which moves no data onto the net. For a falling input the two drivers overlap, which no table of either holds: at 5 fF the longest path runs through u2's disable arc and at 50 fF through u1's enable arc, and both come out fast. No table holds the time the net takes to cross 50 % once the released driver has let go while the other is still turning on, so the falling input at 1 and 2.5 ns comes out 14.0 to 18.4 % fast, and with a third, released output on the net at 0.1 ns and 5 fF 12.4 and 12.6 % fast, while the rising input at 1 and 2.5 ns lies within +3.2 %. The test keeps these cases, the fast ones as listed misses (design review R71).

The enable rise (TE_B falling with A high) is the hardest table of the library. Nothing opposes the pull-up of a released output, so Z starts to rise as soon as TE_B falls below VDD less the pMOS threshold. With a 2.507 ns TE_B slew the delay runs from -185 ps at the index 5.5 fF to +107 ps at 17 fF (a run outside the repository, before commit 59092b7), and the bend is too sharp for bilinear interpolation within 2 ps with four points added an axis: a centre still missed by 5.63 times its bound with the one-run decks of commit 7406af1. Refinement may therefore add up to eight points an axis where a centre still misses its bound after four (section Grid refinement). The rise grid of the cell, which its A to Z rise shares, then holds the figures below, from the corners build that ``results/corners.rst`` names. Where the group's tables pass, its waveforms are judged apart, and they miss playback at the slowest slew into the fixture's own load (design review R41).

.. list-table::
   :header-rows: 1

   * - corner
     - written rise grid, slews by loads
     - enable rise
   * - tt_1p20V_25C
     - 12 by 15
     - tables written, worst centre 0.83 of the bound; waveforms left out, playback 1.53 times its bound; two signoff items of it are off in signoff's own run (section Corners)
   * - ss_1p08V_125C
     - 11 by 13
     - tables written; waveforms left out, playback 1.20 times its bound
   * - ff_1p32V_m40C
     - 15 by 15
     - left out, centre error 1.58 times its bound with eight points an axis
   * - tt_1p50V_25C
     - 15 by 15
     - left out, centre error 1.66 times its bound
   * - ss_1p35V_125C
     - 14 by 15
     - left out, centre error 1.89 times its bound
   * - sf_1p20V_25C
     - 13 by 15
     - left out, centre error 1.18 times its bound
   * - fs_1p20V_25C
     - 12 by 12
     - tables written; waveforms left out, playback 1.57 times its bound
   * - ff_1p65V_m40C
     - 15 by 15
     - left out, centre error 1.78 times its bound; the corner itself is left out of the release (section Corners)

The capacitance of Z is the charge drawn from a ramp on Z over the swing with TE_B high, for both levels of A, and is written as the pin's ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``. The charges in the table below come from the output capacitance deck of the run at commit 42fc734 (Results). Each edge takes the larger of the two charges, because the other drivers of a bus see the released output in either state, unless it lies above the edge's first load index, which must hold the pin (below). With A high the output stage's pMOS conducts once Z passes its threshold and adds its stack node.

.. list-table::
   :header-rows: 1

   * - edge
     - A low
     - A high
     - first load index
     - written
   * - rise
     - 4.416 fF
     - 5.72 fF
     - 5.4993 fF
     - 4.416 fF (A low)
   * - fall
     - 4.86 fF
     - 5.153 fF
     - 8.40361 fF
     - 5.153 fF (A high)

Charge over the swing still understates what released outputs load a bus with, because the stack node gives up its charge early in the edge. An ``sg13g2_inv_1`` driving three released outputs at 18.6 ps is 8.0 % (rise) and 8.5 % (fall) slower than the same inverter driving three written capacitances, and the test that compares them stands as a listed miss (design review R37).

Load of a three-state output
----------------------------

The kit's load index of Z is 1 fF plus the kit's own capacitance of Z (4.4993 fF rise, 7.40361 fF fall), so the index includes the pin. OpenSTA does the same. It sums the rise or fall capacitance of a driving three-state pin into the net's ``total_output_net_capacitance``, which ``report_dcalc`` prints as 0.016716 pF for a ``set_load`` of 12.3 fF on a pin of 4.416 fF rise in ``tests/test_liberty.py::test_opensta_adds_the_three_state_pin_to_its_load``, which keeps this. The decks therefore place the load index less the written capacitance of Z for the output edge as the load capacitor, and a load index below that capacitance stops the run.

signoff's ``arcs`` re-simulation places the load index itself as the capacitor (``alter cload_z = 8.40361e-15`` at the index 8.40361 fF in its deck), so its circuit holds the pin's capacitance twice. Items that are right under OpenSTA's convention then fail at small loads. In the run at commit 42fc734 (Results), six of the twelve delay and slew items of ``sg13g2_ebufn_2`` failed by -5.1 to -25.1 % (the A to Z fall slew at 329.4 ps and 8.404 fF gave 32.75 ps against 43.72 ps), and with the pin's capacitance added to the load every one of the twelve agreed within 0.48 of the bound (44.77 ps for that slew). Each such item stands on a pending row whose reason starts with 'tool:' and says what was seen. ``opal-drift convention`` runs after signoff in ``make signoff``. It reads signoff's ``report.json`` and judges every delay and slew item of a three-state output at the load index plus the written capacitance, against signoff's own ngspice value, within 5 % or 2 ps. It fails when an item misses, when the report lacks the cell's items or cannot be read, and when a 'tool:' row names an item that it does not judge. The pending rule accepts a 'tool:' row on exactly one signoff ``arcs`` item, never on a wildcard, a whole check or the ``reference`` check.

signoff's report shows which three-state items it simulates. It simulated the A to Z and enable delays and slews, at a grid point and between points, and the capacitance of A and TE_B. It noted "entry types that are not simulated: three_state_disable", it leaves the disable groups out of its median against the kit, and it has no item for the capacitance of Z, because its manual says that an output's value is not compared. The disable delays and the capacitance of Z are compared with second simulations in the tests (table at the end).

Grid refinement
---------------

Tables are first measured on the shipped grid. The centre of every grid cell is then simulated and compared with bilinear interpolation of the table, which is how OpenSTA reads between points. Refinement aims at 0.8 of the bound (5 % or 2 ps, whichever is larger), and a centre needs a point when its delay or slew error is larger than that. A disable table aims at 0.5 of the bound, because it is a function of the slew alone whose bumps can put the largest error well off the centre: at tt_1p50V_25C the 1Z delay rises to 22.70 ps at 31.6 ps and falls back to 22.30 ps at 38.1 ps, so a centre at 0.58 of the bound left 1.08 of it one third into its interval. The share is below 1 because the error between points peaks away from the centre where the delay bends near the smallest load. On ``sg13g2_buf_8`` A to X fall, a centre at 0.90 of the bound left 1.005 of it a quarter of the way into the load interval from 1 to 94.1 fF, on the 18.6 ps row. For a centre that needs a point, the four midpoints of the cell's edges are simulated as well. The axis whose edge midpoints miss more gains the centre's coordinate, because a centre's error is the sum of both axes' errors. The new points and centres are simulated, and the loop runs until every centre is within 0.8 of the bound. A default group is judged with its states on the grid they share, from the largest delay and slew over its states at each point, so a bend where the slowest state changes gains points like any other. The shipped grid always stays a subset of the written one.

Each axis gains up to four points towards 0.8 of the bound. Past four, and up to eight in all, an axis gains a point only for a centre that misses the bound itself. The grid of an output edge therefore differs from what four points give only where one of its arcs still misses the bound after them. In every pass the candidates of an axis are taken worst centre first, as far as the axis has room, and the others wait for the next pass. Once the axis that a centre needs has no point left for it, an arc whose centre is within the bound is kept, and the unseen-point gate judges it. An arc whose centre still misses the bound is left out of the written library and printed as a pending row with its measured error. A default group that misses is left out by its own name, and its states are kept.

The run counts the table points it needs, cached or not, and stops with the cell named once the count would pass its ceiling. Refinement only halves intervals, so every point it simulates is a table point, a centre or an edge midpoint of the final grid, which has at most eight points more than the shipped grid on each axis. An arc on a shipped grid of S slews and L loads thus takes at most (2S + 15)(2L + 15) points. The default ceiling is this count summed over every arc of the run's cells, 68,962 table points for the 82 arcs of the eight CI cells, whose shipped grids are all 7 by 7. It stops a run only on a fault, such as a grid other than the one counted, and never on an arc that needs more points. A grid that drift fixes gains no point, and it counts as (2S - 1)(2L - 1) on its own S by L points. ``--ceiling`` replaces the default. Nothing in the run is limited by seconds.

Pin capacitance
---------------

The capacitance of an input is the charge drawn from its ramp source over the swing, divided by VDD, with the other inputs at the pin's first sensitising state and the output loaded by the first load index. This charge includes the Miller charge of the switching output. ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``.

A real receiver draws most of its Miller charge after its net has crossed 50 %, so it slows its driver's delay less than its written capacitance does and slows the net's tail more than any lumped capacitor. The written capacitance trades one against the other. ``tests/test_paths.py`` times paths through real receivers by OpenSTA on the committed files against ngspice at tt_1p20V_25C (input transition in parentheses; the figures from a run of the test with its printed output at commit 3fd6897):

.. list-table::
   :header-rows: 1

   * - path
     - rise
     - fall
   * - ``sg13g2_inv_1`` into one ``sg13g2_inv_1`` (0.1 ns)
     - +11.1 %
     - +11.3 %
   * - ``sg13g2_inv_1`` into three ``sg13g2_nand2_1`` A inputs, B high (0.3 ns)
     - +13.1 %
     - +13.1 %
   * - ``sg13g2_inv_1``, ``sg13g2_a221oi_1`` C1 and ``sg13g2_inv_1`` with 5 fF, side inputs free, against the slowest state (0.1 ns)
     - +6.9 %
     - +11.8 %
   * - eight ``sg13g2_inv_1``, fan-out 1, 4 fF at the end (60 ps)
     - +1.5 %
     - +1.1 %
   * - ten ``sg13g2_inv_1``, fan-out 4 (60 ps)
     - -4.8 %
     - -5.6 %
   * - eight ``sg13g2_nand2_1``, fan-out 3, B high (100 ps)
     - +0.2 %
     - +0.5 %

The first two paths and the C1 fall miss the bound of 10 % and stand as listed misses (design review R70). No pin capacitance was found that meets all of them, because the tables must stay what signoff re-simulates, a straight ramp into a lumped capacitor, and OpenSTA reads one capacitance a pin and edge. Three were tried on these paths with every table point simulated at exactly the slew and load that the lookups read, by a script outside the repository: the charge up to the input's 50 % crossing (``sg13g2_inv_1`` A 2.54 and 2.49 fF) left the long chains 14 to 31 % fast, the charge between the input's 20 and 80 % crossings of a 60 ps ramp (3.56 and 3.44 fF) left them 10.1 to 10.7 % fast, and the capacitance fitted to a driver copy's delay and slew into one to four real receivers at five shipped slews (3.61 and 3.43 fF) left a one-gate path 12.2 % slow.

Runs and cache
--------------

A pool of workers runs the decks, one single-threaded ngspice in its own folder under ``build/runs/`` with the kit's ``.spiceinit`` beside it. The pool has as many workers as the process may use cores, taken from its CPU affinity, so ``taskset -c 0,1`` gives two. A result is cached in ``build/cache/`` under the SHA-256 of the deck text, together with a checksum of its own. The deck's first lines hold the ngspice version and the SHA-256 of every file of the kit's model and OSDI folders, the cell's staged netlist and the ``.spiceinit``, so a kit drop or an ngspice update misses the cache. An entry that fails its checksum is run again, and a failed run is never cached.

Each cell is staged once in ``build/stage/``, together with every subcircuit it calls, in a file named after the cell and the SHA-256 of that text. The file is written under a temporary name and renamed, and it is left alone when it is already there, so two runs side by side in one build folder never see it change. A deck includes it by a path relative to its own run folder (``../../stage/``). A deck's text therefore depends on its own cell only, never on the build folder or on the other cells of the run, so a ``--cells`` run reads every deck of a full run from the cache, and a copy of the project with its build reads the copied cache.

Every deck ends with ngspice's ``rusage``, and the runner adds up its accepted time points and transient iterations. These counts do not depend on the machine, so the budget is kept in them. A log without both counts fails its deck. ``opal-drift characterize`` and ``opal-drift check`` print each step's counts, its time points a point and its CPU seconds.

CI budget
---------

``make -j2 check`` installs the virtual environment, then runs pytest beside the characterisation, and the project's gates, signoff, the report, the supply-sensitivity sample, the drift table and the HBT benches as their inputs are written, at most two steps at a time. pytest keeps one core busy for most of its run, so the characterisation takes the other and both when pytest waits. The characterisation and the gates share one pool of as many ngspice runs as the process may use cores. Every pooled step has a ceiling on its simulated points, a count that stops the run with the step and the cell named once it would be passed. Its cost is counted in ngspice's accepted time points, which do not depend on the machine, and CPU seconds follow them at 0.36 to 0.56 ms a time point, depending on the run. Before the one-run decks, the characterisation took 7,095,325 accepted time points for 13,070 table points (543 a point), counted with ``rusage`` added to a copy of the decks of commit 79b6f5b, against 2,169,055 (166 a point) at commit 2c148c5. Every ``sg13g2_xor2_1`` deck of both steps at commit 79b6f5b took 554 a point.

The table gives the figures of ``.ci/run`` on a clean clone of commit 9082e80 on two cores of its own (``taskset -c 0,1``) of an 8-core machine, while the other six cores ran other simulations. The counts of runs of the same decks are equal to the last time point, while their CPU seconds a time point move between runs on these machines: this run took 0.382 ms a time point in the characterisation, which pytest shared, the run of commit 47f55e4 on the same machine, whose steps ran one after the other, 0.362 ms, and the run of commit 3c8dfd1 0.405 ms. The budget of the whole mission is 42 minutes on two cores at the speed of that run (design review P5). The steps overlap, so the table gives their work and CPU seconds, and the wall time of the whole.

.. list-table::
   :header-rows: 1

   * - step
     - ceiling
     - simulated points
     - accepted time points
     - CPU s
   * - pytest (805 tests and 14 listed misses), beside the characterisation
     - none
     -
     -
     - 892 s wall
   * - characterisation of the cells: tables, with up to eight points an axis where a centre still misses after four
     - 68,962 table points, the most that refinement can add
     - 13,722
     - 2,247,770 (163.8 a point)
     - 859.7
   * - characterisation of the cells: playback
     - 2,000 points
     - 1,428
     - 326,439 (228.6 a point)
     - 256.5
   * - characterisation of the cells: timed paths, with the chains through default groups
     - one run a chain
     - 208 runs
     - 49,808
     - 91.4
   * - characterisation of the cells: the unseen points, tables and ECSM crossings, which the gate reads from the cache
     - 56,250 gate points, the most that the cap allows
     - 19,551
     - 3,206,690 (164.0 a point)
     - 1,152.3
   * - characterisation of the two pads at typ_1p2V_3p3V_25C: tables
     - 3,248 table points
     - 383
     - 148,449 (387.6 a point)
     - 65.2
   * - characterisation of the two pads: the unseen points, which the gate reads from the cache
     - 2,610 gate points
     - 762
     - 280,921 (368.7 a point)
     - 125.1
   * - supply sensitivity sample: one arc of every cell with its shaping copies and the ring at both steps, with the I-V sweeps
     - none
     - 132 runs
     - 74,051
     - 115.3
   * - the gates, which read the cache, the adder's truth check, carry path and SDF, signoff of the cells with its four fault entries (113 s) and of the pads, ``opal-drift convention``, the report, the drift table and the HBT benches
     - the steps' own
     -
     -
     -
   * - total, wall time with the install
     -
     -
     -
     - 33 min 11 s, about 35 min 10 s at the speed of the run of commit 3c8dfd1, and about 37 min 8 s at the 0.362 ms of the run of commit 47f55e4

A pad point costs 369 to 388 accepted time points, about 2.3 times a cell's, because its slews run to 2.5 and 3.5 ns into loads of up to 10 pF, and the output pad's edge takes several nanoseconds. Both pads fit, so CI characterises both. The same work with its steps one after the other, at commit 47f55e4, took 38 min 4 s on two cores of its own at 0.362 ms a time point, about 42 min 30 s at the speed of the run of commit 3c8dfd1, past the budget; pytest alone took 722 s of it. The count ceilings do not hold the run within the budget: they lie above what refinement's cap can add, so that they stop a run only on a fault, and at the speed of the CI run of commit 65d6e49 (0.482 ms a time point) they would allow about 98 minutes of characterisation and unseen points on two cores, pads included. The budget is held by the counts of the run, which this table gives (design review R65).

The release builds its seven corners outside CI with ``make corners``, which also characterises the left-out ff_1p65V_m40C for signoff. The seven corners' work is 101,207 table points and 42,638,318 accepted time points over the characterisation, playback, the timed paths and the unseen points (``results/corners.rst``), and ff_1p65V_m40C adds 15,942 table points. For the build that ``results/corners.rst`` names, the corners were characterised four at a time, each with two ngspice runs, on six cores of an 8-core machine that other runs shared, most decks read from the cache of two earlier builds, and their CPU seconds were not summed. Their checks and signoff then ran with every deck read from the cache.

Liberty output
--------------

Each cell and corner is written as its own library, named ``CELL_CORNER`` (for example ``sg13g2_inv_1_tt_1p20V_25C``), because OpenSTA warns when two files share a library name. The header repeats the shipped units, thresholds and derate, and adds ``voltage_map`` entries for VDD and VSS. Every pin names its ``related_power_pin`` and ``related_ground_pin``. Cell area is the width times the height of the cell's LEF macro. Each table carries its own ``index_1`` and ``index_2``, and each shape of table has its own ``lu_table_template`` with as many index values, because ABC stops on a table whose index is longer or shorter than its template's.

No SPEF is written, because every netlist the project simulates is the kit's unextracted one.

ECSM waveforms
--------------

Every driven table point carries its output voltage waveform as an ``ecsm_waveform (N)`` group inside its ``rise_transition`` or ``fall_transition``, one group a grid point in row-major order (N is the slew's index times the number of loads plus the load's index). ``index_1`` holds the output levels of 5, 10, 20, 30, 40, 50, 60, 70, 80, 90 and 95 % of the swing in volts, rising, and ``values`` the times at which the output crossed them, in nanoseconds from the input's 50 % crossing. They come from the same transient as the point's delay and slew, with each level at its last crossing, so no run is added. The times of a falling output therefore fall as the voltages rise. A default group carries the crossings of its largest-slew state, shifted so that its 50 % time is the largest delay (see State-dependent groups). A disable group carries none, because its output is released, not driven.

The writer refuses a waveform whose 50 % time differs from the delay table, or whose span between the header's slew thresholds (20 and 80 % for the cells, 10 and 90 % for the pads) differs from the slew table, by more than 1e-5 of the value, and it refuses a table whose crossings do not fit its grid. OpenSTA reads the groups and ignores their ``index_1`` without a warning, and Yosys and ABC read the files as before. ``opal-drift check`` reads the waveforms back with liberty-parser and fails on a group that is missing, numbered out of order, without its voltages or times, with voltages that do not rise, or with times that do not follow the edge, naming the arc. Between grid points a waveform is interpolated bilinearly in slew and load, crossing time by crossing time.

The fixture and playback
------------------------

``decks/fixture.sp.j2`` is the supply-sensitivity paper's fixture (its Fig. 2) for one arc: a driver copy of the cell, the cell under test, a receiver copy whose related pin is the net under test, and one more copy after the receiver, every side input at its own arc's state. The driver copy drives the cell under test's pin with the arc's input edge from a ramp into its own pin. Without the driver, the cell under test takes the ramp itself, which is the reference of playback. ``sg13g2_ebufn_2``'s receiver and the copy after it take the net on pin ``A`` with ``TE_B`` low, and so does its driver, because a released ``Z`` on an enable pin would leave the copy's output floating. A disable arc's fixture holds the net at mid-rail as the disable deck does, runs to its end, and is timed to the fall of the cell's current there to a tenth of its driven value. A capacitor on the net makes up the load index: the index less the receiver's written pin capacitance on the net's edge and, for a three-state output, less the output's own written capacitance, which the index includes. Each point is one run, with the arc deck's stop, largest step and retries; the run halts once the net and the receiver's output have passed their last levels. For the supply-sensitivity study the deck also takes the last mid-rail crossing of each internal gate net of the cell under test, and the net's level at the start of the input edge, so that the study can split the delay into stages (document Supply sensitivity, section A cascade).

``decks/playback.sp.j2`` plays a written waveform into the same receiver chain as an ideal PWL source on the net. The waveform is read back from the written file with liberty-parser and interpolated bilinearly in slew and load, crossing time by crossing time. It is carried on to both rails along the slope of its outermost segment, and its times, which run from the input's 50 % crossing, are shifted so that the source starts flat. Its corners are breakpoints of the run, and its largest step is a quarter of its own 5 to 95 % span.

Playback judges every driven group, default groups included, at six fixed points of its written grid. None of them lies on the grid or at a refinement centre, except that the fixture's own load is taken as it comes and can lie near a written load (3.749 fF lies 0.051 fF from the written 3.8 fF of ``sg13g2_inv_1``):

* the fixture's own load (the receiver's pin, with no capacitor added) at slews one third into the first and into the middle slew interval, read by extrapolation from the first load interval where it lies below the first load index, as OpenSTA reads it (``sg13g2_ebufn_2`` at ss_1p08V_125C, 8.234 fF against 8.383 fF),
* those two slews one third into the first load interval that lies wholly above the fixture's load, because no load below the receiver's pin can be built,
* two thirds into the last interval of both axes, and two thirds into the last slew interval at the fixture's own load.

The reference is the cell under test in each of its side states, driven by a ramp of the point's slew into the receiver chain and the capacitor. A default group's waveform is that of its largest-slew state, so it is played into the receiver of the state whose written slew table is the largest at the point, and judged against that state's reference. Where a state's own group has been left out of the file, the state with the largest net slew in the reference runs stands in. The two rules rank the states differently only where a written waveform blends the crossings of two states between grid points. The figure is the receiver's delay, from the net's 50 % crossing to the receiver output's, with each level at its last crossing, and the bound is 5 % of the reference's or 2 ps, whichever is larger. The arrival at the receiver's output from the input's 50 % crossing is printed beside it, and is not judged: a default group's waveform carries the largest delay of all its states, while its reference state need not be the slowest. A disable group has no waveform, so it has no playback, and the gate prints why.

``opal-drift characterize`` plays back each cell's file as soon as it is written, with its own count ceiling (``--playback-ceiling``, 2,000 points, the reference runs counted with the waveforms), and writes the file again with the waveforms of every group that misses at any point left out. Playback judges a group's waveforms and nothing else, so such a group keeps its delay and slew tables, which the unseen-point gate, the timed paths and signoff judge on their own. It stands on the pending list as ``opal-drift:left-out-ecsm:GROUP/CORNER`` with its worst point and both receiver delays. ``opal-drift check`` plays back the written files again (the same decks, read from the cache), skips the groups written without waveforms and prints them, and fails when any written waveform misses.

A lumped load cannot carry a receiver's charge as it flows (design review R41). At the slowest slews into the fixture's own load, the receiver's output kicks back on a net that its driver moves slowly. At 2,092.6 ps into 3.749 fF, the ``sg13g2_inv_1`` rising net behind the cell crossed 50 % 16.8 ps earlier, and 70, 80 and 90 % 15.7, 25.6 and 16.5 ps later, than the written waveform. The same chain fed with that net's own eleven crossings as a PWL source gave the reference's receiver delay to 0.04 ps (80.70 against 80.66 ps), so the eleven levels and the ideal source lose nothing. The receiver delay behind the written waveform grew only from 62.4 to 70.7 ps as the load at which it was read went from 1 to 4.5 fF, so no lumped load reaches the reference's 80.66 ps. These runs were made outside the repository with the project's decks, on the library of this change. 28 points of 27 groups missed in the run of this change. All but one lay at 2,092.6 ps into the fixture's load; the other was an ``sg13g2_a221oi_1`` C1 rise point at 225.8 ps into the same load, in a group that misses at 2,092.6 ps too. Until commit 830eb74 such a group was left out whole, and ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` then kept no timing group.

Timed paths
-----------

Every arc's fixture chain is timed both ways. ngspice runs the fixture with its driver copy, driven by a 100 ps ramp and with no capacitor added, so each net carries exactly the next copy's pin. The timed paths and playback keep this single driver copy, without the shaping copies of the supply-sensitivity study, because their figures are delays, not derivatives with respect to the supply. OpenSTA reads the written file and a Verilog module that holds every chain of the cell side by side, each side input on a port of its own, sets ``set_case_analysis`` on every side port at its copy's state, the same input transition on every source and no load on the ends, and reports each chain's arrival with ``report_checks -unconstrained``. A driven chain is timed from the driver's input to the receiver's output, and a disable chain to its own net, which OpenSTA sees as a port. The figure is OpenSTA's arrival against ngspice's, and the bound is 10 % of ngspice's. A chain that runs through a group left out of the file is not timed, and the check prints it with the groups it misses. Where every group it misses is a ``when`` group whose pin's default group is written, the chain is also timed through the written file with OpenSTA's own settings, which time the state by that default group as a user of the file would get it. That figure is printed apart and not judged, and ``opal-drift characterize`` adds it to the pending rows of the state's groups. It fails when one of those groups has no ``opal-drift:left-out`` row, when no fixture chain is timed at all, and when either edge of the adder's carry path is not timed. A carry path that OpenSTA cannot find fails with the mapped cells whose files lack a group named.

``set_case_analysis`` alone does not keep OpenSTA to the state's ``when`` group. A pin whose conditional groups come with a default group keeps the default in the search, so doubling every ``sg13g2_xor2_1`` A default table moved the chain of A rising with B high from 282.86 to 332.84 ps. The scripts therefore set ``sta_cond_default_arcs_enabled`` to 0, which leaves a pin's default group out wherever the pin has conditional groups, so a state whose own group is left out has no arc. The same chain then gave 282.80 ps with either default (design review R42).

OpenSTA 3.1.0 still takes the slew of a pin over every arc into it, including arcs from pins that case analysis holds and conditional groups that it disables. An arc from a held pin is read at that pin's transition of zero: in the ``sg13g2_xor2_1`` chain of B falling with A low, the A to X group with B high gave the cell's output a fall slew of 51.39 ps against 33.49 ps in ngspice, and the chain came out 4.3 % slow. Every script therefore also sets ``set_disable_timing`` on each arc from a held pin of every copy, because a held pin never switches, and that chain then came out 0.6 % slow. The conditional groups of the switching pin itself still lend their slews: in the chain of A falling with B low, the A to X group with B high gave 56.52 ps against 35.65 ps, and the chain came out 5.4 % slow in OpenSTA and 1.0 % slow walked through the tables of its own groups alone. The report gives both figures for every chain, and the delay and slew of the cell under test in its fixture beside OpenSTA's.

``opal-drift characterize`` times every chain of a cell once its file has been played back, and writes the file again without the group under test of each chain that misses the bound, and without the other edge of its state where that is a ``when`` group (section State-dependent groups), each listed as ``opal-drift:left-out:GROUP/CORNER``, the group that misses with both arrivals. Leaving a group out can change which state a default group's waveform meets, so playback and the timed paths run again, in turn, until neither leaves a group out. The ``sg13g2_a221oi_1`` chain in which a falling B1 raises Y, with A1, A2 and C1 low and B2 high, came out 10.20 % slow in OpenSTA (270.31 against 245.29 ps) and 4.0 % slow walked, so that group is left out, and the fall edge of its state with it. The chains of the other B1 states then came out at most 7.45 % slow, and through the written file, which times the left-out state by B1's default group, that chain comes out 24.06 % slow (304.30 against 245.29 ps).

The mapped adder (see Checks) is written as a SPICE netlist from Yosys's ``write_json``, each instance with the kit's subcircuit pin order and the supplies tied, because ``write_spice`` uses Liberty's pin order without VDD and VSS. A DC run over 14 fixed input vectors must give every output within 10 % of the rail that the Verilog gives before any timing. The carry path runs in propagate mode (a = 1111, b = 0000, so a XOR b is high in every bit, with select and bypass low), from a 100 ps ramp on ``cin`` to ``cout`` loaded by 5 fF, for both edges of ``cin``. OpenSTA times the same netlist with ``set_case_analysis`` on every ``a``, ``b``, ``bypass`` and ``select`` input, writes its SDF with ``write_sdf``, and a second OpenSTA run reads the SDF back onto the netlist; any warning or error fails the check. ABC maps the carry onto ``sg13g2_nand2_1``, whose tables every corner keeps, so the carry path is timed at every corner that is built.

Checks
------

``opal-drift check`` reads the written files back with liberty-parser and runs the project's own checks below, playback (see The fixture and playback) and the timed paths (see Timed paths).

* The unseen-point gate judges every written table at points that refinement never simulated. Along each axis it takes the points one third into every interval and two thirds into the last one. It judges the table where both coordinates are such points, and along every grid line, where one coordinate is a written index value and the other such a point. A point off the grid in both axes mixes two rows and two columns, so an error that stands on one row alone shows in full only on that row's line. A table of 8 slews and 10 loads is judged at 240 points. Refinement only halves intervals, so every point it simulates is a dyadic fraction of a shipped interval. The gate fails before it simulates anything if one of its coordinates lies within a millionth of such a fraction, or if the written grid lacks a shipped point. Each point is simulated afresh, and the gate fails when any delay or slew read from the table by bilinear interpolation is off by more than 5 % or 2 ps, whichever is larger. It also fails when a built cell has neither a written file nor a pending row that leaves it out, when a written index cannot be read, and when its points would pass their own count ceiling, naming the cell. That ceiling is 3(S + 8)(L + 8) points an arc on a shipped grid of S slews and L loads, the most the gate can judge on a grid refined to the cap, summed over the arcs of every cell with a written file (55,350 for the eight CI cells). ``--ceiling`` replaces it. A default group is judged against the largest delay and the largest slew over its side states at its points, which are simulated once for all the pin's groups.
* A driven table of a three-state output is also judged at every grid point at its load index plus the output's written capacitance, which is how OpenSTA reads it and the circuit that signoff simulates at that point (section Corners).
* The same runs judge the ECSM waveform of every driven table. Each written crossing, interpolated bilinearly, must lie within 5 % of the point's simulated slew or 2 ps, whichever is larger, of the run's own crossing at the same level. The bound follows the slew rather than the crossing's own time, because a crossing is timed from the input's 50 % point and can lie close to it. ``sg13g2_inv_1`` A to Y rise at 1677.8 ps and 1.933 fF crosses 20 % at 15.6 ps with a slew of 187.0 ps, in a run of the project's arc deck on that point alone. The 50 % crossing is the delay and is left to the delay's bound. A default group is judged against the crossings of its largest-slew state, shifted so that its 50 % time is the largest delay, which is how it is written. Each written voltage is mapped back to its share of the supply, and a voltage that matches no level of the run within the writer's rounding fails the gate with the group named, as do times that do not follow the edge. Disable tables and driven tables written without waveforms are not judged for crossings, and the gate prints how many of each it passed over. It fails when the worst crossing is past its bound or when no written table carries waveforms, and it saves every judged crossing with its level and the point's simulated slew under ``crossings`` in ``build/checks/CORNER/unseen.json``. ``opal-drift characterize`` asks for exactly these runs once a cell's file has been played back and timed, and writes the file again with the waveforms of every group whose worst crossing misses left out. Each such group keeps its tables and stands on the pending list as ``opal-drift:left-out-ecsm:GROUP/CORNER`` with the level, point and both times of its worst crossing, and the gate reads the runs from the cache. At a slow input the delay's own interpolation error moves every crossing of a point alike, and 5 % of the output slew is a few picoseconds where 5 % of the delay is tens, so many waveforms miss whose tables pass (design review R59).
* The mapping gate synthesises ``synth/adder4.v`` (a 4-bit ripple-carry adder whose sum passes a multiplexer, with an AND-OR-INVERT flag) with Yosys and maps it with ABC onto the written cells, with ``synth/map.ys``. It fails when Yosys fails or when any cell of the result is not a written one, and prints the count of each cell. ABC drops a library of one cell ("Library with only 1 cell classes cannot be used"), so the per-cell files are merged into one library for the mapping. Their cell groups are copied unchanged, their headers must agree attribute for attribute, and one template of each shape is kept.
* The left-out rule fails when a group and edge that the cell's function and ``three_state`` expression give is missing from its written file and no pending row ``opal-drift:left-out:GROUP/CORNER`` leaves it out, and when a driven table is written without ECSM waveforms and no row ``opal-drift:left-out-ecsm:GROUP/CORNER`` leaves them out, so nothing leaves the library unsaid.
* The pending rule fails when ``signoff/pending`` holds a row that names an accuracy gate: signoff's ``arcs`` or ``reference`` checks, or the project's unseen-point, playback or timed-path gates. A row whose reason starts with 'tool:' and which names exactly one signoff ``arcs`` item is printed instead, and ``opal-drift convention`` must judge that item after signoff runs (see Load of a three-state output).

A disable group is judged by its delay alone, because its transition tables are taken from the driven tables, which the gate judges themselves.

signoff then reads every file with OpenSTA and Yosys, checks the logic, simulates delays and slews at grid points, between points and at sharp bends, compares pin capacitances roughly, and takes the median error against the kit's shipped tables.

HBT devices
-----------

The npn devices ``npn13G2``, ``npn13G2l`` and ``npn13G2v`` are characterised as devices, by the figures of the SG13G2 Process Specification (section Bipolar Parameters) under the conditions of its attachment of measurement conditions, at the model sections ``hbt_typ``, ``hbt_bcs`` and ``hbt_wcs`` of ``cornerHBT.lib`` and 27 C. The models are VBIC with self-heating, built into ngspice, so they need no OSDI library, although the kit's ``.spiceinit`` beside each deck still loads its four. One device is the kit's subcircuit with ``Nx=1``, with its default emitter length for ``npn13G2`` and ``le=1u`` for ``npn13G2l`` and ``npn13G2v`` (0.07 by 0.9, 0.07 by 1 and 0.12 by 1 um2 of emitter), and fT and fmax are taken on four devices (``Nx=4``).

Three benches in ``benches/`` hold the circuits. Each writes its sweeps with ``wrdata`` and prints no figure itself. ``python -m opaldrift.devices BENCH`` reads the written data back and prints the figures as ``NAME = VALUE``, as the ``post`` script of signoff's ``[[bench]]`` entries and inside ``opal-drift devices``, so signoff and the project measure with the same code. ``opal-drift devices`` prepends the ``.lib cornerHBT.lib SECTION`` and ``.temp`` lines that signoff supplies.

=========  ==================================  ==================================================================
bench      figure                              circuit and extraction
=========  ==================================  ==================================================================
gummel     ``beta_DEVICE``, ``ic07_DEVICE``    the collector held at the base's voltage through an ammeter (VCB = 0), VBE swept from 0.3 to 1.0 V in 10 mV steps; IC and IC / IB at 0.7 V
early      ``va_DEVICE``                       a bias copy at VBE = 0.7 V and VCB = 0 gives IB, which an output copy takes from a current source while VCE is swept; VA of the least-squares line IC = g (VCE + VA) over 0.7 to 1.1 V
rf         ``ft_DEVICE``, ``fmax_DEVICE``      each device placed twice at VCE = 1.2 V, one driven at the base with the collector AC-grounded and one driven at the collector with the base AC-grounded, so one AC run at 40 GHz gives Y11, Y21, Y12 and Y22; VBE from 0.6 to 1.098 V in 2 mV steps
=========  ==================================  ==================================================================

fT is 40 GHz times abs(h21), with h21 = Y21 / Y11, and fmax is 40 GHz times the square root of Mason's unilateral gain U = abs(Y21 - Y12)^2 / (4 (Re Y11 Re Y22 - Re Y12 Re Y21)), each at its peak over VBE. A peak that lies at either end of the sweep fails the bench, because the sweep would then under-report it. With 10 mV steps the sharp fmax peak of ``npn13G2v`` (at VBE = 0.826 V) read 0.8 % low, so the sweep takes 2 mV steps. An Early sweep that does not reach both ends of its window fails, and points outside the window are not used. A missing data file, a point that is not a number, a current of the wrong sign and VBE points of the two runs that differ fail with the bench named.

The figures of the three devices at the three sections are below, from ``make devices`` at commit 2334431 on two cores, and BVCEO from ``opal-drift devices`` at commit ec6e5d6. The specification's limits hold at ``hbt_typ``. ``signoff/sg13g2_hbt.toml`` prints the other two sections beside them with rows that gate nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ``npn13G2`` typ / bcs / wcs
     - ``npn13G2l`` typ / bcs / wcs
     - ``npn13G2v`` typ / bcs / wcs
     - limit at ``hbt_typ``
   * - BETA
     - 722.1 / 1,347 / 403.4
     - 717.6 / 1,336 / 401.4
     - 772.9 / 1,439 / 432.4
     - 300 to 1,200
   * - IC07 (uA)
     - 3.687 / 4.648 / 2.729
     - 3.824 / 4.821 / 2.830
     - 4.724 / 5.955 / 3.497
     - 2.6 to 5.2 (``npn13G2v`` 3.4 to 6.2)
   * - VA (V)
     - 18.62 / 9.92 / 31.82
     - 19.04 / 10.16 / 32.50
     - 231.8 / 230.4 / 229.1
     - at least 150
   * - fT (GHz)
     - 353.3 / 429.1 / 295.9
     - 351.9 / 428.2 / 294.2
     - 105.2 / 124.4 / 90.5
     - at least 300, 280 and 90
   * - fmax (GHz)
     - 456.4 / 591.3 / 361.3
     - 457.2 / 591.8 / 363.1
     - 267.7 / 341.2 / 215.0
     - at least 400, 380 and 280
   * - BVCEO (V), base open, extrapolated over JC = 0.3 to 0.75 mA/um2
     - 1.603 / 1.492 / 1.721
     - 1.608 / 1.497 / 1.727
     - 2.540 / 2.386 / 2.705
     - none in the limits file (the specification: at least 1.4 V, target 1.6 V; ``npn13G2v`` at least 2.2 V, target 2.5 V)

Three figures miss the limits of ``signoff/sg13g2_hbt.limits.toml`` at ``hbt_typ`` and stand on the pending list with their values: VA of ``npn13G2`` and ``npn13G2l``, and fmax of ``npn13G2v``. The limits file gives VA a minimum of 150 V, where the SG13G2 Process Specification (section Bipolar Parameters) gives 150 V in its target column and no minimum, as read from the text positions of the kit's copy; the figure is judged by the limits file, which the project copies unchanged. With IB held, the model's base-collector avalanche (``avc1``, ``avc2``) adds to the base drive as VCE rises, and at an IB of about 5 nA that sets the slope. On a copy of the model file outside the repository with ``avc1`` set to zero, VA came out 217 V for ``npn13G2`` and 227 V for ``npn13G2l``.

Breakdown is measured in ``opal-drift devices`` only, because ``signoff/sg13g2_hbt.limits.toml`` holds no breakdown row, and the table gives the specification's own figures beside it as read from the kit's copy. BVCEO follows the specification's condition: the collector current of one device is forced with the base open, from 0.27 to 0.78 mA/um2 of emitter in steps of 0.03, and BVCEO is the intercept at IC = 0 of the least-squares line of VCE against IC over 0.3 to 0.75 mA/um2. A forced current keeps the base-open device clear of the thermal runaway that a voltage sweep met near 3 V, and the figure does not depend on ngspice's ``gmin`` (1.602856 V for ``npn13G2`` at the default and at 1e-12, 1.602858 V at 1e-15), where the collector voltage at which a voltage sweep reaches 1 uA moved from 1.560 V at 1e-12 to 2.048 V at 1e-15. BVCBO and BVEBO cannot be given by these models. In VBIC the avalanche current is the base-collector junction current times a finite factor, and with the emitter open no transistor gain feeds it back, so IC reaches only 3e-11 A at 10 V, short of the specification's 0.1 uA, and that current is ngspice's ``gmin`` (4e-14 A with ``gmin`` at 1e-15 S). VBIC has no base-emitter breakdown, and the base-emitter current reaches 1e-11 A at 5 V. The ``gmin`` runs were made outside the repository on copies of the benches.

``opal-drift devices --corner SECTION`` prints every figure beside the specification's limits, the breakdown figures and the reasons for the ones not given, and writes them to ``build/reports/devices_SECTION.csv`` with the Gummel plot and fT against IC as PNG. ``opal-drift diff`` with two ``hbt=SECTION`` configurations, each of which may be joined with ``reltol=`` and ``method=``, prints every figure's change worst first, with a tolerance of 1 % per figure, and ``--check`` exits 1 when a figure passes it. The planted fault ``rf-ports-swapped`` of ``signoff/sg13g2_hbt.toml`` swaps the two ports in a copy of the extraction. fT of ``npn13G2`` then falls to 28.36 GHz, against at least 300, and signoff catches it on that row. fmax does not change, because U is the same with either port first. The benches are DC and AC runs, with no transient, so they add no accepted time points. ``make devices`` took 5.5 to 5.8 CPU seconds a section and signoff's run of the benches, with the fault, about 29 s on two cores, at commit 2334431.

Error histograms
----------------

``opal-drift report`` runs after signoff in ``make check``. It prints, and writes as PNG under ``build/reports/CORNER/``, a histogram of the signed error in percent for each arc class (combinational rise, combinational fall, enable, disable) and quantity (delay, slew), from three sources:

* the written tables against the kit's shipped tables, from signoff's ``models/reference.CORNER.csv``,
* the written tables against signoff's own ngspice runs at grid points and between them, from the ``arcs`` items of signoff's ``report.json``, where a default group inside signoff's range over its side states counts as no error and one outside it is measured from the nearer end, and a three-state output is taken at signoff's load, without the pin's own capacitance,
* the written tables against ngspice at every unseen point of ``opal-drift check``, which the check saves in ``build/checks/CORNER/unseen.json``,
* the receiver's delay behind each played-back waveform against that behind the cell, at every playback point of ``opal-drift check``, which the check saves in ``build/checks/CORNER/playback.json``; the disable groups, which have none, are named with the reason.

Each class prints its count, its median error size and its largest error with its sign. A missing file, a missing section or a line that cannot be read stops the report with the file named. signoff simulates no disable group, so that class appears only among the unseen points. The timed-path histogram comes with its gate. The short report in ``results/`` holds the summaries of one run and names it.

Results
-------

The figures below come from ``.ci/run`` (``make -j2 check``) on a clean clone of commit 9082e80, on two cores of its own (``taskset -c 0,1``).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - made by
   * - kit median error, ``tt_1p20V_25C``, eight cells
     - 2.35 % of 12,384 entries, ``sg13g2_inv_1`` furthest at 5.94 %
     - signoff ``reference``
   * - worst error at the unseen points, 19,836 points of 84 tables from 19,551 simulated points
     - 0.882 of its bound (``sg13g2_xor2_1`` B to X default group, fall)
     - ``opal-drift check``
   * - worst ECSM crossing at the unseen points, 55,920 crossings of 24 tables
     - 0.990 of its bound (``sg13g2_a221oi_1`` A1 to Y rise, 60 % crossing at 848.2 ps and 2.87 fF)
     - ``opal-drift check``
   * - worst centre error after refinement
     - 0.83 of its bound (``sg13g2_ebufn_2``, on its 12 by 15 rise grid)
     - ``opal-drift characterize`` (``characterize.json``)
   * - signoff ``arcs`` items
     - 336 of 347 passed, and the other 11 stand on 'tool:' rows
     - signoff ``arcs``
   * - signoff items of ``sg13g2_ebufn_2`` at the load OpenSTA sums
     - 14 of 16 passed, and the other 2 stand open on rows that name the fixed-step run which contradicts signoff's own simulation (section Corners)
     - ``opal-drift convention``
   * - groups left out whole, and groups written without waveforms
     - 18 (the 15 ``sg13g2_a221oi_1`` chains that OpenSTA's slew merge makes miss, design review R60, and the other edge of three of their states), and 58 (playback 20, unseen crossings 38)
     - ``opal-drift characterize``
   * - cells of ``adder4`` after mapping
     - 25: ``sg13g2_a221oi_1`` 1, ``sg13g2_mux2_1`` 4, ``sg13g2_nand2_1`` 12, ``sg13g2_xor2_1`` 8, none unmapped
     - ``opal-drift check``
   * - the adder's carry path, ngspice against OpenSTA
     - 455.03 against 454.27 ps for a rising cin (-0.17 %), 487.44 against 498.32 ps for a falling one (+2.23 %)
     - ``opal-drift check``
   * - table points of the CI library
     - 13,722
     - ``opal-drift characterize``
   * - CPU time of the characterisation, ngspice included, the unseen points' runs among them
     - 2,359.9 s, 163.8 accepted time points a table point and 164.0 a gate point
     - ``opal-drift characterize``
   * - kit median error of the pads, ``typ_1p2V_3p3V_25C``
     - 4.1 % of 252 delays and slews at the kit's grid points (``sg13g2_IOPadOut4mA`` 4.0 %, ``sg13g2_IOPadIn`` 5.1 %)
     - ``opal-drift check``
   * - worst error of the pads at the unseen points, 399 points of 3 tables, and their worst ECSM crossing over 3,990 crossings
     - 0.609 of its bound (``sg13g2_IOPadIn`` fall slew at 2,766.7 ps and 2.00 fF), and 0.764 (its 80 % crossing at 3,133.3 ps and 9.33 fF)
     - ``opal-drift check``
   * - signoff of the pads
     - SIGNOFF PASS: ``liberty`` 10 of 10, ``logic`` 2 of 2, ``arcs`` 14 of 14 items, ``reference`` N/A (section Pads)
     - signoff
   * - pad groups left out
     - 1, ``sg13g2_IOPadIn`` rise (design review P6)
     - ``opal-drift characterize``

Before the time step was repaired, the three-cell library took 89.7 CPU seconds for 1,238 table points (0.072 s a point) at commit 9fc9776, timed with ``/usr/bin/time`` on a fresh build folder with ``--jobs 4`` on an 8-core machine. The pilot runs took about as much of that time as the measured runs. Over the 49 shipped points of ``sg13g2_a221oi_1`` A1 rise, the pilots took 18,561 time points and the measured runs 15,453, counted with ``length(time)`` after each ``tran`` of the deck of commit f56330a, in a copy of the deck outside the repository. On a deck of ten ``sg13g2_a221oi_1`` points counted the same way, the plain pilot ramp of commit 42fc734 took 2,148 time points against 3,269 before, and the measured runs 3,181.

Scans of the three-cell library far denser than the gate, at every twelfth of every interval along every grid line and every sixth of both axes inside every grid cell, found at most 0.827 of the bound. They are described in the design review, with a line scan of ten default groups at every sixth of every interval.

The median errors per cell and table below were computed from signoff's ``models/reference.tt_1p20V_25C.csv`` of the run at commit 42fc734, as the absolute difference over the kit's value. They cover every point of the written grids, refined points included, and every ``when`` and default group. signoff leaves the disable groups out of this comparison. The enable fall of ``sg13g2_ebufn_2`` is 31.4 % faster than the kit's in median (1.27 ns against 2.18 ns at 18.6 ps and 607.4 fF), although its A to Z fall agrees with the kit within 2.5 % and goes through the same pull-down stack, and signoff's own simulation of the enable fall agrees with the table within 0.29 of the bound once the pin's capacitance is added. How the kit's enable tables were measured is not known.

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
     - 5.1 %
     - 3.6 %
     - 5.3 %
     - 3.8 %
   * - ``sg13g2_buf_8``
     - 5.9 %
     - 7.5 %
     - 3.1 %
     - 5.7 %
   * - ``sg13g2_xor2_1``
     - 1.6 %
     - 2.1 %
     - 1.3 %
     - 1.7 %
   * - ``sg13g2_mux2_1``
     - 1.6 %
     - 1.5 %
     - 1.5 %
     - 1.9 %
   * - ``sg13g2_a221oi_1``
     - 2.4 %
     - 4.5 %
     - 2.7 %
     - 4.6 %
   * - ``sg13g2_nand3b_1``
     - 2.8 %
     - 1.4 %
     - 2.2 %
     - 1.1 %
   * - ``sg13g2_ebufn_2``
     - 1.8 %
     - 6.8 %
     - 1.5 %
     - 1.5 %

Pin capacitances of the run at commit 42fc734 stand beside the kit's shipped values below, the capacitance of Z with its driver off included. The kit's values were read for this comparison only and are never written. The project's values are mostly higher because the charge over the swing contains the Miller charge of the full output swing into the first load index, and the quasi-static second calculation below gives the same charge for ``sg13g2_inv_1``. The inputs of ``sg13g2_xor2_1`` agree with the kit within 6 %, and why their share of Miller charge is smaller was not examined. signoff compares the capacitance of every input within a factor of 1.35 of its own charge measurement, and every item passed. It does not compare Z's, and the kit's fall value of Z (7.404 fF) lies above both of the project's charges (4.86 and 5.153 fF).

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
   * - ``sg13g2_xor2_1`` A
     - 5.800
     - 5.801
     - 5.814
     - 5.677
   * - ``sg13g2_xor2_1`` B
     - 4.919
     - 5.050
     - 5.217
     - 5.054
   * - ``sg13g2_mux2_1`` A0
     - 3.524
     - 3.525
     - 2.823
     - 2.738
   * - ``sg13g2_mux2_1`` A1
     - 3.524
     - 3.525
     - 2.927
     - 2.842
   * - ``sg13g2_mux2_1`` S
     - 6.118
     - 6.119
     - 5.097
     - 5.004
   * - ``sg13g2_a221oi_1`` A1
     - 3.553
     - 3.668
     - 2.941
     - 2.992
   * - ``sg13g2_a221oi_1`` A2
     - 3.497
     - 3.523
     - 3.051
     - 2.954
   * - ``sg13g2_a221oi_1`` B1
     - 3.579
     - 3.674
     - 2.916
     - 2.933
   * - ``sg13g2_a221oi_1`` B2
     - 3.522
     - 3.529
     - 3.085
     - 2.956
   * - ``sg13g2_a221oi_1`` C1
     - 3.748
     - 3.750
     - 2.933
     - 2.778
   * - ``sg13g2_nand3b_1`` A_N
     - 2.798
     - 2.799
     - 2.253
     - 2.193
   * - ``sg13g2_nand3b_1`` B
     - 3.693
     - 3.607
     - 3.079
     - 2.867
   * - ``sg13g2_nand3b_1`` C
     - 3.683
     - 3.587
     - 3.111
     - 2.869
   * - ``sg13g2_ebufn_2`` A
     - 3.299
     - 3.301
     - 2.655
     - 2.578
   * - ``sg13g2_ebufn_2`` TE_B
     - 6.085
     - 6.298
     - 6.580
     - 6.181
   * - ``sg13g2_ebufn_2`` Z, driver off
     - 4.416
     - 5.153
     - 4.499
     - 7.404

Second calculations in the tests compare one point of each kind of figure with an independent run, and the tests bound the difference. Every row below was run on the one-run decks of commit 2c148c5 from the Python API with the tests' own reference decks, in a script outside the repository, except the lookup row, which is from a run at commit c1f000b on code that has not changed since, and the last row, which was run on the same decks with ``trtol=0.007`` at commit 08ca282 with a signoff run limited to its ``arcs`` check on ``sg13g2_ebufn_2``.

.. list-table::
   :header-rows: 1

   * - figure
     - second calculation
     - difference seen
     - test bound
   * - ``sg13g2_inv_1`` delay and slew at 96.6 ps and 23.4 fF, both edges
     - fixed 0.05 ps step, trapezoidal integration, ``reltol`` 1e-5, crossings found in Python (``tests/test_simulation.py``)
     - 0.060 % at most (rise slew)
     - 1 % or 0.3 ps
   * - ``sg13g2_inv_1`` fall delay and slew at 18.6 ps and 108 fF
     - the same, at a fixed 0.1 ps step
     - 0.0085 % at most (delay)
     - 0.5 %
   * - ``sg13g2_buf_8`` delay and slew, rise at 96.6 ps and fall at 1.263 ns, both at 187.2 fF, measured after the 1 fF point of the row
     - the same, at a fixed 0.1 ps step
     - 0.029 % at most (rise slew, 101.37 ps against 101.34 ps)
     - 0.5 %
   * - ``sg13g2_xor2_1`` B to X rise with A low at 18.6 ps and 23.4 fF, whose internal stage switches after the input edge
     - the same, at a fixed 0.1 ps step
     - 0.063 % at most (slew), delay 200.13 ps against 200.13 ps
     - 0.2 %
   * - ``sg13g2_xor2_1`` B to X fall with A low at 18.6 ps and 1 fF, every level from 5 to 95 %, where the output dips before the edge
     - the same, at a fixed 0.1 ps step, each level at its last crossing
     - 0.088 % of the 10 to 90 % span (31.4 ps) at most, at the 5 % level, and the 95 % point at 60.09 ps against 60.11 ps
     - 0.5 % of that span
   * - delay and slew at the slowest input into the smallest load (2.5074 ns, 1 fF), ``sg13g2_xor2_1`` A to X fall with B low and ``sg13g2_inv_1`` rise
     - the same, at a fixed 0.02 ps step
     - 0.113 % (``sg13g2_xor2_1`` slew, 70.887 against 70.807 ps) and 0.168 % (``sg13g2_inv_1`` slew, 225.764 against 225.385 ps)
     - 0.2 %
   * - the same ``sg13g2_buf_8`` points, alone and after the 1 fF point in one deck
     - the point measured alone
     - none (equal to the last printed digit)
     - 0.2 %
   * - ``sg13g2_inv_1`` pin capacitance, both edges (3.75 fF)
     - quasi-static charge, integrated from AC analyses over the input bias (``tests/test_simulation.py``)
     - 0.002 %
     - 0.5 %
   * - delay and slew between grid points of a written table
     - OpenSTA's own lookup (``report_dcalc``) against the project's bilinear interpolation (``tests/test_characterize.py``)
     - 3e-6
     - 0.1 %
   * - ``sg13g2_ebufn_2`` disable delays at 18.6 ps, both edges (39.18 ps 0Z, 25.52 ps 1Z)
     - fixed 0.05 ps step with Z held at mid-rail, the driven current and its last crossing of a tenth of it found in Python (``tests/test_simulation.py``)
     - 0.042 % at most
     - 1 % or 0.3 ps, and the two edges must differ by more than both bounds
   * - ``sg13g2_ebufn_2`` disable delay, 1Z at 18.6 ps, at 8.4, 367.4 and 607.4 fF
     - the same point at every load, and the largest load alone in its deck
     - none (equal to the last printed digit)
     - equal
   * - ``sg13g2_ebufn_2`` enable rise with A high at 18.6 ps and 5.4993 fF, from Z held at 0 V
     - fixed 0.05 ps step with the same initial condition
     - 0.069 % at most (slew)
     - 1 %
   * - capacitance of Z with the driver off, rise with A low and fall with A high (4.413 and 5.151 fF)
     - fixed 0.05 ps step, the source current integrated in Python
     - 0.026 % at most
     - 0.5 %, and the two edges must differ by more than that
   * - ``sg13g2_inv_1`` driving three released outputs at 18.6 ps, both edges
     - the same inverter driving three written capacitances of Z in ngspice
     - 8.0 % (rise) and 8.5 % (fall) fast, a listed miss (design review R37)
     - 5 % or 2 ps, expected to fail
   * - delay and slew of ``sg13g2_ebufn_2`` at signoff's points
     - signoff's own ngspice runs, with the written capacitance of Z added to the load (``opal-drift convention``)
     - 0.47 of the bound at most (A to Z fall slew at 329.4 ps and 8.404 fF, 44.75 against 43.72 ps)
     - 5 % or 2 ps

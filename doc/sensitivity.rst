Supply sensitivity
==================

The bench's second job is the sensitivity of each arc's delay T to its supply V, S = (dT/T)/(dV/V), simulated in the fixture of Alioto and Palumbo, "Impact of Supply Voltage Variations on Full Adder Delay: Analysis and Comparison" (IEEE Transactions on VLSI Systems, 2006), called the supply-sensitivity paper below, and predicted with that paper's closed form from an alpha-power fit of the kit's low-voltage devices. ``opal-drift sensitivity --corner C`` runs it for every driven arc of the eight cells, and ``--sample`` for the first driven arc of each cell, which ``make check`` runs at tt_1p20V_25C. ``make sensitivity`` runs every corner.

Simulated sensitivity
---------------------

S is taken by central difference about the corner's supply V,

    S(h) = (T(V(1+h)) - T(V(1-h))) / (2 h T(V)),   h = 0.05 and 0.10,

where T is the delay of the cell under test in the paper's fixture (its Section II, Fig. 2): a driver copy of the cell, the cell under test, a receiver copy and one more copy, every side input at the arc's state and every copy on the varied supply. The fixture is the one that playback and the timed paths use (``decks/fixture.sp.j2``, and the method document, section The fixture and playback). T runs from the cell under test's input 50 % crossing to its output's, both on its own nets, and the thresholds move with the supply. Each supply is a run of its own, with the same stop, largest step and retries as every fixture run, so no figure depends on another run.

An ideal ramp, 100 ps from 20 to 80 % of the swing, feeds the fixture, and its time does not change with the supply. One driver copy does not regenerate that edge, so a one-stage cell's S follows the ramp as much as the cell: ``sg13g2_inv_1`` A to Y rising gave S(0.05) -1.537 with the 100 ps ramp straight into the driver and -2.061 with 30 ps, at commit 0a7ae61. The ramp therefore feeds the driver through shaping copies of the same cell, each at the driver's side state and on the varied supply, so that the driver's input edge is a cell's own edge at that supply, as in a chain of equal stages. S is taken with one and two copies, and with three where those two differ at either step by more than 1 % of S. The arc's S is that of the most copies once it lies within 1 % of the one with one copy fewer. An arc whose S still moves by more after three copies is printed with its figures and stands on the pending list as ``opal-drift:sensitivity:source:ARC/CORNER``, and ``opal-drift sensitivity`` fails when that row is missing. The closed-form errors and the paper's claims are taken from the settled figures. The figure with no copy is printed beside them as the source-bound figure, so that the change can be read.

The timed paths and playback keep their single driver copy and their ramp, because their figures are delays of the library against ngspice in one circuit, not derivatives with respect to the supply.

Disable arcs have no figure, because a released output is not a driven stage. The report counts them.

The range of the models
~~~~~~~~~~~~~~~~~~~~~~~

The header of ``cornerMOSlv.lib`` gives 1.5 V as the largest drain-source voltage of ``sg13_lv_nmos`` and ``sg13_lv_pmos``. A step runs only where VDD(1+h) is at most 1.5 V. At tt_1p50V_25C (1.575 V and 1.65 V) and ff_1p65V_m40C (1.7325 V and 1.815 V) both steps are refused, the command prints that the corner lies outside the models' range, and the CSV report writes ``refused`` in place of every figure. Each of the two corners stands on the pending list under ``opal-drift:sensitivity:CORNER``. The other six corners run both steps; the largest supply among them is ss_1p35V_125C at h = 0.10, 1.485 V.

The alpha-power fit
-------------------

``decks/iv.sp.j2`` sweeps one device, W = 1 um and L = 0.13 um, with |VDS| = VDD and VGS from 0 V to VDD in 5 mV steps, at the corner's section and temperature. Where VDD passes 1.5 V the sweep ends at 1.5 V. The law

    I = K (VGS - VT)^alpha

is fitted with lmfit, weighted by 1/I so that each point counts by its relative error, over VGS from VT + 0.1 V to VDD. VT is a result of the fit, so the fit is run again on the range that its own VT gives until the range stays the same, at most ten rounds. The fit starts from the two-point estimate below. The residual is the rms relative error over the fitted points. A sweep that is not evenly spaced and rising, a point that is not a number, a current of the wrong sign, a current that does not rise with VGS within the range, a fit that does not converge or one that ends on a bound of alpha (0.5 or 3) fails with a message.

The paper's own estimate (its Section III-A) is computed on the same sweep as a second calculation. alpha follows from the currents at VDD and VDD/2, I(VDD)/I(VDD/2) = ((VDD - VT)/(VDD/2 - VT))^alpha, and VT is where I^(1/alpha), a straight line over VDD/2 to VDD, reaches zero. Each needs the other, and taking them in turn does not settle on these devices: near the answer at tt_1p20V_25C the VT that the line gives moves about 1.2 times as far as the VT it was given, for both devices, so the turns run away from it. VT is therefore the root, found by Brent's method between 1 mV and VDD/2 less 1 mV, of the line's VT for the alpha that VT gives, less VT.

The closed form
---------------

The equations of the supply-sensitivity paper did not survive its transcription, so both forms are derived here from the paper's assumptions (its Section III-A): the stage is one transistor, in saturation throughout, discharging a linear capacitance C from VDD, driven by a ramp that reaches VDD in a time t_r and is driven and loaded by an equal stage.

The input is v(t) = VDD t/t_r, and the nMOS conducts once v passes VT, at t = v_T t_r with v_T = VT/VDD. Up to the end of the ramp it removes the charge

    Q_r = integral from v_T t_r to t_r of K (VDD t/t_r - VT)^alpha dt = K (VDD - VT)^(alpha + 1) t_r / ((alpha + 1) VDD) = I_0 t_r (1 - v_T) / (alpha + 1),

with I_0 = K (VDD - VT)^alpha, and after it the constant I_0. The output reaches VDD/2 once C VDD/2 has left. If that is after the ramp has ended, at t_50 = t_r + (C VDD/2 - Q_r)/I_0, the delay from the input's 50 % crossing at t_r/2 is

    T = t_r/2 - t_r (1 - v_T)/(alpha + 1) + C VDD/(2 I_0).

A stage in a chain of equal stages sees an input edge like its own output edge. The paper takes the input's rise time as twice the delay, t_r = 2T, which makes the first two terms T - 2T (1 - v_T)/(alpha + 1), so

    2T (1 - v_T)/(alpha + 1) = C VDD/(2 I_0),
    T = (alpha + 1) C VDD^2 / (4 K (VDD - VT)^(alpha + 1)).

With t_r = 2T the output crosses at t_50 = t_r/2 + T = t_r, on the end of the ramp, so the form taken for a crossing after the ramp is the one that holds. S is the logarithmic slope of T in VDD:

    S = d ln T / d ln VDD = 2 - (alpha + 1) VDD/(VDD - VT) = 2 - (alpha + 1) x/(x - 1) = -((alpha - 1) x + 2)/(x - 1),   x = VDD/VT.

For an ideal step input, t_r = 0 and T = C VDD/(2 I_0) = C VDD/(2 K (VDD - VT)^alpha), so

    S = 1 - alpha x/(x - 1) = -((alpha - 1) x + 1)/(x - 1),

the same form with 1 in place of 2 (the paper's Section VI-A). A rising output is the same with the pMOS, its |VGS| and |VT|.

Checked by hand at alpha = 1.3, VT = 0.4 V, VDD = 1.2 V: x = 3, so the ramp form gives -(0.3 x 3 + 2)/2 = -1.45 and the step form -(0.9 + 1)/2 = -0.95. The slope of T itself at the same point, by central difference with h = 0.0001, is -1.4500000 for the ramp and -0.9500000 for the step, and with h = 0.05, the simulated step, -1.4619 and -0.9555, so the finite step alone moves S by under 1 % here. ``tests/test_sensitivity.py`` keeps both hand values and compares both forms with the slope of their delay at a second point.

A cascade
~~~~~~~~~

A cell of several stages has T = sum T_i, so dT/T = sum (T_i/T)(dT_i/T_i) and

    S = sum(T_i S_i) / sum(T_i),

the delay-weighted mean of its stages (the paper's Appendix I). Checked by hand on two unequal stages, 1 ps with S = -1 and 3 ps with S = -2: (-1 - 6)/4 = -1.75 in either order.

The stages of an arc are read from the fixture run at the nominal supply. Every net of the kit's netlist that drives a transistor gate and is not a port is probed, and a net that crosses mid-rail between the cell under test's input and output crossings ends a stage there. Each stage is predicted with the fit of the device that pulls its end node: nMOS for a falling node, pMOS for a rising one, the last stage ending at the output. A cell whose netlist calls another subcircuit fails, because its stages would be hidden. ``sg13g2_buf_8``'s ``net1`` gives two stages, and ``sg13g2_mux2_1``'s select arcs three.

The model error is the predicted S less the simulated S(0.05), over the simulated S(0.05). The paper's own errors are printed beside the bench's, for comparison only: at most 22, 19 and 18 % for its three Mirror full adder designs in 90 nm (its Section III-B) and at most 18 % for the ring oscillator stage (its Section III-A). They are never pass marks, and the study has no gate.

Tests
-----

``tests/test_sensitivity.py`` holds the fit on synthetic currents with known alpha, VT and K (recovered within 1 %, as is the two-point estimate), noisy and garbled sweeps, the fit ending on its bound, the closed forms and the cascade by hand, the range rule at 1.5 V plus and less one millivolt, the stages of a flat and of a hierarchical netlist, and one arc's S(0.05) against a second simulation: ``sg13g2_inv_1`` A to Y rising at tt_1p20V_25C, whose delay at the three supplies comes from three separate plain decks of four inverters with a fixed 0.05 ps step (``tests/cases/sensitivity_chain.sp.j2``), combined by hand in the test. In a run of this test on the change that built the study, the study gave -1.5365 and the plain decks -1.5370; the test's bound is 1 %. The shaping copies are held to a recorded case of ``sg13g2_inv_1`` A to Y rising (``tests/cases/sensitivity_copies_inv_1.json``), which settles at three copies and not at two, to cases just inside and just past 1 % at either step in both directions, to the pending row of an arc that has not settled, and to garbled or missing fixture runs, which fail with the arc named. The study's S(0.05) with its settled copies agrees within 0.5 % with three fixed-step chains of the same copies run by hand.

Ring oscillator
---------------

``decks/ring.sp.j2`` is a ring of eleven ``sg13g2_inv_1``, started by an initial condition that sets the nodes at alternate rails, which the odd count cannot hold. Eleven stages make a period of 22 stage delays, so every node settles at its rail between its edges and each stage sees a whole edge from an equal stage; with three or five stages a node would switch again before it has settled. The deck measures the k-th mid-rail crossings of two neighbouring nodes with ``meas``. The period is the mean of four periods after the first two, which must agree within 1 % of their mean, or the ring has not settled and the run fails. A run too short for its periods is run again twice as long, at most six times, and a ring that still does not oscillate fails with a message, never with a zero. The stage delay is the period over twice the number of stages. S(h) of the stage delay is taken at the same supplies and corners as the arcs. The prediction weights the nMOS closed form by the fall delay of a stage and the pMOS one by its rise delay, both measured on the ring.

The paper's claims, as measured
-------------------------------

``opal-drift sensitivity --claims`` measures the paper's two claims on SG13G2 and reports what it finds. Load independence is checked as the paper checks it (its Section III-A): the same capacitor on the output of every copy of the fixture, driver included, and on every node of the ring, at 0, 4, 16 and 64 fF, for the first driven arc of each cell and for the ring. The cell under test's delay is printed at each load, to show that the operating point moved. Sizing independence is the spread of S over rings of ``sg13g2_inv_1``, ``sg13g2_inv_2``, ``sg13g2_inv_4`` and ``sg13g2_inv_8``. The spread is the largest less the smallest S over the magnitude of their mean. A VDD sweep of the ``sg13g2_inv_1`` ring runs S(0.05) at eight supplies from 1.5 times the mean fitted VT to 1.5 V / 1.05, the largest supply whose step stays within the models' range, and plots |S| simulated and predicted against VDD/VT, with the model error, to ``build/reports/ring_sweep_CORNER.png``.

Results at tt_1p20V_25C
-----------------------

The figures below come from ``make sensitivity-report`` at commit a25d820 on 2 cores (``results/sensitivity_tt_1p20V_25C.txt``, which holds every arc). The figures of the other corners come from ``make -j3 sensitivity JOBS=2`` at commit 0a7ae61, with the ramp straight into the driver, and have not been run again with the shaping copies.

The fit over VT + 0.1 V to 1.2 V gives, for ``sg13_lv_nmos``, alpha 2.448, VT 0.331 V and K 6.132e-4 A/V^alpha with an rms residual of 3.94 % over 154 points, and for ``sg13_lv_pmos`` alpha 2.136, VT 0.341 V and K 3.057e-4 A/V^alpha with 2.06 % over 152 points. The paper's two-point estimate on the same sweeps gives alpha 2.117 and VT 0.386 V (nMOS), alpha 1.975 and VT 0.371 V (pMOS). Both alphas lie above the paper's range of 1 to 2, because the fit range starts near VT, where the law bends.

Every one of the 80 driven arcs settles: 78 at two shaping copies and the two arcs of ``sg13g2_inv_1`` at three. The convergence of S(0.05) for the first driven arc of each cell is:

.. list-table::
   :header-rows: 1

   * - arc
     - no copy (source-bound)
     - 1 copy
     - 2 copies
     - 3 copies
   * - ``sg13g2_inv_1`` A to Y rising
     - -1.537
     - -1.891
     - -2.052
     - -2.057
   * - ``sg13g2_nand2_1`` A to Y rising, B high
     - -1.729
     - -2.205
     - -2.215
     -
   * - ``sg13g2_buf_8`` A to X rising
     - -1.944
     - -2.049
     - -2.049
     -
   * - ``sg13g2_xor2_1`` A to X rising, B low
     - -2.097
     - -2.096
     - -2.097
     -
   * - ``sg13g2_mux2_1`` A0 to X rising, A1 high, S low
     - -2.187
     - -2.186
     - -2.186
     -
   * - ``sg13g2_a221oi_1`` A1 to Y rising, A2 high, B1, B2 and C1 low
     - -2.137
     - -2.091
     - -2.090
     -
   * - ``sg13g2_nand3b_1`` A_N to Y rising, B and C high
     - -2.075
     - -2.101
     - -2.101
     -
   * - ``sg13g2_ebufn_2`` A to Z rising, TE_B low
     - -2.074
     - -2.081
     - -2.081
     -

The arcs of ``sg13g2_inv_1`` and ``sg13g2_nand2_1`` follow the ideal ramp most, and their source-bound figure lies 15 to 25 % below the settled one in magnitude. With three copies ``sg13g2_inv_1`` A to Y rising gives -2.057, against the ring's -2.074. Cells of two stages regenerate the edge inside themselves and move by less, though some arcs of ``sg13g2_a221oi_1`` move by up to 0.32 (C1 to Y rising with the other inputs low).

Over the 80 settled arcs, S(0.05) runs from -1.934 to -2.420, and the closed form predicts -2.38 to -2.76. The model error has a median of 19.0 % and a largest magnitude of 31.9 %, on ``sg13g2_inv_1`` A to Y falling; the closed form predicts a larger magnitude than the simulation for every arc. Against the source-bound figures of commit 0a7ae61 the same comparison gave a median of 19.8 % and a largest of 71.2 %. The paper's errors of at most 22 % for its full adders and 18 % for its ring are beside them for comparison only.

The ring of eleven ``sg13g2_inv_1`` has a stage delay of 26.39 ps, S(0.05) -2.074 and S(0.10) -2.146, against a prediction of -2.572, a model error of -24.0 %. At the other corners in range the ring's model error is -21.2 % (ss_1p08V_125C), -25.8 % (ff_1p32V_m40C), -24.0 % (ss_1p35V_125C), -24.7 % (sf_1p20V_25C) and -23.3 % (fs_1p20V_25C), from the run at commit 0a7ae61.

Load independence, S(0.05) over 0, 4, 16 and 64 fF on every stage of the fixture, shaping copies included, and on every node of the ring: the ring spread by 1.6 % while its stage delay grew from 26.4 to 318.4 ps. Among the fixtures, ``sg13g2_inv_1`` spread by 1.0 % (its delay from 26.2 to 317.5 ps), ``sg13g2_nand2_1`` by 1.2 % and ``sg13g2_buf_8`` by 1.5 %, and the other cells by 2.4 % (``sg13g2_mux2_1``) to 8.4 % (``sg13g2_ebufn_2``). With the ramp straight into the driver, at commit 0a7ae61, the one-stage arcs had spread by 28.2 and 24.9 %, because the load took over from the source. Sizing independence over rings of ``sg13g2_inv_1`` to ``sg13g2_inv_8`` is 1.6 % at both steps.

The VDD sweep of the ring runs from VDD/VT 1.50 to 4.25. The model error is within about 5 % up to VDD/VT 2.7 and grows from there to -40.5 % at 1.43 V: near the threshold the closed form follows the simulation, and the larger VDD/VT, the more it overstates |S|. The paper's ring oscillator error, at most 18 %, is beside it for comparison only.

Supply sensitivity
==================

The bench's second job is the sensitivity of each arc's delay T to its supply V, S = (dT/T)/(dV/V), simulated in the fixture of Alioto and Palumbo, "Impact of Supply Voltage Variations on Full Adder Delay: Analysis and Comparison" (IEEE Transactions on VLSI Systems, 2006), called the supply-sensitivity paper below, and predicted with that paper's closed form from an alpha-power fit of the kit's low-voltage devices. ``opal-drift sensitivity --corner C`` runs it for every driven arc of the eight cells, and ``--sample`` for the first driven arc of each cell, which ``make check`` runs at tt_1p20V_25C. ``make sensitivity`` runs every corner.

Simulated sensitivity
---------------------

S is taken by central difference about the corner's supply V,

    S(h) = (T(V(1+h)) - T(V(1-h))) / (2 h T(V)),   h = 0.05 and 0.10,

where T is the delay of the cell under test in the paper's fixture (its Section II, Fig. 2): a driver copy of the cell, the cell under test, a receiver copy and one more copy, every side input at the arc's state and every copy on the varied supply. The fixture is the one that playback and the timed paths use (``decks/fixture.sp.j2``, and the method document, section The fixture and playback). T runs from the cell under test's input 50 % crossing to its output's, both on its own nets, and the thresholds move with the supply. Each supply is a run of its own, with the same stop, largest step and retries as every fixture run, so no figure depends on another run.

The driver is driven by an ideal ramp, 100 ps from 20 to 80 % of the swing, as in the timed paths. One driver does not fully regenerate that edge, so S(0.05) is also taken with a 30 ps ramp into the driver and printed beside it. A figure that moves between the two ramps depends on the source, not only on the cell.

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

``tests/test_sensitivity.py`` holds the fit on synthetic currents with known alpha, VT and K (recovered within 1 %, as is the two-point estimate), noisy and garbled sweeps, the fit ending on its bound, the closed forms and the cascade by hand, the range rule at 1.5 V plus and less one millivolt, the stages of a flat and of a hierarchical netlist, and one arc's S(0.05) against a second simulation: ``sg13g2_inv_1`` A to Y rising at tt_1p20V_25C, whose delay at the three supplies comes from three separate plain decks of four inverters with a fixed 0.05 ps step (``tests/cases/sensitivity_chain.sp.j2``), combined by hand in the test. In a run of this test on the change that built the study, the study gave -1.5365 and the plain decks -1.5370; the test's bound is 1 %.

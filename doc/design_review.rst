Design review table
===================

The tables below are filled in as tests land, so a case that no test or run covers yet says so.

Review of the plan
------------------

The design review of the plan looked for failures in ordinary operation, at limits and mode changes, and in the budgets; its eight findings are kept here. Each row is a case that would have failed, with the change made to the plan. None of these cases is about the form of equation (3), so the worked example of ``python3 -m wadrel.sizing worked-example`` covers none of them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 34 16

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The lift is a positive loop of gain P = g_m·dV_SG/I_max, about 2.3 at 20 mA and 1.8 at 10 mA at every corner. Cancelled at the end points, the regulator has right-half-plane poles at 10 and 20 mA and limit-cycles, while every DC bench shows perfect cancellation.
     - High. The regulator oscillates and the DC benches do not show it.
     - The lift is low-pass filtered at 1 to 3 kHz, a factor of four below the main loop's UGF/(P - 1). The sizing code reports P(I) and the filter corner.
     - ``python3 -m wadrel.sizing design`` reports P(I) at each corner (2.5 at 20 mA) and the highest filter corner, 3.67 kHz at slow and hot, and ``tests/test_sizing_design.py`` checks both against closed-form calculations. The loop bench (page "Regulator schematic", section "Loop stability") runs trim codes 0 and 7 at the five loads of the phase-margin row, and with ``--cuts gate,lift`` it prints the lift loop's own gain, whose peak was -11.4 dB at its worst (``signoff run signoff/ldo.toml`` on commit 7482383). Since commit 62fbaa5 CI runs the phase-margin row with the gate cut alone, and the lift loop's gain is held below 0 dB by the row ``lift_loop_gain`` at 5.5 V, 10 uF and 5 mOhm with 1 and 10 mA of load at every corner (-11.57 dB at its highest, ``signoff sim signoff/ldo.toml lift --schematic`` with that row on commit d348543). The load-step ring-down at 1 uF is in the same section.
   * - A Tian probe at VSNS leaves the lift loop closed. With P above 1 it reads 280 deg of margin for a loop that oscillates, and 62 deg for a filtered loop whose true margin is 75 deg.
     - High. Sign-off would pass an unstable regulator.
     - The probe is cut into the net from the gate driver to the pass and sense gates, so it breaks both loops. The phase is unwrapped from DC and the margin is reported in (-180, 180] deg. The VSNS probe is printed beside it.
     - The loop bench (page "Regulator schematic", section "Loop stability"), whose measurement ``tests/test_margin.py`` tests on closed-form loops, among them one with a negative margin and two with right-half-plane poles when broken, which must fail. At 20 mA the VSNS cut agrees with the gate cut within 1.5 deg near the crossover, and at light loads it often gives no margin at all.
   * - The sense device copies the start-up inrush of 0.3 to 0.54 A into R_low. The target rises to 3.66 to 3.89 V and startup_peak fails even with an ideal amplifier.
     - High. A binding row fails at every start-up with 10 uF.
     - The current into R_low is clamped at 1.5 times its 20 mA value, and an output current limit of about 100 mA is taken from the sense path.
     - The clamp and a current limit from the sense path are in the schematic. The release bench holds the output shorted and reads 99.5 to 152 mA over the four corners (``signoff run signoff/ldo.toml`` on commit c6252fc). The start-up bench, which the row startup_peak needs, is not built yet.
   * - A PMOS-pair amplifier with a follower cannot reach the gate voltages needed. At no load the gate must reach 4.70 V at fast and cold, but the follower stops at 3.1 to 4.5 V, so VOUT rises toward VIN. Dropout at slow and hot needs the gate at 1.8 V or less.
     - High. vout_high, iq and dropout fail.
     - The driver is a second gain stage referenced to VIN, spanning 1.8 V or less to VIN - 0.5 V or more. The pass device is sized from the driver's real floor at slow and hot with 30 % margin.
     - On the schematic, before XRB, ``signoff run signoff/ldo.toml`` on commit 10dd29d read the gate at no load at 4.70 V with VIN at 5.5 V at fast_cold (iq bench) and the gate floor at 1.83 V at slow_hot (dropout bench). On commit c6252fc the same command reads dropout of 249 mV at slow_hot, and vout_high, iq and dropout are met at all four corners.
   * - The gate pole was placed from the no-load UGF, which is about 400 times lower than at 20 mA. A 3.6 kHz pole leaves 6 deg of margin at 20 mA and 1 uF.
     - High. The regulator rings or oscillates at full load.
     - Every non-dominant pole is placed at five times the UGF at 20 mA, 1 uF, fast and cold (about 360 kHz), which puts the gate pole above 1.9 MHz.
     - ``python3 -m wadrel.sizing design`` takes the target at 20 mA, 1 uF, fast and cold (at least 2.10 MHz), and ``tests/test_sizing_design.py`` checks that the largest UGF sets it. The loop bench reads 79.9 deg of phase margin at fast_cold, 5.5 V, 20 mA, 1 uF and 5 mOhm, with a crossover of 454 kHz (``signoff run signoff/ldo.toml`` on commit 7482383).
   * - ngspice ignores tc1 and tc2 of ``res_xhigh_po`` because the PDK writes its body with a voltage-dependent value, so it reads 14.80 kOhm from -40 to 125 C. A lift made only of ``res_xhigh_po`` would pass sign-off and leave 10 mV in silicon at 125 C.
     - High. Sign-off cannot see a load_reg failure.
     - The lift's temperature behaviour is carried by triode NMOS, which ngspice does simulate, and R_low holds no ``res_xhigh_po``. A second simulation writes the coefficients onto plain resistors, and the gap is stated in the datasheet.
     - ``python3 -m wadrel.tc`` (``tests/test_xhigh_po_tc.py``) shows one unit flat within 0.01 % from -40 to 125 C with the model library that sign-off loads, against 21.6 % less at 125 C from the kit's own tc1 and tc2. It stands as a listed miss. The droop tracking study (``make study-droop``, page "Droop tracking") reruns the regulation and trim benches at slow_hot and fast_cold with every ``res_xhigh_po`` of the regulator written as a plain resistor with the kit's coefficients, and compares them with the kit's netlist.
   * - The droop rises by about 1.5 times from 27 to 125 C, not 1.2, because the amplifier's gain at a fixed bias also falls. A lift sized for 1.2 leaves 6.7 mV at slow and hot before any other error term.
     - Medium. load_reg fails at slow and hot, and the regulation bench shows it.
     - The droop's temperature ratio is taken from a schematic run of the whole loop, and most of R_low is triode NMOS gated from VOUT.
     - The droop tracking study measures the droop of the whole loop at tt rising 1.63 times from 27 C to 125 C against 1.43 times for the lift (``make study-droop`` on commit b6de862). The regulation bench reads load_reg of 0.1345 % at slow_hot and 4.5 V, met (``signoff run signoff/ldo.toml`` on commit c6252fc), and 0.1487 % at the worst of 20 mismatch samples there (``signoff sim signoff/ldo.toml regulation --corner slow_hot --schematic`` on commit 7482383).
   * - Trim switches are large beside R_low. At C = 300 the LSB is 10.9 Ohm against 362 to 498 Ohm for one switch, so the bit weights become 3.1 and 8.4. Each ``res_xhigh_po`` element also adds 53 Ohm of head.
     - Medium. Both weight rows fail, and the trim bench shows it.
     - The sense current is divided to C of 1000 or more, so R_low is in the kilo-ohm range. Switches are scaled with their segments or the string is tapped, and the sizing code uses an LSB of dR/(1 + r).
     - For the resistor string alone: ``tests/test_layout_rstring.py`` checks the LSB of dR/(1 + r) and the weights against hand values, and the testbench ``benches/rlow_trim.sp`` reads weights of 2.000 and 4.001 on the extracted ``rlow_0p35`` at three corners in ``signoff run signoff/primitives.toml``. The head of a ``res_xhigh_po`` unit in the kit's subcircuit is 233 to 588 Ohm, not 53 Ohm. The regulator's trim bench reads an LSB of 0.77 to 1.50 mV and weights of 1.995 to 1.996 and 3.957 to 3.961 at the three corners in ``signoff run signoff/ldo.toml``.

Second review of the plan
-------------------------

A second pass over the plan found three further cases, which reach the regulator's schematic and benches.

.. list-table::
   :header-rows: 1
   :widths: 34 16 34 16

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R_low is open when VOUT is near 0 V, because its triode NMOS are gated from VOUT. REFGND can then run up toward VIN, and a lift filter on the reference side charges there. When the output is released the regulator starts toward a raised target.
     - High. VOUT can overshoot 3.63 V when a shorted output is released.
     - A long NMOS gated from VIN, about 20 times R_low, returns REFGND to GND when VOUT is low and needs no IBIAS, and it bounds REFGND by the clamp's current. A current limit of about 100 mA bounds the short-circuit current.
     - The release bench (now the testbench ``xschem/tb_release.sch``) and the project's row release_peak (at most 3.63 V). On the first cut of the schematic at tt (a run of the bench on the circuit before commit 75a8852, which added the bench together with the mend, so no commit of that run is recorded) it read REFGND at 5.05 V while shorted and 5.5 V without IBIAS, and 322 mA into the short, though the release itself peaked at only 3.372 V. In ``signoff run signoff/ldo.toml`` on commit c6252fc it reads REFGND at 162 to 418 mV while shorted, 45 to 126 mV without IBIAS, and a peak of 3.340 V at most over the four corners.
   * - The reference's own ground current flows into REFGND and through R_low, so it lifts VOUT. With R_low at 2 kOhm and 20 uA of ground current, VOUT moves by 2 kOhm × 20 uA × 2.75 = 110 mV, where 2.75 is the gain 1/beta from the reference to VOUT. No bench draws this current.
     - High. The shift is larger than the 66 mV half-width of the VOUT window, and every bench of this release would miss it.
     - The reference may return at most 1 uA into REFGND, about 9 mV at VOUT at tt. A reference that returns more must take the rest to GND.
     - Every regulator bench draws 1 uA from VIN into REFGND, and the regulation bench sweeps the load with it and without it and reports the worse. Over the mismatch samples at slow_hot and 5.5 V, vout_high reads 3.3315 V at worst (``signoff sim signoff/ldo.toml regulation --corner slow_hot --schematic`` on commit 7482383).
   * - The study with the kit's temperature coefficients restored replaces only the ``res_xhigh_po`` of R_low and the divider. The other ``res_xhigh_po`` in the regulator, the loads of the gate driver and the error amplifier among them, stay flat with temperature and set the droop's temperature rise.
     - Medium. The study would understate the temperature error, but it is a listed figure and not a sign-off row.
     - The study replaces every ``res_xhigh_po`` that the netlist holds and fails on a netlist with none. The driver's load is a diode-connected PMOS and the amplifier's an NMOS mirror, so the only ``res_xhigh_po`` in the regulator are those of the divider and the lift filter's resistor. R_low is triode NMOS alone.
     - ``make study-droop`` (page "Droop tracking"), with its unit tests in ``tests/test_study_droop.py``.

Review of the schematic
-----------------------

A review of the schematic at commit 333bd38 probed the loop at the pass gate over every combination of the phase-margin row. The plan had placed every non-dominant pole five times above the crossover, but it named only the gate pole, and the divider tap was missed.

.. list-table::
   :header-rows: 1
   :widths: 34 16 34 16

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - The gate of ``pair_p320`` on the divider tap fb sees its gate-drain capacitance multiplied by the first stage's gain, about 12 pF at 20 mA. Against the divider's Thevenin resistance of about 99 kOhm it makes a pole near 136 kHz, below the 170 to 280 kHz crossover. The phase margin was 23.9 deg at fast_cold, 28.8 deg at tt and 40.9 deg at slow_hot (20 mA, 1 uF, 5 mOhm).
     - High. The phase-margin row fails at every corner, and a load step rings.
     - ``mim_5p`` (5.0 pF) from VSNS to fb across the divider's upper section puts a zero just under the pole. The sizing works the tap pole beside the gate pole (page "Sizing of R_low", section "Divider tap pole and feed-forward capacitor").
     - The loop bench in ``signoff run signoff/ldo.toml`` at every combination of the row at the three corners and sf_hot, at least 71.1 deg on the schematic (commit 7482383). The sizing's tap pole (142.5 kHz at tt) is checked in ``tests/test_sizing_design.py``, and the cross-checks at tt are on the page "Regulator schematic".
   * - Load regulation at the sf skew, 125 C and 4.5 V with the trim chosen at 27 C: 0.204 % with typical passives and 0.222 % with resistors and capacitors high, and 10 of 20 mismatch samples over 0.2 %. The droop and the lift part with temperature most at this skew, and no corner of the specification reaches it.
     - High. load_reg fails at a corner the ranges allow.
     - Mended. XRB, a triode ``pfet_g5v0d10v5`` (W = 0.42 um, L = 6 um, gate at GND) from VIN to the pass array's gate, gives the driver XD a standing current of 2.5 to 8.5 uA, so XD leaves weak inversion at no load and the droop that the lift must cancel is smaller and rises less hot. R_low's base XR0 is widened from 1.4 to 2.64 um for the smaller droop (page "Sizing of R_low", section "Standing current of the driver"). Each DC bench now checks the first point of every transient and runs a transient that starts from a false operating point once more in finer steps, printing no figure if that point is false too (page "Regulator schematic", section "Testbenches"). The crossing stays the project's corner sf_hot with the rows load_reg_sf_hot and load_reg_sf_hot_mismatch, so CI holds it.
     - ``signoff run signoff/ldo.toml`` on commit 7482383 at sf_hot reads 0.1336 % at 4.5 V, 0.0750 % at 5.0 V and 0.0189 % at 5.5 V, and 0.1353 % at worst over the 40 mismatch samples (4.5 V, sample 15), against 0.2217 % and 14 of 40 samples over on commit 6b1d80d. ``make study-crossings`` on commit b6de862 misses no row at any crossing (page "Crossings").
   * - ``optran 0 0 0 50u 50m 0`` returns the end of a transient and not a DC solution. At tt and 20 mA it gave 19.889 mA into VIN where Newton's method gave 20.247 mA, so an AC analysis there measures another circuit.
     - Medium. The loop figures would belong to a state the circuit does not hold.
     - The loop bench finds its point by Newton's method from nodesets of a settled transient and fails on a transient fallback, a VOUT outside its window, any node outside the supplies or a held-off gate at the Newton point, or a node that moved more than 0.3 V from the settled point (137 mV was the largest move of a good run, in ``signoff sim signoff/ldo.toml loop --schematic`` on commit 17842f2). The iq bench reads its current after a further 5 ms and only where VOUT has settled to 10 uV. The other DC benches read ramps and steps in a transient and not the operating point.
     - ``tests/test_loop.py`` and ``tests/test_ldo_benches.py`` (a stand-in whose VOUT drifts just under and just over the iq bench's limit).

Cases of the layout work
------------------------

These came up while R_low and the lift filter became cells and the regulator was laid out.

.. list-table::
   :header-rows: 1
   :widths: 34 16 34 16

   * - Case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - A transient operating point can settle on a false solution with the lift filter's nodes megavolts outside the supplies, because the kit's ``res_xhigh_po`` body resistance falls below zero at high voltage across the element. With the filter as ten units it happened at 40 of 92 regulation runs on commit c6252fc, and one sample started its sweep with pmf at -4.2 MV while VIN and VOUT looked sane, reading load_reg 0.264 %.
     - High. A DC row reads a circuit state that does not exist.
     - Each DC bench checks the first point of every transient (VIN's current, VOUT, and pm and pmf within 1 mV of GND to VIN), reruns a failing one from a transient operating point in 50 us and then 10 us steps, and prints no figure if the last is false too. The loop bench settles again in the shorter steps when a node lies outside the supplies.
     - ``tests/test_ldo_benches.py`` (stand-ins just either side of each bound, for each bench) and ``tests/test_loop.py``. ``signoff run signoff/ldo.toml`` on commit c6252fc: every run gave figures.
   * - A transient operating point in long steps can end with the loop held off: with 1 ms steps at fast_cold and 5.5 V the pass array's gate sat at VIN and VOUT at 3.588 V, which no load discharges only slowly, and the regulation bench then read load_reg 7.9 %.
     - High. A DC row reads a start-up that has not ended; a bench that only checks the supplies passes it.
     - The no-load benches (regulation, trim, iq) and the loop bench's settle also ask for the gate at least 100 mV below VIN, and a point that fails is tried again in shorter steps. The first step is 200 us, where every run at the four corners began regulating on the schematic.
     - ``tests/test_ldo_benches.py`` (a stand-in's gate 99 and 101 mV below VIN) and ``tests/test_loop.py`` (99.9 and 100.1 mV). ``signoff run signoff/ldo.toml`` on commit 62fbaa5.
   * - With the output shorted, the current limit lets about 150 mA through at fast_cold. The straps are sized for it, but inside ``mirror_p191`` the S and DP trunks are 8 um of metal3 and each row's tracks 2.8 um of metal2, which hold about 54 and 7.8 mA at the current densities of the kit's technology LEF.
     - Medium. Electromigration in the pass array during a sustained short.
     - None yet. A wider trunk is a parameter of the mirror generator, but the row tracks are capped at 2.8 um by the metal2 spacing rule, and a wider array would take the block near its area limit.
     - None. The page "Regulator layout" (section "Power and sense") gives the figures.
   * - On the extracted netlist the loop gain at the pass gates has a notch near 89 MHz at -77 dB, just above the loop bench's -80 dB floor, where the phase moves 95 deg between two points, so the bench gives no figure.
     - Medium. phase_margin cannot be judged after extraction.
     - The floor is now -50 dB. The first full run on the extracted netlist found notches between 32 and 79 MHz at -74 to -84 dB, and above them a plateau of feed-through at up to -56.7 dB, so a floor of -60 dB still left 6 of 160 runs without a figure. Every one of its 314 sweeps of the gate cut gives margins with -50 dB.
     - ``tests/test_loop.py`` (points at -49.9 and -50.1 dB). The full runs on the extracted netlist (page "Regulator layout", section "Benches on the extracted netlist").
   * - The loop bench's pass-gate cut leaves the extracted gate wiring, coupled to fb, on the driver's side. A review probe cut before it read lower margins, gain_margin failing at no load.
     - Low. A stretch row.
     - Pages say so.
     - None.

Sizing of R_low
===============

The floating reference cancels the load droop of the regulator by lifting the reference as the load grows. A copy of the pass current, scaled down by the sense ratio C, flows through R_low between GND and REFGND, so the reference rises by I_load·R_low/C. This page sets the value of R_low at which that lift equals the droop at VOUT.

Equation (3) of the letter
--------------------------

The section "Proposed technique—floating reference LDO" of "Cancellation of load regulation in low drop-out regulators" (R.K. Dokania and G.A. Rincón-Mora, Electronics Letters, 2002) gives the output of the floating-reference LDO as its equation (3)::

    V_out = V_ideal - (R_O-pass/(1 + A_OL·beta) - R_low/C)·I_load

The first term in the bracket is the droop of the plain regulator, which is the output resistance of the pass device divided by one plus the loop gain. The second term is the lift, which the letter takes to reach the output with a gain of one. For its example (A_OL = 100, beta = 1, R_O-pass = 10 Ohm and C = 1000) the letter gives R_low = 100 Ohm for zero load regulation.

The full closed loop
--------------------

The lift enters the loop at the reference, so it reaches VOUT through the same closed-loop gain as VREF itself. The architecture document ("Floating-reference LDO on SKY130", section "Equation (3) and the sizing") therefore writes::

    VOUT = A/(1 + A·beta)·(VREF + I_load·R_low/C) - R_o/(1 + A·beta)·I_load

Here A is the amplifier gain from the error input to VOUT, R_o is the output resistance of the pass device and beta is the feedback factor. The load term vanishes when R_low = C·R_o/A. Equation (3) is the case in which the reference term has a gain of one, which holds only for beta = 1 and large A.

Worked example
--------------

The sizing code works both forms on the letter's example (A = 100, beta = 1, R_o = 10 Ohm, C = 1000 and R_low = 100 Ohm). These are the defaults of the command::

    python3 -m wadrel.sizing worked-example

which prints::

    eq3_droop_ohm = 0.0990099
    eq3_lift_ohm = 0.1
    eq3_residual_ohm = -0.000990099
    eq3_overcancel_pct = 1
    eq3_exact_rlow_ohm = 99.0099
    full_residual_ohm = 0
    full_exact_rlow_ohm = 100
    eq3_rlow_error_factor = 2.75
    eq3_rlow_error_factor_at_gain = 2.6764

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Line
     - Meaning
   * - ``eq3_droop_ohm``
     - Droop per ampere, R_o/(1 + A·beta)
   * - ``eq3_lift_ohm``
     - Lift per ampere by equation (3), R_low/C
   * - ``eq3_residual_ohm``
     - Droop less lift by equation (3), negative when the lift over-cancels
   * - ``eq3_overcancel_pct``
     - Excess of the lift over the droop, in percent of the droop
   * - ``eq3_exact_rlow_ohm``
     - R_low that zeroes equation (3), C·R_o/(1 + A·beta)
   * - ``full_residual_ohm``
     - Droop less lift by the full expression
   * - ``full_exact_rlow_ohm``
     - R_low that zeroes the full expression, C·R_o/A
   * - ``eq3_rlow_error_factor``
     - How many times too large equation (3) sizes R_low at our beta, in the large-gain limit 1/beta
   * - ``eq3_rlow_error_factor_at_gain``
     - The same factor at the example's A, A/(1 + A·beta)

By equation (3) as printed, 100 Ohm leaves 0.0990 - 0.1000 = -0.00099 Ohm, so the lift over-cancels the droop by 1.0 % and exact cancellation would need 99.01 Ohm. By the full expression the same 100 Ohm cancels with no residual, because the lift reaches VOUT with a gain of 100/101 and not one. The options ``--gain``, ``--beta``, ``--ro``, ``--ratio``, ``--rlow`` and ``--our-beta`` work the same sums on other values. The test ``tests/test_sizing_worked_example.py`` checks every line against the hand calculation above.

Why the design uses the full expression
---------------------------------------

Our divider sets beta = 1.2/3.3 = 0.364, far from the letter's beta of one. The lift then reaches VOUT with a gain of A/(1 + A·beta), which tends to 1/beta = 2.75 at large A. Equation (3) leaves that gain out and asks for R_low = C·R_o/(1 + A·beta), which is A/(1 + A·beta) times the correct C·R_o/A. For our beta, equation (3) would size R_low 2.75 times too large in the large-gain limit, and 2.68 times too large at the example's A = 100 (100/(1 + 100·0.364) = 2.68). At our own loop gain (A·beta of about 28) the factor is about 2.66. The lift would then be well over twice the droop, far outside the trim range, which covers only the spread of R_low over corners and mismatch plus 30 %. The design therefore sizes R_low as C·R_o/A from the full expression.

Design
------

The command ``python3 -m wadrel.sizing design`` sizes the regulator from five tables of kit figures and prints each figure as ``name = value``. The tables are committed beside the code, so the command and its unit tests need no simulator. They are made by::

    PDK_ROOT=/opt/pdk python3 -m wadrel.sizing characterise

which rewrites ``wadrel/sizing/pass_unit.csv``, ``wadrel/sizing/rlow_parts.csv``, ``wadrel/sizing/amp_stage.csv``, ``wadrel/sizing/gate_node.csv`` and ``wadrel/sizing/rlow_string.csv`` and says so in their first lines. It runs 29 single-thread ngspice runs, two at a time, on the models of ``libs.tech/combined/sky130.lib.spice`` (sections ``tt``, ``ss``, ``ff`` and ``sf``, the ``_mm`` mismatch sections of the first three, and ``hh`` and ``ll`` for the resistor corners). On this machine it took 77 s of wall time and 150 s of processor time. The rows that the pass, parts and stage tables held before came out unchanged when the gate node, the R_low string and the cases of the section "Standing current of the driver" were added.

Kit tables
~~~~~~~~~~

The pass table holds one pass unit, ``pfet_g5v0d10v5`` with W = 5 um, L = 0.5 um and m = 2, which is one two-finger unit of the mirror primitive. Its source and body sit at VIN and its drain at VIN less the drop. V_SG is swept in 1 mV steps, and the table keeps V_SG, g_m (the slope of the swept current, so the series resistance of the terminals is included) and the mismatch sigma of the current at 20 currents a decade from 10 nA to 1 mA. The sigma comes from 100 units of the ``_mm`` section at the same V_SG, with a fixed seed so that the table is the same on every run.

.. list-table::
   :header-rows: 1

   * - Case
     - Process
     - Temperature (C)
     - VIN (V)
     - Drain (V)
     - Used for
   * - ``tt``
     - tt
     - 27
     - 5.0
     - 3.3
     - nominal R_low, loop and lift figures
   * - ``slow_hot``
     - ss
     - 125
     - 4.5
     - 3.3
     - loop and lift figures, the hot droop
   * - ``fast_cold``
     - ff
     - -40
     - 5.5
     - 3.3
     - loop and lift figures, the gate pole
   * - ``slow_27``, ``fast_27``
     - ss, ff
     - 27
     - 5.0
     - 3.3
     - the trim point of each process
   * - ``dropout``
     - ss
     - 125
     - 3.6
     - 3.3
     - the pass width

The parts table holds the two materials of R_low at 27 C and at the temperatures the lift must track. A triode ``nfet_g5v0d10v5`` of W = 5 um and L = 1 um has its gate at 3.3 V (VOUT) and 10 mV across it. It is read at 27 C for tt, ss, ff and sf, at 125 C for tt, ss and sf and at -40 C for tt and ff. A ``res_xhigh_po_0p35`` unit of the trimmed string (l = 0.51 um) is read at the tt, hh and ll resistor corners.

The stage table holds the error amplifier's first stage as drawn in the schematic, at the nine cases of the section "Standing current of the driver" (``tt``, ``slow_hot`` and ``fast_cold`` among them). The GA half of ``pair_p320`` (``pfet_g5v0d10v5``, W = 10 um, L = 1 um, 32 fingers) has its gate at VREF = 1.2 V, its body at VIN and 10 uA fed into its source, which is half the tail current. One side of the NMOS mirror load (``nfet_g5v0d10v5``, W = 2 um, L = 2 um, m = 4) carries the same current. The amplifier output ea is stepped from 0.30 to 2.20 V in 20 mV steps on both drains. At each step an AC run at 100 kHz gives g_m, the g_ds of the half and of the load, and Cgg, Cgd and Cgs of the half from its terminal currents. Each of three copies of the half is driven on one terminal (gate, drain or source), and the source is held at AC ground by a large capacitor. The same ea drives the gate of the driver (``nfet_g5v0d10v5``, W = 2 um, L = 1 um, m = 2), which sinks from one diode-connected pass unit, and the table keeps the driver's current.

The gate node table holds the three devices on the pass array's gate at the same nine cases, each at VIN of 4.5, 5.0 and 5.5 V. One pass unit has its drain at VOUT, the diode unit XDIO is diode-connected, and XRB (``pfet_g5v0d10v5``, W = 0.42 um, L = 6 um) has its gate at GND and its drain on the node. The node is swept in 1 mV steps, and at 20 currents a decade of the pass unit, from 10 nA to 1 mA, the table keeps the node's V_SG, the diode unit's current and g_m, and XRB's current and conductance (both slopes of the swept currents).

The string table holds R_low as drawn at 27 C for tt, ss, ff and sf. Each element is fed 2.6 uA, which is 20 mA over C, and the base and the segments have their gates at VOUT. The base XR0 (``nfet_g5v0d10v5``, L = 0.85 um) is read at widths from 0.6 to 12 um in steps of 0.1 um. The three trimmed segments with their switches are read at each of the 8 codes, a closed switch having its gate at 5.0 V.

Printed figures
~~~~~~~~~~~~~~~

With the defaults and the committed tables, ``python3 -m wadrel.sizing design`` prints the lines below. The lines of the section "Standing current of the driver" follow them, and that section gives them in its tables::

    divider_ratio = 0.363636
    divider_units = 11
    divider_tap = 4
    divider_unit_kohm = 37.4948
    divider_ua = 8.00111
    gate_floor_v = 1.8
    dropout_vin_v = 3.6
    dropout_vsd_v = 0.3
    dropout_unit_ua = 136.299
    pass_needed_ma = 26.0104
    pass_units = 191
    pass_width_um = 1910
    loop_gain = 28
    amp_gain = 77
    loop_gain_slow_hot = 22.4
    gm_imax_ms_tt = 76.8996
    gate_travel_mv_tt = 653.929
    droop_mv_tt = 23.3546
    lift_gain_tt_1ma = 0.47652
    lift_gain_tt_10ma = 1.9225
    lift_gain_tt_20ma = 2.51435
    gm_imax_ms_slow_hot = 60.9416
    gate_travel_mv_slow_hot = 813.254
    droop_mv_slow_hot = 36.306
    lift_gain_slow_hot_1ma = 0.48366
    lift_gain_slow_hot_10ma = 1.95695
    lift_gain_slow_hot_20ma = 2.47805
    gm_imax_ms_fast_cold = 94.4246
    gate_travel_mv_fast_cold = 544.931
    droop_mv_fast_cold = 19.4618
    lift_gain_fast_cold_1ma = 0.464213
    lift_gain_fast_cold_10ma = 1.92901
    lift_gain_fast_cold_20ma = 2.57274
    lift_filter_max_hz_tt = 5657.41
    lift_filter_max_hz_slow_hot = 3674.79
    lift_filter_max_hz_fast_cold = 6688.75
    lift_filter_max_hz = 3674.79
    lift_filter_load_ma = 20
    lift_filter_least_mohm = 4.33099
    ugf_max_khz = 420.788
    gate_pole_load_ma = 20
    gate_pole_min_mhz = 2.10394
    fb_ea_v_tt = 1.50395
    fb_stage_gain_tt = 163.21
    fb_cgs_ff_tt = 288.909
    fb_cgd_ff_tt = 69.0804
    fb_cin_pf_tt = 11.7061
    fb_pole_khz_tt = 142.453
    fb_ea_v_slow_hot = 1.62256
    fb_stage_gain_slow_hot = 123.58
    fb_cgs_ff_slow_hot = 301.274
    fb_cgd_ff_slow_hot = 66.4552
    fb_cin_pf_slow_hot = 8.65317
    fb_pole_khz_slow_hot = 192.712
    fb_ea_v_fast_cold = 1.41189
    fb_stage_gain_fast_cold = 187.907
    fb_cgs_ff_fast_cold = 275.791
    fb_cgd_ff_fast_cold = 71.9646
    fb_cin_pf_fast_cold = 13.9439
    fb_pole_khz_fast_cold = 119.591
    fb_rth_kohm = 95.4413
    fb_pole_load_ma = 20
    fb_pole_khz = 119.591
    fb_lag_deg = 74.1344
    cff_least_pf = 7.96794
    cff_pf = 5.02751
    cff_low_pf = 4.3353
    cff_high_pf = 5.72464
    cff_zero_khz = 120.614
    cff_pole_khz = 87.8991
    cff_lag_deg = 4.19541
    sense_ratio = 7640
    rlow_ohm = 3244.17
    droop_ratio_hot = 1.53203
    triode_ratio_hot = 1.46385
    temp_residual_triode_mv = 1.61577
    rlow_triode_share = 0.91956
    rlow_xhigh_po_share = 0.0804405
    trim_corner_span_pct = 5.44427
    mismatch_3sigma_pct = 9.62354
    trim_range_pct = 32.0988
    trim_segment_ohm = 163.639
    trim_lsb_ohm = 148.763
    trim_bit1_weight = 2
    trim_bit2_weight = 4
    rlow_base_ohm = 2723.5
    trim_lsb_mv = 1.07093
    trim_string_share = 0.353086
    iq_divider_ua = 8.00111
    iq_sense_ua = 0.0429379
    iq_ibias_ua = 1
    iq_amp_tail_ua = 20
    iq_driver_ua = 10
    iq_equaliser_ua = 5
    iq_bias_ua = 4
    iq_clamp_limit_ua = 4
    iq_total_ua = 52.044
    iq_headroom_ua = 47.956

The design choices are options with defaults from the architecture: ``--loop-gain`` (A·beta, 28), ``--imax`` (20 mA), ``--gate-floor`` (1.8 V), ``--margin`` (30 %, on the pass current and on the trim range) and ``--sense-divide`` (40, the divide-down of the schematic). The other choices are named constants in ``wadrel/sizing/design.py``. The pass current is the load plus the divider current everywhere below.

Divider
~~~~~~~

VREF/VOUT = 1.2/3.3 is exactly 4/11, so the divider is 11 equal units tapped 4 units from GND. The figures are worked from ``divider_11`` with the nominal unit of ``python3 -m wadrel.layout.rstring``. Its 37.49 kOhm units draw 8.0 uA from 3.3 V, which is also the least current of the pass device.

Pass device
~~~~~~~~~~~

At dropout at slow and hot, VIN is 3.6 V, the drop is 300 mV and the gate sits at the driver's floor, so one unit sees V_SG = 3.6 - 1.8 = 1.8 V and carries 136 uA. With a margin of 30 % on 20 mA, 191 units are needed, 1.91 mm of width. Note that ``mirror_p150`` has 150 pass units, about 1.5 mm, which the architecture expected to be enough. At a floor of 1.8 V it falls short of the margin, so either the array grows or the driver must pull the gate lower.

Droop and loop gain
~~~~~~~~~~~~~~~~~~~

A is taken here as the gain of the amplifier and driver from the error input to the gate, so A = 28/beta = 77. To carry the full load the gate must move by the travel dV_SG = V_SG(20 mA) - V_SG(0), and at DC the error input has to change by dV_SG/A to move it. The raw droop is therefore::

    D = dV_SG/(A·beta)

which is 23.4 mV at tt. This is the end-point form of the slope 1/(A·beta·g_m) of the architecture, with the secant dV_SG/I_max in place of 1/g_m. The amplifier's gain falls by a factor of 1.25 from 27 C to 125 C, so A·beta is 22.4 at slow and hot and the droop there is 36.3 mV. That factor is the architecture's estimate for a simple PMOS-pair stage at fixed bias. The same A·beta of 28 is used at fast and cold. The section "Standing current of the driver" works the droop from the first stage's own gain and the driver's travel instead, which comes much nearer the schematic.

Lift gain
~~~~~~~~~

With the end points cancelled, the lift loop has a gain of::

    P(I) = g_m(I)·dV_SG/I_max

which does not depend on A, C or the output capacitor. The kit gives 0.46 to 0.48 at 1 mA, 1.92 to 1.96 at 10 mA and 2.48 to 2.57 at 20 mA over the three corners.

Lift filter and gate pole
~~~~~~~~~~~~~~~~~~~~~~~~~

The output capacitor is the dominant pole, so the main loop crosses unity at UGF = A·beta·g_m/(2·pi·C_out). The lift filter must sit a factor of four below UGF/(P - 1) at every load where P exceeds 1. We evaluate this every 0.5 mA up to 20 mA with 10 uF, the largest capacitor and so the lowest UGF. The most demanding point is 20 mA at slow and hot, which allows 3.67 kHz. With 10 pF of MIM that needs 4.33 MOhm or more. A load where P is 1 or less sets no limit.

The gate pole must lie five times above the highest UGF. The UGF grows with g_m, so it is evaluated over the same loads and no load with 1 uF. The highest is 421 kHz at 20 mA at fast and cold, and the gate pole must be at 2.10 MHz or more. A unit test checks that this is taken at the largest UGF and not at no load. The loop bench checks the UGF (page "Regulator schematic", section "Loop stability"). With the feed-forward capacitor of the next section in place, its probe reads 441 kHz at fast_cold, 5.5 V, 20 mA, 1 uF and 5 mOhm, 5 % above the 421 kHz here. Before that capacitor a probe at the review of commit 333bd38 read about 280 kHz, because the pole at the divider tap took gain away below the crossover. The gate pole is not measured on its own.

Divider tap pole and feed-forward capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The divider tap fb drives the gate of the GA half of ``pair_p320``, and the drain of that half is the amplifier's output. Its gate-drain capacitance is therefore multiplied by the gain A1 of the first stage, and the tap sees::

    C_in = C_gs + C_gb + C_gd·(1 + A1),    A1 = g_m/(g_ds,pair + g_ds,load)

C_gb is the gate's capacitance to the n-well, which sits at VIN and so at AC ground. It is about 73 fF and is counted with the rest. C_in works against the Thevenin resistance of the divider, the 7 units above the tap in parallel with the 4 below, R_th = 28/11 units. With the nominal unit of the section "Divider" (2000 Ohm a square and one head, from the kit's base model of ``res_xhigh_po``) this is 95.4 kOhm.

The sizing reads the stage table where the driver carries the current of a 20 mA load, (20 mA + I_div)/191 = 105 uA, because that load gives the highest UGF. This puts ea at 1.50 V at tt, 1.62 V at slow_hot and 1.41 V at fast_cold. The command prints:

.. list-table::
   :header-rows: 1

   * - Corner
     - A1
     - C_gs (fF)
     - C_gd (fF)
     - C_in (pF)
     - Tap pole without Cff (kHz)
   * - tt
     - 163
     - 289
     - 69.1
     - 11.71
     - 142.5
   * - slow_hot
     - 124
     - 301
     - 66.5
     - 8.65
     - 192.7
   * - fast_cold
     - 188
     - 276
     - 72.0
     - 13.94
     - 119.6

A1 is 44 dB at tt, and C_gd·A1 makes up 96 % of C_in. The tap pole at tt is 142 kHz, 4.7 % above the 136 kHz that the probe implied. Most of the difference is the divider's resistance. An ngspice operating point of ``divider_11`` at tt and 27 C with 3.3 V across it reads 427.0 kOhm, 3.5 % above the 412.4 kOhm of eleven nominal units, and with that resistance the tap pole at tt would be 137.6 kHz. The lowest pole is 119.6 kHz at fast_cold, where A1 is largest. There the tap lags by 74 deg at the largest UGF of 421 kHz.

A capacitor Cff from VSNS to fb, across the upper section, compensates the divider. Its ratio is the same at every frequency when Cff·R_top = C_in·R_bot, so the least Cff for a flat divider is C_in·4/7. At fast_cold this is 7.97 pF, and at tt 6.69 pF. A larger Cff gives a small lead. With a smaller Cff the divider keeps a zero at 1/(2·pi·R_top·Cff) below a pole at 1/(2·pi·R_th·(Cff + C_in)), and above both its ratio falls from 4/11 to Cff/(Cff + C_in).

The feed-forward capacitor is ``mim_5p``, 5.03 pF typical, 4.34 pF in the kit's ``ll`` section and 5.72 pF in ``hh`` (see the page "Layout primitives", section "MIM array"). It lies under the flat value at tt and fast_cold. At fast_cold the divider then has its zero at 120.6 kHz and its pole at 87.9 kHz, and it lags by 4.2 deg at 421 kHz, against 74 deg without Cff. The lines of the command are:

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``fb_ea_v_CORNER``
     - amplifier output where the driver carries the 20 mA load
   * - ``fb_stage_gain_CORNER``
     - A1, from the GA half and its load
   * - ``fb_cgs_ff_CORNER``, ``fb_cgd_ff_CORNER``
     - C_gs and C_gd of the GA half
   * - ``fb_cin_pf_CORNER``
     - C_in at the tap
   * - ``fb_pole_khz_CORNER``
     - tap pole without Cff, 1/(2·pi·R_th·C_in)
   * - ``fb_rth_kohm``
     - R_th of ``divider_11`` at its tap
   * - ``fb_pole_load_ma``, ``fb_pole_khz``
     - the load and the lowest tap pole over the corners, taken at the largest C_in
   * - ``fb_lag_deg``
     - phase lag of the divider without Cff at ``ugf_max_khz``
   * - ``cff_least_pf``
     - least Cff for a flat divider at the largest C_in
   * - ``cff_pf``, ``cff_low_pf``, ``cff_high_pf``
     - ``mim_5p`` typical and at the ``ll`` and ``hh`` sections
   * - ``cff_zero_khz``, ``cff_pole_khz``
     - zero and pole of the divider with the typical Cff at the largest C_in
   * - ``cff_lag_deg``
     - phase lag of that divider at ``ugf_max_khz``

These are sizing figures from the kit tables. The probe's phase margin and crossover with Cff in the schematic are given on the page "Regulator schematic".

R_low and its mix
~~~~~~~~~~~~~~~~~

The sense ratio is C = 191 units times the divide-down of 40, 7640 overall. The full expression gives R_low = C·R_o/A, and with A from the error input to VOUT equal to A·g_m·R_o in the terms above, this is C/(A·g_m). For end-point cancellation we put the secant in place of 1/g_m::

    R_low = C·dV_SG/(A·I_max)

which is 3.24 kOhm at tt, taken as the value at mid code.

Between the trim at 27 C and 5.0 V and the run at 125 C and 4.5 V, the droop at slow rises 1.53 times. The triode NMOS rises only 1.46 times, so even an R_low made wholly of triode NMOS leaves the hot droop 1.62 mV above its lift. ngspice sees ``res_xhigh_po`` flat with temperature, so each share of it lowers the lift's rise further. The code takes the largest ``res_xhigh_po`` share that keeps this change within the 2.5 mV temperature allowance of the error budget, which is 8 %. The rest, 92 %, is triode NMOS.

Trim
~~~~

The trim must cover the spread of the required R_low, as a share of the built value, over the processes at the trim point (tt, ss and ff at 27 C) and the resistor corners (tt, hh and ll), which is 5.4 %. It must also cover three sigma of the sense unit's mismatch either way, 9.6 % from the ``tt`` case at 20 mA. The trim range is 1.3 times the sum, 32.1 % of R_low in 7 steps. Each closed switch of resistance r·dR removes dR/(1 + r) from the string, so with r = 0.1 for every bit the segment of bit 0 is 164 Ohm and the LSB is 149 Ohm. The bit weights come from ``wadrel.layout.rstring.bit_weights`` and are exactly 2 and 4. At VOUT the LSB is I_max/C·LSB/beta = 1.07 mV, inside the 2 mV that the error budget allows.

Note that the seven switched segments make up 35 % of R_low. Built from ``res_xhigh_po`` as in ``rlow_0p35``, they would take far more than the 8 % share that the temperature term allows, and a ``res_xhigh_po`` unit is already 3.5 kOhm against a segment of 164 Ohm. At this C, the trim must therefore be switched triode NMOS, or C must rise so that R_low moves into the tens of kilo-ohms.

Quiescent current
~~~~~~~~~~~~~~~~~

The quiescent budget is the sum of the branch currents at no load. The divider and the sense path (the sense unit's share of the divider current and its divided copy) are worked out. The others are allocations for blocks that are not yet designed: IBIAS itself (1 uA), the error amplifier's tail (20 uA, the current of the ``pair_p320`` offset bench), the gate driver (10 uA), the drain equaliser (5 uA), the bias mirrors (4 uA) and the clamp and current limit (4 uA). The total is 52.0 uA, which leaves 48.0 uA of the 100 uA limit.

What the tables cannot give
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Several inputs are estimates until the blocks exist. The gate floor is the architecture's 1.8 V, not the floor of a driver. A·beta and its factor of 1.25 when hot are the architecture's figures, and the architecture asks for the droop's temperature ratio from a schematic run of the whole loop, so the mix above must be checked against one. The mismatch term covers the sense unit only, not the divide-down mirror or R_low's own segments. The lift's cold behaviour is not sized. Because ngspice ignores the temperature coefficient of ``res_xhigh_po`` (see the page "Temperature coefficient of res_xhigh_po"), the 8 % share would fall by about a fifth at 125 C in silicon, which sign-off cannot see.

The first stage is taken at its nominal 10 uA a side with fb at 1.2 V. Its tail is held at AC ground, although in the circuit it follows fb by about half, so C_gs counts in full. The driver current is the load over the 191 pass units, which ignores that the diode unit has less drop across it than the pass units. A1 peaks at a middle load, so the tap pole there lies slightly below its value at 20 mA, where the UGF is highest.

The unit tests in ``tests/test_sizing_design.py`` run the design on a made-up table of exponential devices, whose expected figures the test computes in closed form, and check every kind of figure, the limits of the filter and the share, and that a missing or garbled row, column, table or option fails with a message that names it. The made-up first stage has a driver current exponential in ea and a load g_ds linear in ea, so the tap figures at 20 mA also follow in closed form. Further tests check R_th and the pole and zero against hand values, a Cff 0.1 % above and below the least value (the ratio at high frequency must then lie just above and just below 4/11), and that the tap pole is taken at the largest C_in with the corners given in both orders.

Standing current of the driver
------------------------------

Commit b6de862 adds XRB, a ``pfet_g5v0d10v5`` of W = 0.42 um and L = 6 um, from VIN to the gate node of the pass array, with its gate at GND. It also widens R_low's base XR0 from W = 1.4 um to 2.64 um at L = 0.85 um and keeps the trimmed segments as they were. The change mends load regulation at the sf skew, 125 C and 4.5 V, which missed its 0.2 % with the trim code chosen at 27 C and 5.0 V. This section sizes the change from the kit tables, so that we can see why it works and what it leaves open.

Where the droop comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~

The pass array mirrors the diode unit XDIO, and the driver XD sinks the diode unit's current. To carry a load, the amplifier output ea must therefore sit at the V_GS at which XD carries the diode unit's share of it. At no load and tt the diode unit carries 24 nA. That is less than the 42 nA of a pass unit, because the diode unit's drain sits at its gate, about 0.7 V below VIN, and not at VOUT. XD then runs deep in weak inversion, and ea has to climb 877 mV before XD carries the diode unit's share of 20 mA, about 0.1 mA. The first stage moves ea by that travel only when its input moves by the travel over its gain A1, so the raw droop, which is the droop without the lift, is::

    D = ΔV_ea/(A1·beta)

A1 falls at low ea, where the mirror load XLA nears triode, so A1 here is the harmonic mean over the travel. The sizing divides the travel by the integral of 1/A1 from ea at no load to ea at 20 mA, both read from the stage table at the driver's current. At tt this gives 14.73 mV. Before XRB the droop study measured 14.619 mV on the whole loop (``make study-droop`` on commit 10dd29d), while the end-point form of the section "Droop and loop gain", with the architecture's A·beta of 28, gives 23.4 mV. The droop is set by the driver and the first stage. The pass device enters only through the currents that it asks of the driver.

A standing current past the diode unit keeps XD out of weak inversion at no load. ea then starts higher and travels less to 20 mA, and the travel stays clear of the low ea where A1 falls. XRB's V_SG is VIN and its V_SD is the diode unit's V_SG, under 1.4 V, so it sits in triode and acts as a resistance from VIN to the gate node.

Standing current
~~~~~~~~~~~~~~~~

The sizing reads the gate node table where a pass unit carries (I + I_div)/191 and prints XRB's current, its V_SD and the diode unit's current at no load and at 20 mA, at each corner and at VIN of 4.5 and 5.5 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - V_SD at no load (V)
     - XRB at no load (uA)
     - Diode unit at no load (nA)
     - V_SD at 20 mA (V)
     - XRB at 20 mA (uA)
     - Diode unit at 20 mA (uA)
   * - tt
     - 4.5
     - 0.718
     - 4.56
     - 31.8
     - 1.383
     - 7.67
     - 108.5
   * - tt
     - 5.5
     - 0.693
     - 5.38
     - 19.0
     - 1.340
     - 9.46
     - 91.3
   * - slow_hot
     - 4.5
     - 0.540
     - 2.47
     - 30.9
     - 1.353
     - 5.28
     - 107.6
   * - slow_hot
     - 5.5
     - 0.515
     - 2.92
     - 20.8
     - 1.307
     - 6.58
     - 92.3
   * - fast_cold
     - 4.5
     - 0.818
     - 7.24
     - 31.9
     - 1.377
     - 10.85
     - 108.8
   * - fast_cold
     - 5.5
     - 0.792
     - 8.53
     - 16.2
     - 1.337
     - 13.27
     - 89.3
   * - sf_hot
     - 4.5
     - 0.583
     - 2.85
     - 31.2
     - 1.390
     - 5.79
     - 108.5
   * - sf_hot
     - 5.5
     - 0.557
     - 3.38
     - 20.5
     - 1.342
     - 7.25
     - 92.1

At no load XRB carries 2.47 uA at least (slow_hot, 4.5 V) and 8.53 uA at most (fast_cold, 5.5 V). Being a resistance, it passes less when hot and less at 4.5 V, and more at 20 mA, where its V_SD is larger. Its current at no load is quiescent current and lies within the 10 uA that the section "Quiescent current" allots to the driver. Note that the diode unit's current at a given load falls as VIN rises. The pass units then have more drop across them and need less V_SG for the same load, and the diode unit, whose drop is its V_SG, carries less there.

Raw droop at each corner
~~~~~~~~~~~~~~~~~~~~~~~~

The sizing works the raw droop at tt at -40, 27 and 125 C, at each process at the trim point (27 C and 5.0 V) and at the corners of ss, ff and sf, in three forms: without XRB, with XRB, and with an ideal 10 uA current source in its place. The first stage and the gate node are read at each case's own process, temperature and VIN.

.. list-table::
   :header-rows: 1

   * - Case
     - Process, temperature, VIN
     - ea travel without / with XRB (mV)
     - A1 without / with XRB
     - Raw droop without / with XRB / with 10 uA (mV)
   * - ``tt``
     - tt, 27 C, 5.0 V
     - 877 / 590
     - 164 / 168
     - 14.73 / 9.65 / 8.66
   * - ``tt_hot``
     - tt, 125 C, 5.0 V
     - 1118 / 786
     - 126 / 138
     - 24.45 / 15.71 / 13.16
   * - ``tt_cold``
     - tt, -40 C, 5.0 V
     - 713 / 467
     - 188 / 191
     - 10.41 / 6.74 / 6.36
   * - ``slow_27``
     - ss, 27 C, 5.0 V
     - 892 / 609
     - 168 / 171
     - 14.60 / 9.77 / 8.79
   * - ``slow_hot``
     - ss, 125 C, 4.5 V
     - 1167 / 858
     - 129 / 135
     - 24.95 / 17.51 / 14.93
   * - ``fast_27``
     - ff, 27 C, 5.0 V
     - 862 / 572
     - 158 / 164
     - 14.99 / 9.60 / 8.58
   * - ``fast_cold``
     - ff, -40 C, 5.5 V
     - 686 / 421
     - 186 / 190
     - 10.15 / 6.09 / 5.74
   * - ``sf_27``
     - sf, 27 C, 5.0 V
     - 879 / 589
     - 162 / 171
     - 14.90 / 9.48 / 8.59
   * - ``sf_hot``
     - sf, 125 C, 4.5 V
     - 1149 / 830
     - 117 / 135
     - 26.93 / 16.89 / 14.36

XRB takes 26 to 39 % off the travel of ea, and A1 over the travel rises a little, most at sf_hot (117 to 135). The raw droop falls to between 0.60 and 0.70 of its value without XRB, the most at fast_cold and the least at slow_hot.

The temperature ratios divide the raw droop at 125 C (or -40 C) by that at 27 C of the same process. The residual is the raw droop less the lift when the lift is trimmed to cancel at 27 C and then rises as the triode NMOS of R_low does, so a positive residual is an under-cancelled droop.

.. list-table::
   :header-rows: 1

   * - Cases
     - Triode NMOS
     - Droop without / with XRB / with 10 uA
     - Residual without / with XRB (mV)
   * - tt_hot over tt
     - 1.462
     - 1.660 / 1.627 / 1.520
     - 2.92 / 1.60
   * - tt_cold over tt
     - 0.737
     - 0.707 / 0.699 / 0.734
     - -0.44 / -0.37
   * - slow_hot over slow_27
     - 1.464
     - 1.708 / 1.791 / 1.699
     - 3.57 / 3.20
   * - fast_cold over fast_27
     - 0.738
     - 0.677 / 0.634 / 0.669
     - -0.91 / -1.00
   * - sf_hot over sf_27
     - 1.461
     - 1.808 / 1.781 / 1.673
     - 5.18 / 3.04

Comparison with the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Signoff sim runs on the schematic at commit c3c32da, and on versions of it without XRB and with a 10 uA PMOS current source in its place, gave the raw droop with the lift turned off (XPC's gate tied to VIN), as VOUT(0) - VOUT(20 mA) in percent of VOUT. The tt ratio is the droop study's. The hand figures are those above over 3.3 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Schematic
   * - Raw droop without XRB, sf, 27 C, 5.0 V
     - 0.451 %
     - 0.448 %
   * - Raw droop without XRB, sf, 125 C
     - 0.816 % (4.5 V, typical resistors)
     - 0.824 % (res and cap high)
   * - Ratio without XRB, sf
     - 1.81
     - 1.84
   * - Ratio without XRB, tt, 125 C over 27 C
     - 1.66
     - 1.67 (``make study-droop`` on commit 10dd29d)
   * - Raw droop with 10 uA, sf, 27 C
     - 0.260 %
     - 0.259 %
   * - Raw droop with 10 uA, sf, 125 C
     - 0.435 %
     - 0.392 %
   * - Ratio with 10 uA, sf
     - 1.67
     - 1.51

With XRB the droop study gives the raw droop at tt and 5.0 V on the whole loop (page "Droop tracking", ``make study-droop`` on commit b6de862), at 20 mA and in mV:

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand
     - Schematic
   * - Raw droop with XRB, tt, -40 C
     - 6.74 mV
     - 6.720 mV
   * - Raw droop with XRB, tt, 27 C
     - 9.65 mV
     - 9.628 mV
   * - Raw droop with XRB, tt, 125 C
     - 15.71 mV
     - 15.688 mV
   * - Ratio with XRB, tt, 125 C over 27 C
     - 1.627
     - 1.629
   * - Ratio with XRB, tt, -40 C over 27 C
     - 0.699
     - 0.698

Without XRB the hand figures lie within 1 % of the schematic's, and the ratio within 2 %. With XRB at tt they lie within 0.4 % of the droop study's, and the ratios within 0.2 %. With the current source they agree within 0.4 % at 27 C, but hot the hand figure is 11 % high, and so is its ratio. At sf the runs gave no raw droop with XRB itself.

The hand figures show the mechanism in its travel. Whatever carries the standing current, ea travels less and the raw droop falls by about a third. They show less of it in the temperature ratio. With XRB the ratio is 1.78 against 1.81 at sf and 1.63 against 1.66 at tt, and at ss it rises to 1.79 from 1.71. A resistance passes less current hot and at 4.5 V, so at sf the driver carries 5.49 uA at no load at 27 C and 5.0 V but only 2.88 uA at 125 C and 4.5 V, and the relief is smallest where the droop is largest. The 10 uA source, which does not fall hot, lowers the ratio more (1.67 by hand, 1.51 in the runs). By these figures XRB mends the hot residual mostly by making the whole droop smaller. At sf the residual falls from 5.18 to 3.04 mV, 0.157 to 0.092 % of 3.3 V. ``signoff run signoff/ldo.toml`` on commit 7482383 reads load_reg at sf_hot (sf, 125 C, res and cap high) of 0.1336 % at 4.5 V, 0.0750 % at 5.0 V and 0.0189 % at 5.5 V, against 0.2217, 0.1962 and 0.1767 % before the change (the same command on commit 6b1d80d). Over the 40 mismatch samples there none is over 0.2 % and the worst is 0.1353 % (4.5 V, sample 15), where 14 were over before and the worst was 0.2393 %. The figure at 4.5 V holds the input-voltage term and the trim's quantisation as well as the temperature term (page "Regulator schematic", section "Load regulation").

Why a resistance and not a current source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 10 uA current source keeps XD out of weak inversion as well, and its droop is smaller still. The trouble is the gate node at no load. The driver's gain from ea to the gate is its g_m times the resistance of the gate node, and that same resistance, with the gate capacitance of the pass array, sets the gate pole. A current source adds no conductance, so the node keeps the 1/g_m of the diode unit at a few tens of nA while XD's g_m rises with its current. XRB adds its own conductance in parallel. At no load the sizing gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gate node without / with XRB / with 10 uA (kOhm)
     - Driver gain without / with XRB / with 10 uA
   * - tt, 5.0 V
     - 1943 / 147 / 1943
     - 0.82 / 8.7 / 177
   * - slow_hot, 4.5 V
     - 2015 / 216 / 2015
     - 0.81 / 6.0 / 145
   * - fast_cold, 5.5 V
     - 2294 / 100 / 2294
     - 0.82 / 10.3 / 276
   * - sf_hot, 4.5 V
     - 1997 / 206 / 1997
     - 0.81 / 6.6 / 144

At fast_cold the current source raises the driver's gain 340 times and leaves the gate pole where it was. A trial with a 10 uA PMOS source in XRB's place, and XR0 at 3.4 um, found 40 deg of phase margin there, at no load and 1 uF. XRB raises the gain 12.6 times, but it lowers the node's resistance 23 times, so the gate pole rises as much, and ``signoff run signoff/ldo.toml`` on commit 7482383 reads 82.6 deg there (4.5 V, 5 mOhm). A ``res_xhigh_po`` of about 120 kOhm in XRB's place worked electrically (85 deg), but its voltage-dependent kit model made the transient operating point of one mismatch sample fail, with the gate at -31 V. The triode PMOS gives a node resistance of the same order (147 kOhm at tt) without that model.

The same run reads iq of 41.2 uA at fast_cold and 4.5 V and 43.2 uA at 5.5 V, against 34.8 uA at fast_cold and 5.5 V before the change (page "Regulator schematic", section "Results on the schematic"). XRB's 7.24 and 8.53 uA at 4.5 and 5.5 V are of the size of that rise.

R_low after the change
~~~~~~~~~~~~~~~~~~~~~~

The full expression sizes R_low at mid code as C·R_o/A, which in the terms of this section is::

    R_low = C·ΔV_ea/(A1·I_max)

with the lift current taken as I_max/C. For the droop at tt this is 1341 Ohm with XRB and 2046 Ohm without. By the string table the drawn trimmed segments come to 987 Ohm at mid code at tt, with an LSB of 258 Ohm, so the base would be 354 Ohm with XRB, a width of 9.68 um at L = 0.85 um, and 1059 Ohm without XRB, a width of 3.29 um.

The drawn widths are far narrower, 2.64 um now and 1.4 um before the change. As drawn, R_low at mid code is 2315 Ohm, and it was 3534 Ohm before the change, 1.73 times the figures above in both cases. Yet before the change the trim was centred (codes 3 at tt and slow_hot and 4 at fast_cold, ``signoff run signoff/ldo.toml`` on commit 72beba9). The lift current that reaches R_low at 20 mA is therefore well below I_max/C. The trim bench shows the same. By the arithmetic an LSB of 258 Ohm moves VOUT by I_max/C·LSB/beta = 1.86 mV, and the bench reads 1.065 mV at tt (``signoff run signoff/ldo.toml`` on commit 7482383), 0.57 times as much. The sizing does not model where the rest of the lift current goes.

XRB does not touch the lift's path, so we scale from the drawing before the change instead. R_low must fall with the droop, by 1341/2046 at tt, which takes the 3534 Ohm that about centred the trim to 2316 Ohm at mid code. That needs a base of 1329 Ohm, a width of 2.64 um, and XR0 is drawn at that width, so the drawn string takes the scaled R_low (2315 against 2316 Ohm at mid code). By the same arithmetic the drawn string takes code 4 at tt, ff and sf and code 3 at ss at 27 C and 5.0 V. At tt the scaled R_low lies 1 Ohm above mid code, half-way between codes 3 and 4, so the arithmetic's code 4 there is a near tie. The regulation bench in ``signoff run signoff/ldo.toml`` on commit 7482383 picks code 3 at tt, slow_hot and sf_hot and code 4 at fast_cold, so the runs agree with the arithmetic at ss and ff and sit one code lower at tt and sf. Over the mismatch samples it picks codes 3 and 4 at tt and sf_hot, and ``signoff sim signoff/ldo.toml regulation`` on the same commit picks codes 2 to 4 at slow_hot and 3 and 4 at fast_cold. The trim is therefore centred.

The trim steps are unchanged, so by the arithmetic the LSB at VOUT is too (the trim bench reads 1.065 mV at tt, against 1.02 mV on commit 72beba9), but the range is now a larger share of R_low. The plan asks for the spread of the needed R_low over the processes at the trim point plus three sigma of the sense unit's mismatch either way, with 30 % on top. With R_low all triode NMOS, as drawn, over tt, ss, ff and sf, the spread is 4.8 % and the mismatch 9.6 %, so the plan asks for 31.2 %. The seven steps cover 78.1 % of the scaled 2316 Ohm, and 135 % of the 1341 Ohm of the plain arithmetic, well over what the plan asks.

That excess matters for the planted fault C to C/2. Halving C doubles the lift, and the trim search then looks for half the R_low. The fault stays visible only if code 0 leaves more than half the largest R_low needed over the processes, with the mismatch on top, which is 56.3 % of mid code. For the drawn string, taken at each process on its own, it is 54.8 % of the R_low needed there. By the sizing's arithmetic:

.. list-table::
   :header-rows: 1

   * - R_low at mid code
     - Code 0 (% of the R_low needed)
     - Margin over the fault (%)
     - Fault
   * - 1341 Ohm, the plain arithmetic
     - 32.6
     - -23.7
     - inside the range
   * - 2316 Ohm, scaled, base 2.64 um
     - 61.0
     - 4.6
     - outside
   * - Drawn base 2.64 um, tt
     - 60.9
     - 6.1
     - outside
   * - Drawn base 2.64 um, ss
     - 62.7
     - 7.9
     - outside
   * - Drawn base 2.64 um, ff
     - 58.8
     - 4.0
     - outside
   * - Drawn base 2.64 um, sf
     - 60.0
     - 5.2
     - outside

With the drawn width, code 0 lies above the 54.8 % at every process, so by the sizing's arithmetic the planted fault C to C/2 falls outside the trim range and stays visible. The margin is least at ff (4.0 %) and greatest at ss (7.9 %), and the scaled R_low, taken against the largest R_low needed over the processes, keeps the fault outside at mid code by 4.6 %. By the same arithmetic the base of 3.4 um drawn at commit c3c32da left code 0 below half the R_low needed at every process, so the fault lay inside the range there.

Lines of the command
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``rb_ua_WHERE``, ``rb_vsd_v_WHERE``, ``diode_ua_WHERE``
     - XRB's current and V_SD and the diode unit's current, WHERE being the corner, VIN (``4v5``, ``5v5``) and load (``0ma``, ``20ma``)
   * - ``rb_noload_least_ua``, ``rb_noload_greatest_ua``
     - least and greatest of XRB's current at no load over those corners and VIN
   * - ``gate_node_kohm_FORM_CORNER``, ``driver_gain_FORM_CORNER``
     - gate node's resistance and the driver's gain at no load, FORM being ``bare`` (without XRB), ``xrb`` or ``source`` (10 uA)
   * - ``driver_noload_ua_FORM_CASE``
     - driver current at no load, without and with XRB
   * - ``ea_travel_mv_FORM_CASE``, ``stage_gain_FORM_CASE``, ``raw_droop_mv_FORM_CASE``
     - travel of ea from no load to 20 mA, A1 over it and the raw droop
   * - ``triode_ratio_CASE``, ``droop_ratio_FORM_CASE``, ``temp_residual_mv_FORM_CASE``
     - temperature ratios of the triode NMOS and of the raw droop, and the residual, for the hot and cold cases over their 27 C cases
   * - ``rlow_sized_FORM_ohm``, ``rlow_base_sized_FORM_um``
     - R_low at mid code by the full expression and the width of its base
   * - ``rlow_trim_mid_ohm``, ``rlow_trim_lsb_ohm``, ``rlow_trim_lsb_mv``
     - drawn trimmed segments at mid code, their LSB, and the LSB at VOUT by the arithmetic
   * - ``rlow_drawn_before_ohm``, ``rlow_drawn_ohm``, ``rlow_drawn_over_sized_before``, ``rlow_drawn_over_sized``
     - R_low at mid code as drawn with the base at 1.4 and 2.64 um, and over the sized figures
   * - ``rlow_scaled_ohm``, ``rlow_base_scaled_um``
     - R_low scaled from the drawing before the change, and the width of its base
   * - ``trim_span_xrb_pct``, ``trim_plan_xrb_pct``, ``fault_half_c_need_pct``
     - spread over the processes, the range the plan asks, and the share of mid code that the fault C to C/2 needs
   * - ``trim_range_NAME_pct``, ``trim_low_NAME_pct``, ``fault_half_c_margin_NAME_pct``
     - range of the drawn steps, code 0 and the fault's margin, NAME being ``sized`` or ``scaled``
   * - ``trim_code_drawn_PROCESS``, ``trim_low_drawn_PROCESS_pct``, ``fault_half_c_margin_drawn_PROCESS_pct``
     - code the drawn string takes at the trim point, code 0 and the fault's margin there
   * - ``fault_half_c_margin_drawn_pct``
     - least of those margins

What these figures leave out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The stage table's driver sinks from the diode unit alone, so with XRB in place its drain sits somewhat higher at light load than in the table. The gate node's conductance leaves out XD's own g_ds and the current limit's PMOS. The raw droop counts only the first stage's gain, and the 10 uA source is ideal. The hot sf case is at typical resistors, whereas the runs had res and cap high. The lift is taken to rise as the triode NMOS does, though the droop study measured 1.43 for the lift at tt against 1.46 for the triode NMOS here (``make study-droop`` on commit b6de862). The share of the lift current that reaches R_low is inferred above and not modelled, and the scaled R_low assumes that it is the same before and after the change. The sections "R_low and its mix" and "Trim" above still work from the architecture's A·beta, and their ``res_xhigh_po`` share is not recomputed, because R_low as drawn holds none.

The unit tests in ``tests/test_sizing_design.py`` run these figures on a made-up gate node (a pass unit exponential in V_SG, a diode unit carrying a share of it and XRB a plain conductance) and a made-up string (a base whose conductance is linear in width and equal steps), for which the figures follow in closed form. Further tests pick the least and greatest current, the nearest code and the least margin with their inputs in both orders, take the fault's margin just each side of zero and the base's width just inside and past the table, and check that a missing or garbled gate node or string table fails with a message that names it.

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

Regulator schematic
===================

The regulator's schematic is drawn in xschem as ``xschem/ldo.sch``. It is
generated from the hand-written netlist ``xschem/ldo.spice`` by
``python3 -m wadrel.schematic``, and ``make`` netlists it with xschem into
``build/xschem/ldo.spice`` and checks that the result matches the source
element by element. Every device is a kit device or an instance of a generated
primitive, and no ideal element is allowed in either file.

This is a first cut of the circuit. It has not been judged by sign-off yet,
because the project has no configuration for the regulator so far, and the
current limit of about 100 mA is not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - First cut
   * - Bias
     - 1 uA from IBIAS into an NMOS diode, mirrored into a PMOS bias line and a 1 uA sink for the equaliser
   * - Error amplifier
     - ``pair_p320`` with VSNS's divider tap on GA and VREF on GB, 20 uA of tail current and an NMOS mirror load
   * - Gate driver
     - an NMOS that sinks from one diode-connected pass unit, so the pass array mirrors the driver current 191 times
   * - Pass and sense
     - ``mirror_p191``, sense drain on DS
   * - Drain equaliser
     - a PMOS cascode on the sense drain whose gate follows VOUT through a replica biased at 1 uA
   * - Divide-down and lift filter
     - an NMOS mirror of 40 to 1, then a PMOS mirror with 750 um of ``res_xhigh_po_0p35`` and a 500 um² MIM on its gate
   * - Clamp
     - a PMOS current source of about 4 uA in series with the lift current
   * - R_low and trim
     - triode ``nfet_g5v0d10v5`` gated from VOUT, a base and segments of 1, 2 and 4 steps, each shunted by a switch driven through an inverter from its TRIM pin, so that a high TRIM adds its steps
   * - Divider
     - ``divider_11`` from VSNS, tapped at 4 of 11

Rules the first cut does not meet yet
-------------------------------------

Three cases of the second review of the plan bear on this circuit, and the
first cut does not handle any of them yet.

* R_low is made of triode NMOS gated from VOUT, so it is open while VOUT is
  near 0 V and REFGND can rise toward VIN. R_low must conduct at VOUT = 0 V
  without IBIAS, REFGND's voltage must be clamped as well as its current, and a
  run that releases a shorted output at 1 uF and no load must hold VOUT at or
  below 3.63 V.
* The DC benches return no ground current from the reference into REFGND. A
  maximum reference ground current must be stated, every bench must draw it
  from VIN into REFGND, and R_low, C and the sense mirrors must be sized so that
  the output and regulation rows hold from zero to that current.
* The study with the kit's temperature coefficients restored must replace every
  ``res_xhigh_po`` of the regulator, the filter resistor included, and not only
  those of R_low and the divider.

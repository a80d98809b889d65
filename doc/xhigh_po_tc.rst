Temperature coefficient of res_xhigh_po
=======================================

The body of ``res_xhigh_po`` is written in the PDK as a resistor whose value is
an expression of its own voltage, so that it carries the voltage coefficients.
ngspice turns such a resistor into a behavioural one. It applies tc1 and tc2
given on the instance line, but it ignores those of a ``.model`` card. The
combined model library, which sign-off loads, puts the body's coefficients on
the card, so every simulation of the regulator here, sign-off included, sees
``res_xhigh_po`` without its temperature coefficient. The ngspice model
library puts a smaller tc1 on the instance line, and ngspice applies it.

The check ``python3 -m wadrel.tc`` reads tc1 and tc2 of the body from the
PDK's model text, runs the testbench ``benches/xhigh_po_tc.sp`` and compares the
simulated R(T)/R(27 C) at -40 and 125 C with
1 + tc1·(T - tnom) + tc2·(T - tnom)², taken relative to 27 C. The testbench holds
one ``sky130_fd_pr__res_xhigh_po_0p35`` unit of 0.35 um by 50 um at 0.1 V in the
tt section of the library, so the voltage coefficients are the same at every
temperature. The check fails when the three resistances lie within 0.1 % of each
other, or when a ratio misses the expected change by more than 2 % of it. The
head, at most 0.2 % of this unit, moves the ratio by 0.2 % of the change, and
leaving out tc2 would move it by 11 % at -40 C.

Coefficients
------------

.. list-table::
   :header-rows: 1

   * - Library
     - Body
     - tc1 (1/K)
     - tc2 (1/K²)
     - tnom
   * - combined (sign-off)
     - ``rbody`` of ``sky130_fd_pr__res_xhigh_po``, model ``resbody``, tc1 = -1.47e-3 - 5e-7 × ``sw_sky130_fd_pr__res_xhigh_po_rs`` (2000 at tt)
     - -2.47e-3
     - 2.7e-6
     - 25 C
   * - ngspice
     - ``rbody`` of ``sky130_fd_pr__res_xhigh_po__base``, on the instance
     - -1.47e-3
     - 2.7e-6
     - 27 C (the circuit's)

With the combined library's coefficients the resistor should fall by 21.6 %
from 27 to 125 C and rise by 17.8 % at -40 C.

Results
-------

The figures come from ``python3 -m wadrel.tc`` (the combined library) and
``python3 -m wadrel.tc --library ngspice``, with ``PDK_ROOT`` pointing at the
PDK. One run takes about 5 s with the combined library and 15 s with the ngspice
library, on one thread.

.. list-table::
   :header-rows: 1

   * - Library
     - R at -40 C (Ohm)
     - R at 27 C (Ohm)
     - R at 125 C (Ohm)
     - R(-40)/R(27), expected
     - R(125)/R(27), expected
   * - combined
     - 368578
     - 368584
     - 368545
     - 0.99998, 1.17776
     - 0.99990, 0.78386
   * - ngspice
     - 317873
     - 286273
     - 252525
     - 1.11038, 1.11061
     - 0.88211, 0.88187

With the combined library the three resistances lie within 0.01 %, and the
check fails with "res_xhigh_po is flat with temperature". The little that is
left comes from the heads, whose coefficients sit on a model card of a
plain-valued resistor and are applied. With the ngspice library the ratios agree
with the coefficients to 0.2 % of the change. In ``tests/test_xhigh_po_tc.py``
the combined case is a listed miss in ``tests/known_misses.txt``, marked as an
expected failure, so that CI turns red once ngspice applies these coefficients.

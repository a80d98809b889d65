Layout primitives
=================

Every primitive is a Python generator in ``wadrel.layout``. From one set of
parameters it writes a Magic Tcl script, which Magic turns into GDS in batch
mode, and the SPICE subcircuit that the layout must match. The transistors come
from Magic's own device generators for sky130A, and the generator places,
routes and rings them. ``python3 -m wadrel.layout`` builds every cell of
``wadrel/layout/cells.py`` into ``build/``.

Ratioed current mirror
----------------------

A unit is two fingers of the given W and L that share a drain strip, so a 1:N
mirror holds N + 1 units. Each row of the array is one multi-finger device with
dummy fingers at both ends. Rows that have spare slots take them as further
dummies at their ends, so every row has the same width and the sense unit's row
keeps all its units. The sense unit must have a unit on every side, and the
generator refuses a position at an edge of the array.

Sources and dummy strips go to S, pass drains to DP and the sense drain to DS.
Each row carries three metal2 tracks over its strips. S and DP share the height
that the DS track leaves, because they carry the load current. The gates of a
row are joined by a metal1 bar over the poly contacts, and the dummy gates are
tied to S by a metal1 comb. The metal3 trunks (S and G on the left, DP and DS on
the right) lie outside the guard ring, and S and DP are as wide as the
``trunk`` parameter asks.

The array sits in a ring of its well type. A PMOS array gets an n+ ring in
n-well and an NMOS array a p+ ring, and both rings are tied to S where each S
track crosses the ring's left side. For a PMOS array the ring is therefore the
well tie. In the diode variant (``diode = true``) the sense drain is joined to G,
which suits a bias mirror.

The least W is 1.465 um for an NMOS mirror and 1.435 um for a PMOS one, and
the generator refuses anything narrower. Below it the strips cannot hold the
three metal2 tracks under the gate bar. The NMOS poly contacts lie closer to
the strips, so the NMOS bar takes more of their length. These are the least
widths on the 5 nm grid that built, at L of 0.5 um and of 4 um alike. Note that
Magic's device generator draws a W of an odd number of 5 nm steps 5 nm wider
(1.435 um is drawn as 1.44 um), and LVS accepts the difference within the
kit's tolerance of 1 % on W. ``mirror_n8_least`` and ``mirror_p8_least`` are
1:8 diode mirrors at these widths.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Unit (two fingers)
     - Ratio
     - Units a row
     - Ports
   * - ``mirror_p100``
     - ``pfet_g5v0d10v5``
     - 2 × 5 um / 0.5 um
     - 1:100
     - 11
     - G S DP DS
   * - ``mirror_p150``
     - ``pfet_g5v0d10v5``
     - 2 × 5 um / 0.5 um
     - 1:150
     - 12
     - G S DP DS
   * - ``mirror_p191``
     - ``pfet_g5v0d10v5``
     - 2 × 5 um / 0.5 um
     - 1:191
     - 12
     - G S DP DS
   * - ``mirror_n8``
     - ``nfet_g5v0d10v5``
     - 2 × 2 um / 1 um
     - 1:8, diode input
     - 3
     - G S DP
   * - ``mirror_n8_least``
     - ``nfet_g5v0d10v5``
     - 2 × 1.465 um / 0.5 um
     - 1:8, diode input
     - 3
     - G S DP
   * - ``mirror_p8_least``
     - ``pfet_g5v0d10v5``
     - 2 × 1.435 um / 0.5 um
     - 1:8, diode input
     - 3
     - G S DP
   * - ``mirror_n8_w6p72``
     - ``nfet_g5v0d10v5``
     - 2 × 6.72 um / 1 um
     - 1:8, diode input
     - 3
     - G S DP
   * - ``mirror_n8_w6p73``
     - ``nfet_g5v0d10v5``
     - 2 × 6.73 um / 1 um
     - 1:8, diode input
     - 3
     - G S DP
   * - ``mirror_p8_w6p7``
     - ``pfet_g5v0d10v5``
     - 2 × 6.7 um / 1 um
     - 1:8
     - 3
     - G S DP DS
   * - ``mirror_p59_l0p705``
     - ``pfet_g5v0d10v5``
     - 2 × 5 um / 0.705 um
     - 1:59, tap rows
     - 12
     - G S DP DS
   * - ``mirror_n59_l0p72``
     - ``nfet_g5v0d10v5``
     - 2 × 5 um / 0.72 um
     - 1:59, tap rows
     - 12
     - G S DP DS
   * - ``mirror_p95_l1p65``
     - ``pfet_g5v0d10v5``
     - 2 × 5.75 um / 1.65 um
     - 1:95, tap rows
     - 12
     - G S DP DS

``mirror_p150`` has the 1.5 mm of total width that the architecture plans
for the pass array. ``mirror_p191`` has the 1.91 mm that
``python3 -m wadrel.sizing design`` asks for, with 30 % margin at a gate floor of
1.8 V at slow and hot, and it is the pass array of the regulator.

The sense ratio is measured on ``mirror_p150``, the one cell that the
primitives' configuration extracts with wire resistance, by the testbench
``benches/mirror_ratio.sp``, with both drains held at 3.3 V and the gate set
for 20 mA in the pass array. The table below is that cell's, a ratio against
150, and comes from ``signoff sim signoff/primitives.toml mirror_ratio --corner
CORNER`` on the layout of this release. The ratio of ``mirror_p191`` (1:191)
has not been measured on its own with wire resistance, so these figures must
not be taken for it. In the regulator it sets the sense current, and the
regulator's benches, given the layout, run it inside the extracted netlist of
``ldo``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio
     - Error (%)
     - Gate (V)
   * - tt
     - 149.87
     - -0.085
     - 3.563
   * - slow_hot
     - 149.89
     - -0.071
     - 3.050
   * - fast_cold
     - 149.85
     - -0.101
     - 4.098

Note that the source wiring matters here. A first layout with 0.5 um metal3
trunks and 0.38 um tracks, fed at the middle of the S trunk, read a ratio of 143
to 145 (an error of -3.4 to -4.6 %) in the same testbench. The IR drop along the
trunk gave the middle row, where the sense unit sits, more gate drive than the
rows at the ends. With 8 um trunks and 2.2 um tracks the error fell to about
0.1 %. Mismatch was not simulated.

The bias mirror ``mirror_n8`` is measured by ``benches/bias_mirror.sp`` with
10 uA into its diode and the output drain held at the diode's voltage. It reads
a ratio of 8 within 1e-9 % at every corner, which shows the diode and the
output are wired as drawn, and no more, because the extraction of this cell
carries no wire resistance and mismatch was not simulated. The row holds it to
the same 1 % as the sense ratio.

The S and DP tracks stop at 2.8 um, as the pair's do. The tracks keep
0.15 um between them, and metal2 wider than 3 um needs 0.28 um (met2.3b in
Magic's rules, m2.3ab in the KLayout deck). Before the cap their height was
half of what the DS track and two gaps leave of the strips, and that passed
3 um at w = 6.695 um for a PMOS mirror and at w = 6.725 um for an NMOS one.
The cap comes into force from w = 6.295 um (PMOS) and 6.325 um (NMOS), so the
earlier cells, at 5 um and less, are drawn as before. ``mirror_n8_w6p72`` and
``mirror_n8_w6p73`` lie just either side of the old NMOS limit, and
``mirror_p8_w6p7`` just past the PMOS one. Above DS, the strips of a wider
unit carry no track.

Magic's full rules ask that every diffusion lie under 15 um from the centre
of a tap contact (LU.2 for N-diffusion, LU.3 for P-diffusion). A row has
diffusion at its middle, so the ring's sides reach all of it only while
their centre lines are under 30 um apart. In a wider array, a row can also
lie 15 um or more from the ring's bottom and top, as the middle row of five
at w = 5 um does. In that case, and only then, the generator draws a tap row
in every gap between rows. A tap row is the ring's section (0.29 um of tap
with contacts, local interconnect and 0.23 um of metal1) drawn across the
array and joined to both sides of the ring, so it is tied to S as the ring
is. Its centre line clears the rows by the kit's spacings: tap to
P-diffusion 0.27 um and to N-diffusion 0.37 um, poly 0.055 um, poly contact
0.19 um and 0.235 um (to a p+ tap), local interconnect 0.17 um and metal1
0.14 um. At every size tried this fits in the gap that the rows keep anyway,
so a tapped array is no larger. Every row then has the same surroundings,
which keeps the units matched. The generator refuses rows too tall for the
tap rows above and below to reach their middle, with a message that names
the 15 um limit. For 12 columns of PMOS at l = 1 um, that means w over
27.95 um.

With 12 columns and two dummies a side, taps start at l = 0.705 um for a
PMOS array (``mirror_p59_l0p705``: ring sides 30.15 um apart, against
29.87 um at 0.70 um). For an NMOS array, which has no n-well at the row ends,
they start at l = 0.715 um (``mirror_n59_l0p72``). ``mirror_p95_l1p65`` is
the review's case: 12 columns of 5.75 um / 1.65 um, whose eight rows left
the middle of the array 28 um from the ring. The pass array
``mirror_p191``, at 24.3 um between the ring's sides, needs no tap rows. In the
run of ``signoff run signoff/primitives.toml`` (signoff 1.6c) made with
these generators, all six cells passed DRC in both rule sets and LVS. Only
the two ring LVS rows stayed open. The generator as it stood before drew
``mirror_n8_w6p72`` clean, but failed the five cells past a limit: met2.3b
and m2.3ab for ``mirror_n8_w6p73`` and ``mirror_p8_w6p7``, LU.3 for the two
PMOS tap cells and LU.2 for ``mirror_n59_l0p72``.

Common-centroid pair
--------------------

The pair is built from the same two-finger units as the mirror, with the tail
(S) on the shared source strips and the drains on DA and DB. In the ABBA pattern
every row reads ABBA ABBA and the next row BAAB BAAB, so each row is symmetric
on its own and the rows cancel a vertical gradient. In the interdigitated
pattern the rows alternate ABAB and BABA, which is common-centroid only with an
even number of rows, so the generator refuses an odd count. The A gates are
joined on metal2 over their upper poly contacts and the B gates over their lower
ones. Dummy fingers at both row ends are tied to S. Every pair is drawn in its
guard ring, which is tied to its own port B, the body, and the generator
refuses ``ring = false``. The n+ ring of a PMOS pair is its well tie. The p+
ring of an NMOS pair is its substrate tap, and without it no p+ tap would lie
within 15 um of the n+ diffusion, as LU.2 in Magic's rules asks.

The least W is 1.565 um for an NMOS pair and 1.475 um for a PMOS one, found as
for the mirror. Here the strips must hold three metal2 tracks between the poly
contacts above and below them. ``pair_n8_least`` and ``pair_p8_least`` are
8-finger pairs at these widths.

Where the ring alone would leave diffusion 15 um or more from a tap (LU.2 for
an NMOS pair, LU.3 for a PMOS one), the pair draws tap rows as the mirror does,
with the mirror's own code: one in every gap between rows, joined to both
sides of the ring and so to B. They clear the rows by the kit's spacings given
for the mirror, counting the via1s of the gate tracks, whose metal1 stands
0.015 um out of the poly contacts' metal1 above and below. A pair's rows are
as wide as their fingers and dummies make them, 84 um for 22 fingers at
l = 1.88 um, so there their height decides. Four such rows of 64 fingers a
side, ABBA, with three dummies at each end, need tap rows from w = 6.125 um
(drawn 6.13 um) for an NMOS pair and from w = 6.055 um for a PMOS one, where
the second and third rows come 15 um from the ring's bottom and top.
``pair_n64_w6p12`` and ``pair_n64_w6p125`` lie either side of the NMOS limit.
The tap rows fit in the gap that the rows keep anyway, so a tapped pair is no
larger. The generator refuses rows too tall for the tap rows above and below
to reach, with a message that names LU.2, LU.3 and the 15 um; for the NMOS
pair above that means w over 28.01 um. The review's case, the same NMOS pair
at w = 7.795 um, was drawn without tap rows and failed LU.2 with diffusion
18.2 um from a tap.

In the whole run of ``signoff run signoff/primitives.toml -j 2`` (signoff
1.6c) on commit e71381e, both cells passed DRC, LVS and extraction.
The generator as it stood before drew ``pair_n64_w6p12`` clean and failed
LU.2 on ``pair_n64_w6p125`` (a scratch run of the same checks on cells built
by it). In scratch runs with this generator, the review's case and its PMOS
twin passed DRC, LVS and extraction, and the NMOS pair at w = 28.01 um passed
DRC and LVS.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Finger
     - Fingers a side
     - Rows, pattern
     - W·L a side
   * - ``pair_p320``
     - ``pfet_g5v0d10v5``
     - 10 um / 1 um
     - 32
     - 4, ABBA
     - 320 um²
   * - ``pair_n8``
     - ``nfet_g5v0d10v5``
     - 2 um / 1 um
     - 8
     - 2, interdigitated
     - 16 um²
   * - ``pair_n8_least``
     - ``nfet_g5v0d10v5``
     - 1.565 um / 0.5 um
     - 8
     - 2, interdigitated
     - 6.26 um²
   * - ``pair_p8_least``
     - ``pfet_g5v0d10v5``
     - 1.475 um / 0.5 um
     - 8
     - 2, interdigitated
     - 5.9 um²
   * - ``pair_n64_w6p12``
     - ``nfet_g5v0d10v5``
     - 6.12 um / 1.88 um
     - 64
     - 4, ABBA
     - 736.4 um²
   * - ``pair_n64_w6p125``
     - ``nfet_g5v0d10v5``
     - 6.125 um / 1.88 um
     - 64
     - 4, ABBA, tap rows
     - 737 um²

Ports are GA, GB, DA, DB, S and B. ``pair_p320`` is the size the error
amplifier is expected to need. Its input offset is measured on the extracted
netlist by ``benches/pair_offset.sp`` at 20 uA of tail current with both drains
at 1 V, over 20 mismatch samples at tt. In ``signoff run
signoff/primitives.toml`` the samples read -1.3 to 2.4 mV with a sigma of
0.875 mV, so the mean plus three sigma is 2.80 mV against the 3 mV that the
architecture sets for the error amplifier's offset.

Trimmed resistor string
-----------------------

The string is made of ``res_xhigh_po`` units of one width and length in series,
with a dummy unit at each end. In R_low the units form a base segment and three
binary segments of 1, 2 and 4 bit-0 units. Each binary segment is shunted by a
``nfet_g5v0d10v5`` switch, and TRIMk high closes the switch of bit k and takes
its segment out. The switches are built from one unit device, and bit k gets
2^(2-k) times as many fingers as bit 2. The switch resistance therefore grows
with its segment, so the ratio r of switch to segment resistance is the same
for every bit. A segment dR shunted by r·dR measures dR·r/(1 + r) with its
switch closed, so closing it removes dR/(1 + r). With equal r the weights of
bits 1 and 2 are exactly 2 and 4. Had the three switches been the same size,
bit 2 would leave its window of 3.2 to 4.8 just past r = 2/7 (0.286), which the
unit tests check. The divider is the same string without switches, 11 equal
units tapped 4 units from the bottom. Both sit in a p+ ring tied to GND, the
body of the switches. A plain series string (``rfilter_750``) is the divider
without its tap.

The generator reports its own nominal figures with
``python3 -m wadrel.layout.rstring report CELL``. Each unit is worked from the
kit's subcircuit of ``res_xhigh_po`` (2000 Ohm a square and one head per unit),
and the switch resistance from a fit to tt runs of ``nfet_g5v0d10v5`` at a gate
of 5 V.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit
     - Segments
     - Unit (kOhm)
     - Total (kOhm)
     - r
     - LSB
     - Ports
   * - ``rlow_0p35``
     - 0.35 um × 0.51 um
     - base 30, bits 1, 2, 4
     - 3.50
     - 129.6
     - 0.095
     - 3.20 kOhm (2.5 %)
     - BOT TOP TRIM0 TRIM1 TRIM2 GND
   * - ``rlow_0p69``
     - 0.69 um × 1.0 um
     - base 24, bits 1, 2, 4
     - 3.30
     - 102.4
     - 0.101
     - 3.00 kOhm (2.9 %)
     - BOT TOP TRIM0 TRIM1 TRIM2 GND
   * - ``rlow_0p35_sw1p01``
     - 0.35 um × 0.515 um
     - base 7, bits 2, 4, 8
     - 3.53
     - 74.1
     - 0.019
     - 6.93 kOhm (9.3 %)
     - BOT TOP TRIM0 TRIM1 TRIM2 GND
   * - ``divider_11``
     - 1.41 um × 26.27 um
     - 11, tap at 4
     - 37.5
     - 412.4
     -
     -
     - TOP TAP BOT GND
   * - ``rfilter_750``
     - 0.35 um × 75 um
     - 10 in series
     - 429.2
     - 4291.6
     -
     -
     - TOP BOT GND

The testbench ``benches/rlow_trim.sp`` passes 1 uA through the extracted
``rlow_0p35`` and reads the steps of codes 1, 2 and 4. In ``signoff run
signoff/primitives.toml`` the weights were 2.000 and 4.001 at every corner
(bit 2 at most 4.0014, at slow_hot), against the windows of 1.6 to 2.4 and 3.2
to 4.8 that the specification sets for the regulator's trim, and the LSB read
3.22 kOhm at tt. The
divider carries 8.0 uA from 3.3 V. Note that the shortest unit the kit allows
(l of 0.5 um) draws a body that Magic's rules refuse, so the generator asks for
0.51 um or more. Note too that a few-kilo-ohm base and an LSB of 1 to 3 % cannot
both be had with units of 3.3 kOhm or more. These cells keep the LSB small and
so have bases of about 100 kOhm. A regulator that needs a base of a few kilo-ohm
takes ``base`` of 1 or 2 and an LSB near 10 %.

The switches' W must be 1 um or more, so that two metal2 bands fit over their
strips under the gate bar, and the generator also measures the bands on its
probe of the switch device. That probe was read wrongly whenever every
coordinate of the device lay on the 10 nm grid: Magic then saves the cell in
lambda (10 nm) and leaves out its ``magscale 1 2`` line, and the generator took
those numbers as 5 nm, which halved the device. So ``switch_w`` of 1.005 and
1.01 um (both drawn 1.01 um) were refused as too short for the bands, while
1 and 1.015 um built. The reader of Magic's files now takes the unit from the
``magscale`` line, and no W from 1 um up is refused for its bands, which grow by 0.01 um
with every 0.02 um of W. ``rlow_0p35_sw1p01`` is the review's case, a switch of
1.01 um. The bands alone would fit from W = 0.945 um (drawn 0.95 um), and the
generator keeps 1 um as its least. Every other cell of ``cells.py``, and the
regulator's ``ldo``, came out of the corrected reader geometrically unchanged,
layer by layer. In the whole run of ``signoff run signoff/primitives.toml -j
2`` (signoff 1.6c) on commit e71381e, ``rlow_0p35_sw1p01`` passed DRC, LVS and
extraction, and in a scratch run of the same checks so did the review's case at
``switch_w`` 1, 1.005 and 1.015 um.

``rfilter_750`` is the regulator's lift filter resistor, 750 um of
``res_xhigh_po_0p35`` drawn as ten units of 75 um with a dummy at each end.
Split into units, the resistor gains a head for each extra unit. By the kit's
base model that is nine heads of 588 Ohm, 5.29 kOhm or 0.12 % over one 750 um
element. The combined model library that sign-off simulates also takes
0.0592 um off the length of every unit, and there an ngspice operating point
at tt and 27 C reads the ten units 2.05 kOhm (0.037 %) below the single
element, 5.5297 MOhm against 5.5317 MOhm.

Triode segments
~~~~~~~~~~~~~~~

With ``segment = "triode"`` the generator draws R_low as the regulator has it,
from ``nfet_g5v0d10v5`` in deep triode. The base and the three segments are
devices whose gates go to the port G, which is VOUT in the regulator, so their
resistance follows the output voltage and the kit's temperature behaviour of
the NMOS. The segments share one W and L and differ in their finger counts, so
4, 2 and 1 fingers give bits 0, 1 and 2 the weights 1, 2 and 4. Each switch
has its own finger count too, and the generator takes both as lists by bit.
No dummies are drawn, so the cell holds exactly the devices of the schematic.

The base and the segments sit in the top row, where one metal1 bar joins their
gates. The switches share both rows, the widest first, each into the narrower
row. Every net that joins two devices gets a metal2 track in the channel
between the rows, and each device reaches the track through one metal3 line
from one of that net's strips. Lines keep 0.3 um apart (m3.2) unless their
spans keep it in y, and two lines of one net either share their x or keep the
same distance, because their via2s on the track would otherwise stand closer
than the 0.2 um of via2.2. The p+ ring round both rows is tied to GND, the
body of every device.

``rlow_triode_w5p29`` is the review's case, which ended in a RuntimeError
("XR2: no strip of net N2 has a free metal3 line to its track"). Its segments
of 5.29 um × 0.56 um and one finger are a device that Magic saves in 10 nm
units, and the generator read their probe at half its size (see the trimmed
string above), so their strips were misplaced. With the reader corrected the
cell builds, and it passed DRC, LVS and extraction in the whole run of
``signoff run signoff/primitives.toml -j 2`` (signoff 1.6c) on commit e71381e.
In scratch
runs on 180 random legal triode strings (W and base W of 1 to 12 um, L of 0.5 to
2 um, 1 to 6 fingers a segment and 1 to 30 a switch, on the 10 nm grid), the
generator before the correction ended 11 of the first 120 in that RuntimeError
and refused 8 more for bands too short. After it, one of those 11 still drew
two via2s of one net 0.09 um apart, which the rule on lines of one net above
now prevents. Then all 180 built and passed DRC and LVS.

The generator refuses a W or L that is an odd number of 5 nm steps, because
Magic's device generator would draw it 5 nm larger than the netlist, and W
under 1 um, where two metal2 bands no longer fit over the strips. It also
refuses a device tall enough to leave diffusion 15 um or more from the ring's
top and bottom (LU.2). For ``rlow_triode`` that happens past W = 18.26 um for
the base and the segments and past 13.52 um for the switches. The check counts
the ring's top and bottom only, so it may refuse a device that the ring's sides
would reach: with the check turned off, switches of 13.53 um passed Magic's
LU.2 in a scratch run. The switches' limit was given as 14.37 um before the
reader of Magic's files took the unit from the ``magscale`` line (see above):
at 14.37 um the probe was read at half its size, and the cell drawn from it
failed DRC on 45 rules and LVS in a scratch run. The report
command gives no figures for a triode string, because its resistance depends
on the voltage on G. The page "Sizing of R_low" gives R_low as drawn from the
kit tables.

.. list-table::
   :header-rows: 1

   * - Cell
     - Base
     - Segments (bits 0, 1, 2)
     - Switches (bits 0, 1, 2)
     - Ports
   * - ``rlow_triode``
     - 2.64 um × 0.85 um
     - 5 um × 1.35 um, 4, 2 and 1 fingers
     - 5 um × 0.5 um, 27, 14 and 7 fingers
     - BOT TOP TRIM0 TRIM1 TRIM2 GND G
   * - ``rlow_triode_w5p29``
     - 7.36 um × 1.25 um
     - 5.29 um × 0.56 um, 2, 1 and 1 fingers
     - 1 um × 1.2 um, 2, 8 and 13 fingers
     - BOT TOP TRIM0 TRIM1 TRIM2 GND G

MIM array
---------

The array is made of ``cap_mim_m3_1`` units in rows and columns, with a ring of
dummy units round it. The bottom plates sit on one metal3 plate under the whole
array (BOT). The top plates of the active units are joined on metal4 bars that
run in the gaps between the rows (TOP). Each dummy has its top plate joined to
its own bottom-plate contact, so both its plates are on BOT and LVS drops it as a
shorted device. The subcircuit names the top plate first.

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Unit size
     - Nominal at tt
   * - ``mim_10p``
     - 5 × 5 in a ring of one
     - 14 um × 14 um
     - 10.03 pF
   * - ``mim_5p``
     - 7 × 7 in a ring of one
     - 7 um × 7 um
     - 5.03 pF
   * - ``mim_1p``
     - 2 × 2 in a ring of one
     - 11 um × 11 um
     - 0.997 pF

The nominal value is worked from the kit's model of ``cap_mim_m3_1`` at tt, with
2.00 fF/um² over the area and 0.19 fF/um along the perimeter of each unit, after
the 0.025 um shrink of both sides that the model applies. An ngspice AC run on
the two subcircuits gives the same figures. The extracted netlist reads
10.63 pF and 1.072 pF between TOP and BOT, about 6 % high. By an estimate from
the layout most of the extra is metal4 over metal3 inside the capacitor area,
which Magic's extraction rules do not treat as shielded by the plate. Note that the dummy ring roughly doubles the area of ``mim_10p``.

``mim_5p`` is the cell chosen for the feed-forward capacitor across the upper section of the divider (see the page "Sizing of R_low", section "Divider tap pole and feed-forward capacitor"). Its small units keep the ring's share of the area down. With ``dummies = 1``, 7 × 7 units of 7 um take 6127 um² for 5.03 pF, where 3 × 4 units of 14 um would take 7339 um² for 4.81 pF (bounding boxes of trial builds). With the area and perimeter capacitance and the metal3 tolerance of the kit's ``ll`` and ``hh`` corners, the same sum gives 4.34 pF and 5.72 pF, and an ngspice AC run of the subcircuit in those sections of ``libs.tech/ngspice/sky130.lib.spice`` reads the same. The combined library reads 5.01, 4.34 and 5.74 pF at tt, ll and hh. The netlist that ``signoff run signoff/primitives.toml`` extracted reads 5.41 pF at tt in the same kind of AC run, 7.7 % above the nominal value, where ``mim_10p`` reads 6 % above. In that netlist BOT has 99 fF to the substrate and TOP 3 fF, so TOP is the plate to put on fb.

Guard ring
----------

The ring is drawn on a centre line round a given box. It is 0.29 um of tap
diffusion with one line of contacts, local interconnect and 0.23 um of metal1
all round. The contacts stop 0.4 um short of the corners, and Magic places the
cuts at the kit's pitch. An n+ ring sits in n-well that encloses the tap by
0.33 um. ``ring_n_vin`` (port VIN) and ``ring_p_gnd`` (port GND) are rings alone
round an empty 10 um × 10 um box.

Signoff's analog LVS fails every cell whose schematic holds no device, so for
these two cells ``make rings`` extracts the GDS with Magic and checks that the
cell has its one port and no device. It then erases the wells, selects the net
from the port and deletes it, and fails the ring if any paint is left, because
the ring is then in more than one piece. Wells do not count as a
join, since Magic connects every tap to its well and a ring cut in two would
otherwise pass through the n-well or the p-well. That check stands on a
``tool:`` row of ``signoff/pending``.

Resistor temperature coefficient
--------------------------------

Every simulation here, sign-off included, sees ``res_xhigh_po`` without its
temperature coefficient. The combined model library that sign-off loads writes
the resistor body with a voltage-dependent value and puts tc1 and tc2 on its
model card, which ngspice ignores, so the resistor stays flat from -40 to 125 C
where the kit's own coefficients (tc1 of -2.47e-3 per K at tt) ask for 21.6 %
less at 125 C. The check ``python3 -m wadrel.tc`` shows this, and its kit case
stands as a listed miss in ``tests/known_misses.txt``. The page "Temperature
coefficient of res_xhigh_po" gives the figures of both model libraries.

Area
----

The areas below are those of the whole run of ``signoff run
signoff/primitives.toml -j 2`` (signoff 1.6c) on commit e71381e, which ended
SIGNOFF OPEN on the two ring LVS rows of ``signoff/pending`` alone.

.. area table start

The table below is generated by ``python3 -m wadrel.layout.areas`` from ``build/signoff/primitives/report.json``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um²)
   * - ``divider_11``
     - 893.5
   * - ``mim_10p``
     - 12043.4
   * - ``mim_1p``
     - 2543.2
   * - ``mim_5p``
     - 6127.2
   * - ``mirror_n59_l0p72``
     - 1281.6
   * - ``mirror_n8``
     - 196.5
   * - ``mirror_n8_least``
     - 129.5
   * - ``mirror_n8_w6p72``
     - 435.9
   * - ``mirror_n8_w6p73``
     - 436.4
   * - ``mirror_p100``
     - 2688.0
   * - ``mirror_p150``
     - 3963.8
   * - ``mirror_p191``
     - 4861.1
   * - ``mirror_p59_l0p705``
     - 1358.1
   * - ``mirror_p8_least``
     - 150.7
   * - ``mirror_p8_w6p7``
     - 516.7
   * - ``mirror_p95_l1p65``
     - 3963.1
   * - ``pair_n64_w6p12``
     - 2936.0
   * - ``pair_n64_w6p125``
     - 2939.7
   * - ``pair_n8``
     - 187.1
   * - ``pair_n8_least``
     - 129.4
   * - ``pair_p320``
     - 1710.9
   * - ``pair_p8_least``
     - 140.9
   * - ``rfilter_750``
     - 1009.1
   * - ``ring_n_vin``
     - 123.7
   * - ``ring_p_gnd``
     - 120.2
   * - ``rlow_0p35``
     - 477.5
   * - ``rlow_0p35_sw1p01``
     - 495.8
   * - ``rlow_0p69``
     - 577.3
   * - ``rlow_triode``
     - 558.8
   * - ``rlow_triode_w5p29``
     - 424.0

.. area table end

Regulator layout
================

The regulator is laid out as one cell, ``ldo``, by the generator
``wadrel.layout.ldo``. It reads the devices and their sizes from
``xschem/ldo.spice``, the same netlist that the schematic is drawn from, so the
two cannot drift apart. ``make`` builds the primitives first and then
``python3 -m wadrel.layout.ldo --out build``, which writes
``build/gds/ldo.gds`` and ``build/layout/ldo/floorplan.csv``. The primitives
that the schematic names (``mirror_p191``, ``pair_p320``, ``divider_11``,
``mim_10p``, ``mim_5p``, ``rlow_triode`` and ``rfilter_750``) are read from
their GDS and placed as subcells. The
mirrors among the other devices are drawn as banks by the mirror generator, and
every remaining device is drawn by Magic's device generator for the kit, as the
primitives draw theirs.

R_low is one ``rlow_triode`` (Xrlow) and the lift filter's resistor one
``rfilter_750`` (Xrf). Both sit side by side in one p-ring at GND, and their
ports are on metal1, so the generator brings each of them up to metal3 itself
(see "Routing" below).

Floorplan
---------

The block has two rows of parts on either side of one horizontal routing
channel. The picture below is drawn from the GDS by the KLayout Python script
``wadrel/layout/picture.py`` (``make floorplan``, run with ``$PYTHON_EXE``). It
shows the n-wells, taps, poly, metal3, metal4 and the MIM caps, with each part
outlined and named.

.. image:: regulator_layout.png
   :alt: Floorplan of ldo

The lower row holds, from the left, the pass array in its n-ring, the amplifier,
the bias with the divide-down mirrors under it, and R_low with the filter's
resistor in their p-ring. The filter's string is turned upside down, so that the
heads at its two ends face the channel. The upper row holds ``mim_10p`` (the lift filter's
capacitor Xcf) and ``mim_5p`` (the feed-forward capacitor Xff). Under ``mim_5p``
sit ``divider_11``, the trim inverters with the return path, and the devices
of the gate drive and the drain equaliser. Every part touches the channel, or
sends its wires to it past the parts in front of it.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Drawn by
   * - pass
     - ``mirror_p191`` (Xpass)
     - the primitive, in an n-ring at VIN
   * - amplifier
     - ``pair_p320`` (Xea), the load mirror XLA and XLB, the driver XD
     - the primitive, the bank ``ldo_load``, one row
   * - bias
     - XBP with the tail XT and the limit's reference XPL, XB0 to XB2, the clamp XPC
     - the banks ``ldo_bias_p`` and ``ldo_bias_n``, one row
   * - divide
     - XND with XNO and XNL, the filtered mirror XPM1 and XPM2
     - the bank ``ldo_divide``, one row
   * - rlow
     - ``rlow_triode`` (Xrlow) and ``rfilter_750`` (Xrf)
     - the primitives, in a p-ring at GND
   * - mim_10p, mim_5p, divider
     - Xcf, Xff, Xdiv
     - the primitives
   * - trim
     - XI0P to XI2N, XRP
     - three rows
   * - drive
     - XDIO, XEQ, XLIM, XRB, XPR
     - two rows

A bank is a mirror made of one diode row and several output rows that share the
gate and the source. Each row is one device from Magic's generator with a dummy
finger at each end, so a device of one finger or of an odd number of fingers can
be drawn. The ratioed mirror's two-finger units cannot do that, and here all
four mirrors have such members (XB0 to XB2 and XBP have one finger each, XPL
13). The tail XT is drawn as five rows of 4 fingers and XPL as rows of 4, 3, 3
and 3, which keeps each bank under 30 um wide, so that the ring reaches every
diffusion within 15 um (LU.2 and LU.3) without tap rows. The dummies beside an
odd count of fingers are tied to the drain, the others to the source, so LVS
drops them all as shorted devices. ``mirror.build_bank`` refuses a bank without
a diode or without an output, and the generator refuses a group whose members
differ in device, size, gate or source.

A row (``wadrel.layout.rows``) holds devices of one polarity side by side in a
guard ring of its own, n+ at VIN for PMOS and p+ at GND for NMOS. Each device
has a metal2 band for S, for D and for its gate bar, which reach past the device
into the room that the row shares out, so that a stub can leave from many
places.

Routing
-------

Every net that joins two parts has one metal2 track in the channel, 0.4 um high
at a pitch of 0.7 um. Each port leaves towards the channel on a vertical metal3
stub, 0.4 um wide, and a via2 joins it to its own track only. A stub crosses
every other track and every part in its way on metal3, where those parts hold
metal2 and below, and never comes near another part's metal3. The ports of
the mirrors, the pair and the banks are their metal3 trunks, which simply go on
into the channel. The metal1 ports of ``divider_11`` and the pair's body B get a
via1 and via2 stack. A MIM's bottom plate is met at its corner, and its top plate
leaves on metal4 past the plate's left edge before it comes down on a via3.
Nothing of another net comes within 0.4 um of a MIM cell, on metal3 or metal4.

Tracks are ordered from the bottom up. Nets that only the lower row uses come
first, then the nets of both rows, then those of the upper row alone. Where a
fixed stub from below and one from above lie in the same place in x, the net
from below takes the lower track, so the two stubs end before they meet. A port
whose band leaves a choice takes the free lane nearest its middle. When one
finds none, it moves ahead of the others and the routing starts again. Today's
block has 26 tracks and 103 stubs.

The ports of ``rlow_triode`` and ``rfilter_750`` are metal1 labels, and the
cells hold metal2 and metal3 of their own, so each port is taken up where a stub
can rise clear of them. A port whose net the cell already runs on metal3 (BOT
of R_low) goes on up from that line. A port on a bar of the cell's metal1 (G and
TRIM0 to TRIM2 on the gate bars) gets a via1 and via2 stack at the free place
nearest its label, and one on a strip under a metal2 band (TOP of R_low) gets a
via2 on the band. The filter's TOP and BOT get the stack on their heads. The
ports with the fewest places choose first, and stubs of two nets keep 0.3 um
apart. The cells' GND is their own ring, which is tied on metal1 to the p-ring
round them.

Every internal net of the schematic (gate, ea, db, tail, pb, veq, nd, pm, pmf,
pc, lim, sd, fb, t0n, t1n and t2n) is labelled on its own metal2 track, between
two of its via2s, so that extraction keeps the schematic's names. The
generator stops if one of them has no track. The uses of the primitives are
named by their instances without the X (``pass``, ``ea``, ``div``, ``cf``,
``ff``, ``rlow`` and ``rf``), the banks by their names without ``ldo_``, and
each device of a row by its part (``DIO``, ``T_0``).

The router checks the spacing it keeps, 0.3 um between stubs and 0.4 um to metal3
drawn before routing, which may be wider than 3 um. Stubs of one net either
share a lane or keep the same spacing, because two of them a little apart would
leave a gap under the rule and put their via2s too close.

Guard rings
-----------

Every ring is drawn by the guard-ring generator. The first five guard whole
groups of parts. The rings that every row and bank has of its own are the taps
of its devices.

.. list-table::
   :header-rows: 1

   * - Ring
     - Net
     - Guards
     - Why
   * - n+ in n-well
     - VIN
     - the pass array
     - It carries up to 150 mA with its drains at VOUT. The ring collects the holes that the array injects into its well and keeps them from the rest of the block.
   * - p+
     - GND
     - the amplifier
     - The pair sets the offset and the load's matching. The ring keeps substrate current from the pass array and the driver away from them.
   * - p+
     - GND
     - the bias
     - XBP to XPL and XB0 to XB2 set every current of the block from 1 uA. The ring shields these high-impedance gates.
   * - p+
     - GND
     - R_low and the filter's resistor
     - The lift is 1/40 of the sense current across R_low, about 2.6 uA at 20 mA of load, so a little substrate current into its switches' sources would move VOUT.
   * - p+
     - GND
     - the divide-down mirrors
     - They carry 1/40 of the sense current into the lift, and their gate nd is high-impedance.
   * - n+ or p+
     - VIN or GND
     - each row and bank
     - the well tie or the substrate tap of its devices, within 15 um of all their diffusion

Power and sense
---------------

With the output shorted at fast_cold the current limit lets about 150 mA
through, so the straps for VIN, VOUT and GND are sized for it. The kit's
technology LEF for ``sky130_fd_sc_hd`` gives metal3 and metal4 an average DC
current density of 6.8 mA/um at a junction temperature of 90 °C (sections LAYER
met3 and LAYER met4, DCCURRENTDENSITY AVERAGE), and metal1 and metal2 2.8 mA/um.
150 mA at 6.8 mA/um needs 22.06 um, so every strap is 23 um wide. The same
document allows 0.48 mA for each via2 and via3, so a change of layer in a strap
needs 313 cuts.

.. list-table::
   :header-rows: 1

   * - Net
     - Strap
     - Pin
   * - VIN
     - metal3, 23 um, from the pin straight into the pass array's S trunk
     - left edge
   * - VOUT
     - metal4, 23 um, over the pass array's DP trunk and tied to it by via3 along its whole length, then down to a metal3 pad through 336 via3
     - bottom edge, under the pass array
   * - GND
     - metal4, 23 um, across the lower row, tied by via3 to every GND stub under it, and to its pin through 504 via3
     - right edge

Note that the straps end at the primitive. Inside ``mirror_p191`` the S and DP
trunks are 8 um of metal3 and each row's S and DP tracks are 2.8 um of metal2,
which hold 54 mA and about 7.8 mA at these figures. They were drawn for the
20 mA of normal load.

VSNS is its own line. It leaves the bottom edge next to VOUT and runs up on
metal3 beside the pass array to its own track, which takes it to ``divider_11``
and to the bottom plate of ``mim_5p``. No load current flows in it, and VSNS is
meant to be joined to VOUT at the load. Every pin is labelled on metal3 at the
block's edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
   * - VIN
     - left
   * - VOUT, VSNS
     - bottom
   * - GND, VREF, REFGND, IBIAS, TRIM0 to TRIM2
     - right

Area
----

The block is 210.2 um × 248.9 um, 52311 um², under the 60000 um² of
``ldo.area_um2``. The table gives the boxes of the parts from
``build/layout/ldo/floorplan.csv``, rings included. The rest (about 12400 um²)
is the room between the parts, the VOUT pad under the pass array and the strip
at the right edge that holds the pins.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um²)
   * - mim_10p, with its top plate's way out
     - 12282
   * - mim_5p, with its top plate's way out
     - 6296
   * - pass
     - 5642
   * - rlow
     - 4242
   * - channel
     - 3762
   * - amplifier
     - 2733
   * - bias
     - 2388
   * - divide
     - 1041
   * - divider
     - 863
   * - trim
     - 362
   * - drive
     - 253
   * - ldo
     - 52311

The MIM cells take a third of the block. The filter's string is 81 um long, so
it stands upright beside R_low, and the ring round the two is as deep as the
bias and the divide-down mirrors together. Below ``rlow_triode`` that ring holds
about 31 um × 64 um of empty room.

Sign-off
--------

``signoff/ldo.toml`` takes the layout from the variable ``layout``, which is
empty unless it is given with ``-D``, and has ``parasitics = "rc"`` on
``ldo``. Without the layout every row is judged on the schematic. With it,
every row runs on the extracted netlist, which takes far longer than CI's hour
on two cores (section "Benches on the extracted netlist" below), so CI judges
the layout's DRC, LVS and extraction alone::

    signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds --only drc,lvs,pex

On commit 6c4c5ef this passes DRC with no violation, and LVS with 67 devices
and the 10 ports matched, device sizes included. The full run with the layout
(below) judges the area row: ``ldo.area_um2`` is 52311, under the 60000 um²
of the row.

``signoff run signoff/ldo.toml --only pex`` writes the extracted netlist to
``build/signoff/ldo/netlists/ldo.spice``. Sign-off extracts a flattened copy of
the layout, so the netlist is one ``.subckt ldo`` of devices (X0, X1 and so
on) with no subcircuit of ``mirror_p191`` or of any other primitive, and the
names of the uses do not appear in it. The labelled nets keep their names.
With ``rc`` each net is cut into pieces joined by resistors (Rw), the device
terminals sitting on pieces named ``NET__label<n>xt<k>`` and the inner points of
the wiring on ``NET__label<n>xn<k>``. A node with the plain name (``gate``,
``pm``, ``pmf``) is kept and joined to its pieces by resistors, so a bench can
probe ``v(xdut.gate)``. The capacitance of the wiring comes as Cw to GND and
between nets. A net inside a primitive that has no label comes out with a name
such as ``xrlow_n2__a_30380_n3878``, which holds the schematic's instance and
net (Xrlow, N2).

The loop bench (page "Regulator schematic", section "Loop stability") finds no
instance Xpass or XPM2 here, so it moves to the forward net only the gate
terminals of the ``pfet_g5v0d10v5`` devices whose gate alone lies on ``gate``
(or on ``pmf``), and the pieces of the net keep their wiring on the driver's
side. It must find 384 devices on ``gate``, because each of the 191 pass units
and the sense unit of ``mirror_p191`` is two w=5 devices, and one on ``pmf``.

Its first run here was ``signoff sim signoff/ldo.toml -D
layout=build/gds/ldo.gds loop --corner tt --samples 0`` at 5.5 V, 20 mA, 1 uF
and 5 mOhm, made with the code of commit d2f9a91 before its last two edits,
which do not change the cut. It gave no figure, because the loop gain at the
pass gates has a notch near 89 MHz at -77 dB, then above the bench's -80 dB
floor, where the phase moves 95.1 deg between two points, and it stopped at
trim code 0. Read from code 0's files on the points below the notch, which is
not a bench figure, the gate cut gives 76.6 deg at 353 kHz and 31.0 dB of gain
margin. The bench on the schematic gives 82.8 deg at code 0 with the same
settings, and 82.6 deg as the worse of both codes. The floor is now -50 dB,
for the reasons in the section "Loop stability" of the page "Regulator
schematic", and the loop bench's run with it on the extracted netlist is in the
section "Benches on the extracted netlist" below.

On the extracted netlist this cut does not open every loop. The gate's wiring
couples to fb: in the extracted netlist of commit 0cf9344 the wiring
capacitance between the two nets adds up to 6.8 fF (the sum of the Cw
elements between their pieces). The wiring, fb, the error amplifier
and the driver therefore close a loop that never passes the probe, and the cut
also takes the wiring's resistance out of the path from the driver to the pass
gates. The phase and gain margins that the loop bench gives on the extracted
netlist, on this page and in the pending list, are those of the pass-gate cut
alone and leave that loop out. A probe cut on the driver's side of the wiring,
which that loop passes, was run at review outside the project's benches. It
read lower margins, and there the gain_margin stretch row fails at no load
(page "Design review table", section "Cases of the layout work"). The loop
bench has no such cut, and the project has not run one.

The tests in ``tests/test_layout_ldo.py`` run without Magic. They cover the
order of the tracks (both orders of two net names, lanes just within and just
past the distance that ties them, and an order that cannot be kept), the
spacing the router keeps (0.3 um and 0.4 um, and 5 nm less), lanes taken and
refused, the share of a row between its devices, the bank's parameters and
refusals, the floorplan's cover of every device of the schematic (one left out,
one placed twice, one unknown), the strap width just at and past a whole um,
the part table, a cell turned upside down, the names of the uses and the place
of a track's label (just room between two via2s, and none). For the metal1
ports of a cell they cover a port going on from its net's metal3 line, a stack
on a bar at the nearest lane clear of metal3 (with the metal3 at the limit and
10 units further), two ports of different nets kept apart, and a port without
room, which is refused.

Benches on the extracted netlist
--------------------------------

Every row was run once on the extracted netlist by the full sign-off with the
layout, on eight cores::

    signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds

It ran on commit 62fbaa5, whose benches are those of this commit but for the
loop bench's floor, which was then -60 dB. It took 89 min 15 s; its spec check
took 5353 s. DRC, LVS and extraction passed, and every row was met but the
two start-up rows, whose bench is not written, and phase_margin. That run
failed phase_margin because 6 of the loop bench's 160 runs gave no figure (the
notches of the page "Regulator schematic", section "Loop stability").

The loop bench was then run again with the -50 dB floor on commit 0a58cb5
(``signoff sim signoff/ldo.toml loop -D layout=build/gds/ldo.gds``, 25 min 16 s
on eight cores). Every one of its 160 runs gave a figure, and the table's
phase_margin and gain_margin on the extracted netlist were read from its
output. ``signoff sim`` prints what a bench prints and is not the sign-off, so
those two figures are readings. No ``signoff run`` on the extracted netlist has
judged phase_margin as met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted, worst
     - Where
     - Schematic, worst (commit 62fbaa5)
   * - vout_low
     - at least 3.234 V
     - 3.2986 V
     - slow_hot, 4.5 V
     - 3.2973 V
   * - vout_high
     - at most 3.366 V
     - 3.3135 V
     - slow_hot, 5.5 V
     - 3.3132 V
   * - vout_low_mismatch
     - at least 3.234 V
     - 3.2779 V
     - tt, 4.5 V, sample 1
     - 3.2788 V
   * - vout_high_mismatch
     - at most 3.366 V
     - 3.3336 V
     - tt, 5.5 V, sample 11
     - 3.3318 V
   * - load_reg
     - at most 0.2 %
     - 0.1102 %, at the codes that the search chose (see below)
     - sf_hot, 4.5 V
     - 0.1345 %
   * - load_reg_mismatch
     - at most 0.2 %
     - 0.0582 %
     - tt, 5.5 V, sample 18
     - 0.0579 %
   * - load_reg_sf_hot
     - at most 0.2 %
     - 0.1102 %
     - sf_hot, 4.5 V
     - 0.0996 %
   * - load_reg_sf_hot_mismatch
     - at most 0.2 %
     - 0.1449 %
     - sf_hot, 4.5 V, sample 19
     - 0.1317 %
   * - trim_lsb
     - 0.66 to 6.6 mV
     - 0.868 mV
     - fast_cold
     - 0.780 mV
   * - trim_bit1_weight
     - 1.6 to 2.4
     - 2.049
     - fast_cold
     - 1.995
   * - trim_bit2_weight
     - 3.2 to 4.8
     - 4.253
     - fast_cold
     - 3.957
   * - dropout
     - at most 300 mV
     - 255.1 mV
     - slow_hot
     - 249.1 mV
   * - iq
     - at most 100 uA
     - 43.23 uA
     - fast_cold, 5.5 V
     - 43.235 uA
   * - release_peak
     - at most 3.63 V
     - 3.3442 V
     - slow_hot
     - 3.3404 V
   * - release_vout_end
     - at least 3.234 V
     - 3.3061 V
     - fast_cold
     - 3.3048 V
   * - phase_margin
     - at least 45 deg
     - 71.84 deg at the pass-gate cut, read from ``signoff sim`` on commit 0a58cb5 (not judged)
     - fast_cold, 5.5 V, 1 mA, 1 uF, 5 mOhm
     - 71.07 deg
   * - area
     - at most 60000 um²
     - 52311 um²
     - bounding box
     - (no layout)
   * - load_bow (stretch)
     - at most 0.2 %
     - 0.1108 %, at the codes that the search chose (see below)
     - sf_hot, 4.5 V
     - 0.1350 %
   * - gain_margin (stretch)
     - at least 10 dB
     - 26.29 dB at the pass-gate cut alone (section "Sign-off"), read from ``signoff sim`` on commit 0a58cb5
     - fast_cold, 5.5 V, 20 mA, 1 uF, 0.5 Ohm
     - 21.23 dB

The wiring moves the trim and the dropout most. The bit weights rise by 2.7
and 7.5 % at fast_cold, because the metal between R_low's segments and their
switches adds to the segments, and the dropout rises by 6.0 mV at slow_hot,
about 0.3 Ohm in the pass path at 20 mA. The worst load_reg falls from 0.1345
to 0.1102 %, and the trim search chose code 3 at tt and fast_cold, where on
the schematic it chose 4. Over the sf_hot mismatch samples the
worst load_reg rises from 0.1317 to 0.1449 %.

The worst load_reg and load_bow above hold for the codes that the search
chose, and a production trim need not choose the same. At slow_hot two codes
nearly tie at the trim point (27 C and 5.0 V): the search reads a droop of
0.575 mV with code 2 and 0.557 mV with code 3, and takes code 3. The two
droops are 18 uV apart, so a trim by the specification's rule on a tester can
give either code, and code 2 gives the larger load_reg. At slow_hot and 4.5 V code 2
reads load_reg 0.1496 %, load_bow 0.1502 % and the lowest VOUT 3.2970 V, where
code 3 reads 0.1017 %, 0.1024 % and 3.2986 V. Both are inside the limits.
These come from copies of the regulation deck of commit 0cf9344 with the code
after the search set to 2 and to 3, run by ``signoff sim`` on the extracted
netlist at slow_hot and 4.5 V without mismatch.

The cost is the reason the rows are not judged in CI. The extracted netlist
has 889 devices (601 ``pfet_g5v0d10v5``, 384 of them the pass and sense units
and 64 the array's dummies, and 130 pieces of MIM capacitor) and 19871
resistors. We timed one iq deck on it (tt, 5.5 V, ngspice 45, KLU, with other
runs on the machine): reading the netlist and
expanding the kit's subcircuits takes 12 s, and a 50 ms transient operating
point in 50 us steps about 45 s, so the benches now take it in 200 us steps
and use KLU (page "Regulator schematic", section "Testbenches"). Even so the
runs of the full sign-off above add up to about 693 minutes, from the first
to the last file each run wrote: regulation 92 runs of 289 s on average, loop
160 of 82 s, release 4 of 234 s, trim 4 of 113 s, dropout 4 of 41 s and iq 8 of
30 s. On the two cores of CI that is over five hours against CI's hour, and
the regulation bench alone, with its eleven operating points in each run, is
over three. A CI form with fewer points within a run would have to cut that by
about seven times with the same rows and corners. The shorter forms we tried
on the schematic failed: a 5 ms operating point in 50 us steps with a 2 ms load
ramp left VOUT some 60 mV high at tt and read load_reg of 1.5 to 2.1 %, and
1 ms steps left the loop held off at fast_cold (section "Testbenches" of the
page "Regulator schematic"). The 200 us steps are the one change of this kind
that kept every figure.

Fast forms of the DC benches
----------------------------

On the extracted netlist the five DC benches spend most of their time in
transient operating points, each 50 ms in 200 us steps and 8 to 16 s, and in
the regulation bench's trim search, whose eight 22.3 ms ramps took nearly
as long again. The benches of commit be60623 keep every transient operating point and
its check, and change only what did not move a figure:

- The first-point check and its retries are written once, in
  ``benches/first_point.ctl`` (page "Regulator schematic", section
  "Testbenches").
- The regulation bench reads the corner temperature from the deck's ``.temp``
  and no longer runs an operating point for it.
- The trim search and the trim bench give each code a transient that holds no
  load for 1 ms after its operating point, steps the load to 20 mA and ends
  1.5 ms after the step, integrated by Gear's method. The droop is read
  between the two ends.
- The regulation bench's two load sweeps take steps of up to 200 us in place
  of 50 us.
- The iq bench's 5 ms at no load take steps of up to 100 us in place of 10 us.

The dropout and release benches run as before, with the shared check. The
only circuit change is the trim bench's load, now the step.

Timing
~~~~~~

We timed decks made as the tt, 5.0 V run decks of the agreement table below
(the same header, extracted netlist and bench), with ngspice's ``rusage`` after
each analysis. Each ran
on one thread with ``ngspice -b``, up to three at once and with other jobs on
the machine. An operating point is the ``Total analysis time`` of a
transient less its ``Transient analysis time``.

.. list-table::
   :header-rows: 1

   * - Part
     - Old (aec5194)
     - New (be60623)
   * - reading the netlist and expanding the kit's subcircuits
     - 1.9 to 2.9 s
     - 2.2 to 3.0 s
   * - transient operating point, 50 ms in 200 us steps
     - 6.7 to 16.6 s
     - 5.8 to 12.7 s
   * - regulation, operating point for the corner
     - 12.9 s
     - none
   * - regulation, one code of the search
     - 19 to 27 s (ramp 8.9 to 13.7 s, 461 points)
     - 10 to 13 s (step 1.2 to 1.6 s, 52 points)
   * - regulation, one sweep
     - 22 to 24 s (10.4 to 10.7 s, 461 points)
     - 15 to 16 s (2.8 to 3.5 s, 128 points)
   * - regulation, whole run
     - 248 s
     - 125 s
   * - trim, whole run
     - 85 s
     - 48 s
   * - iq, whole run (its transient)
     - 24 s (11.1 s, 508 points)
     - 17 s (1.5 s, 61 points)
   * - dropout, whole run
     - 32 s
     - 35 s
   * - release, whole run
     - 214 s
     - 201 s

Each change was also timed on its own in the regulation bench at tt and 5.0 V,
one run each, on commit aec5194's bench with only that change:

.. list-table::
   :header-rows: 1

   * - Form of the regulation bench
     - Run
   * - old
     - 248 s
   * - sweeps in 200 us steps
     - 240 s
   * - search by load steps, each from a transient operating point
     - 140 s
   * - every operating point by Newton's method with ngspice's gmin and source steps (not kept, see below)
     - 124 s
   * - Newton's method with the sweeps in 200 us steps (not kept)
     - 102 s
   * - Newton's method with the search by load steps (not kept)
     - 38 s
   * - all three (not kept)
     - 28 s
   * - kept: search by load steps and sweeps in 200 us, no corner operating point
     - 125 s

With these times a run of the five benches over CI's corners, samples and
supplies (regulation 92, trim 4, iq 8, dropout 4, release 4) adds up to about
213 CPU minutes, against about 406 for the old forms timed the same way. This
is an estimate from the table, not a run, and it is still far above the 80 to
90 minutes that CI's hour on two cores leaves to the regulator. The
transient operating points now take about 100 s of the regulation bench's
125 s.

Agreement
~~~~~~~~~

Both forms ran on the extracted netlist with ``signoff sim CONFIG regulation
trim iq dropout release -D layout=build/gds/ldo.gds``, at tt and 5.0 V (with
``--samples 2``, of which sample 1 is compared), at slow_hot and 4.5 V and at
fast_cold and 5.5 V (``--samples 0``). The old release bench at tt and 5.0 V
ran on its own, with ``--corner tt --samples 0``, because the first old run's
configuration did not yet hold the release rows. ``CONFIG`` was a configuration outside
the project that includes ``signoff/ldo.limits.toml``, names the decks of
commit aec5194 or of commit be60623, adds the release rows of
``signoff/ldo.toml`` and a row of two samples for each of trim, iq, dropout and
release, so that a sample of those benches runs too. The table gives the
largest difference, new less old, over the four runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Allowed
     - Largest difference
     - Where
   * - vout_min_v
     - 0.5 mV
     - +8.8 uV
     - tt
   * - vout_max_v
     - 0.5 mV
     - +1.0 uV
     - tt
   * - load_reg_pct
     - 0.005 points
     - -0.000012 points
     - slow_hot
   * - trim_code
     - the same code
     - the same code (3) in all four
     -
   * - lsb_mv
     - 2 %
     - +0.003 %
     - slow_hot
   * - bit1_weight, bit2_weight
     - 1 %
     - +0.002 %
     - tt, sample 1
   * - dropout_mv
     - 1 mV
     - 0
     - all four
   * - iq_ua
     - 0.1 uA
     - +0.047 uA
     - tt, sample 1
   * - release_peak_v, vout_end_v
     - 1 mV
     - +2 uV
     - fast_cold
   * - short_ma, refgnd_short_mv
     - 1 mV
     - 0
     - all four
   * - refgnd_unbiased_mv
     - 1 mV
     - -17 uV
     - fast_cold

The bow moves by up to -0.00024 points (tt), because the sweep's 200 us steps
sample its least and most values less finely. The same benches of commit
be60623 on the schematic (``signoff sim signoff/ldo.toml regulation trim iq
dropout release --schematic --corner tt,slow_hot,fast_cold --samples 0``) meet
every row, with the worst load_reg at 0.13446 % (slow_hot, 4.5 V).

What was tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Newton's method as the first try of every transient makes an operating point
in 0.3 to 0.4 s and gives the old figures at tt. It cannot stand in for the
transient operating point, because a failure of it cannot be caught:

- With ngspice's gmin steps after it (commit b875816), Newton's method failed
  at fast_cold and 5.5 V (the corner's operating point and both sweeps) and at
  tt, 5.0 V, sample 1 (most operating points). The gmin steps then printed
  ``Error: ... out of range for ^`` from the kit's resistor, and sign-off voided
  the regulation, trim and iq runs there, though their figures were right.
- Without the gmin and source steps (commit e94494e), ngspice runs its own
  transient operating point after a failed Newton's method, from the failed
  iterate. At fast_cold that failed with a time step too small in the first
  sweep, and in the screen below it ran past 600 s at slow_hot's first
  operating point.
- We ran the ten operating points of the regulation bench by Newton's method
  alone at the 44 corners and samples of CI (tt and sf_hot, 20 samples each,
  and tt, slow_hot, fast_cold and sf_hot), each at one supply. With the bench's nodesets 163 of
  the 440 failed. With nodesets on five inner nets (veq, fb, ea, db, nd) 9
  failed (slow_hot's search and fast_cold's sweeps), and no set of nodesets
  that we tried removed every failure without adding others.

Setting the eight codes in one transient (commit 0298a5a, the transient
stopped at the end of each code's hold) made the search at tt one transient
operating point. At no load, the switch from code 5 to code 6 threw the
extracted regulator at tt into a state with VOUT at 4.91 V and the gate at
2.81 V, which it kept after the step to 20 mA (VOUT 4.76 V). That lies close
to the false point that Newton's method finds at 20 mA (VOUT 4.83 V and the
gate at 2.81 V at code 4), so that point is a state that a transient can
reach. We left it to the design.

Coarser steps in the release bench change its peak. In the transient of 4 ms
the trapezoidal rule read 3.3312 V in steps of 1 us, 3.3311 V in 0.5 us,
3.3729 V in 4 us and 3.4985 V in 10 us, and Gear's method read 3.3320 to
3.3329 V in steps of 1 to 10 us. The 1 us steps stay. The dropout bench's ramp
in 200 us steps would save 13 s a run, and it moved the stand-in cases of its
limit by up to 17 uV, where their tests allow 2 uV, so its 100 us steps stay
too.

A shorter transient operating point, 5 ms in 200 us steps, for each code of the
search read every droop within 0.4 uV of the 50 ms one at tt, slow_hot and
fast_cold, in a run of about 75 s at tt in place of 125 s (copies of the
decks of commit be60623, every code from the shorter point). It was not checked at
the samples or at sf_hot, and an earlier trial on the schematic (section
"Benches on the extracted netlist" above) found a 5 ms operating point in
50 us steps far from settled, so it is not used.

Fast form of the loop bench
---------------------------

The loop bench's slow form settles each trim code from power-up with a 50 ms
transient operating point, in a run of its own, and needs a second run for
each code's Newton point and AC sweeps, so four ngspice runs of the extracted
netlist for every combination. The fast form (page "Regulator schematic",
section "Loop stability") needs two: one settles both codes from their
no-load Newton points with a load step and 5 ms of transient, and one finds
both Newton points from nodesets of the settled nets and sweeps at 10 points a
decade. At tt, 20 mA, 1 uF and 5 mOhm, the two runs took 7.2 and 8.5 s, where
a run of the slow form took 82 s on average in the full run on commit 62fbaa5. Reading the
netlist and expanding the kit's subcircuits takes about 2.5 s a run, each
5 ms transient 1.4 to 1.8 s, each Newton point from nodesets 0.1 to 0.3 s in
7 or 8 iterations, and each sweep with its own operating point about 0.7 s.
At fast_cold a run takes about 33 s, because Newton's method from ngspice's
own start does not converge there at no load, and dynamic and then true gmin
stepping need some 1700 iterations (16 s) for the first code and 700 for the
second. Neither a larger iteration limit, a shunt to ground at every node,
another gmin stepping scheme, source stepping nor a short transient operating
point was faster, in trials on one such run.

The two forms were run on the same extracted netlist at tt, slow_hot and
fast_cold, 5.5 V and 5 mOhm, at every load of the row with 1 and 10 uF, 30
combinations each (``signoff sim signoff/ldo.toml loop -D
layout=build/gds/ldo.gds --corner tt,slow_hot,fast_cold --at
iload=0,1e-4,1e-3,1e-2,2e-2 --at cload=1e-6,1e-5 --at esr=0.005 --at
vdd=5.5``, the slow form on commit 1d9b68a and the fast one on commit 2ce3732,
its fast_cold runs again on c8629e5, which lets gmin stepping on the way to a
point be judged by the point's checks). No run needed the slow form.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference, fast less slow
     - Where
   * - phase margin
     - -0.066 deg (76.556 against 76.490 deg)
     - tt, 20 mA, 1 uF
   * - gain margin, where one is found
     - 0.20 dB (40.55 against 40.75 dB)
     - tt, 0.1 mA, 10 uF
   * - gain margin given as a lower bound
     - -2.34 dB (49.13 against 46.80 dB)
     - tt, no load, 10 uF

The phase margins agree within 0.07 deg and the gain margins within 0.25 dB.
At no load the gain never crosses 0 dB below the floor, so the bench gives the
gain at the last point above -50 dB as a lower bound (``gm_lower_bound = 1``),
and that point lies up to a tenth of a decade apart in the two sweeps. Both
forms read over 45 dB there, against the 10 dB of the stretch row, so neither
is wrong. The test of the fast form in ``tests/test_loop_fast.py`` keeps the
dense sweep of the worst of these points and checks that every other point of
it gives the same margins within 0.1 deg and 0.1 dB.

With the fast form, ``signoff sim signoff/ldo.toml loop lift -D
layout=build/gds/ldo.gds -j 2`` on two cores (``taskset -c 0,1``, commit
e2ae39f) ran all 160 runs of the phase-margin row
and the 8 of the lift row in 25 min 15 s, extraction included, and no run
needed the slow form. The least phase margin is 71.81 deg (fast_cold, 5.5 V,
1 mA, 1 uF, 5 mOhm), the least gain margin 26.32 dB (fast_cold, 5.5 V, 20 mA,
1 uF, 0.5 Ohm) and the highest gain of the lift loop -11.32 dB (slow_hot,
5.5 V, 1 mA, 10 uF). The two margins are the pass-gate cut's, which leaves
the gate's wiring on the driver's side and with it the loop that the wiring
closes through fb (section "Sign-off"). The fast_cold runs take about 40 % of
that time.

The whole run with the fast forms
---------------------------------

With the fast form of the loop bench and the DC benches of the section "Fast
forms of the DC benches", the whole sign-off with the layout ran once more, on
six cores (``taskset -c 2-7``)::

    signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds -j 6

It ran on commit becf3c7. Its loop runs started after commit e0a8aa5, which
writes the loop bench's AC runs through one function and changes no deck. It
took 40 min 4 s, with the spec check at 2403 s. DRC, LVS and extraction pass.
Every row of the specification and of the project is met on the extracted
netlist, except the two start-up rows, whose bench is not written. The worst
figures are those of the run on commit 62fbaa5 in the table above, to the
digits given there. Phase_margin is met at 71.81 deg (fast_cold, 5.5 V, 1 mA,
1 uF, 5 mOhm), so it is the first ``signoff run`` that judges it met after
extraction. That verdict is the pass-gate cut's, which leaves out the loop
that the gate's wiring closes through fb (section "Sign-off"). lift_loop_gain
is met at -11.32 dB (slow_hot, 5.5 V, 1 mA, 10 uF).
The run ends in SIGNOFF FAIL only because our pending rows of those rows stand
for CI, which runs without the layout, and signoff refuses a pending row with
nothing failing under it.

The runs add up to 233 CPU-minutes, counted from the first to the last file
each run wrote:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Average run
   * - regulation
     - 92
     - 170.3
     - 111 s
   * - loop
     - 160
     - 43.6
     - 16.3 s
   * - lift
     - 8
     - 2.8
     - 21.2 s
   * - release
     - 4
     - 10.5
     - 158 s
   * - trim
     - 4
     - 2.5
     - 38 s
   * - dropout
     - 4
     - 2.0
     - 29 s
   * - iq
     - 8
     - 1.8
     - 14 s

That is about 117 minutes on two cores, against about 693 CPU-minutes for the
run on commit 62fbaa5, and still about twice CI's hour. The regulation bench is
three quarters of it, and most of each of its runs goes into the ten 50 ms
transient operating points. In one trial of the benches of commit e94494e,
which found their points by Newton's method, a regulation run at tt took 20 s,
but Newton's method fails at fast_cold and at some
mismatch samples, where the errors it prints void the run (section "Fast forms
of the DC benches"). The loop bench avoids that because it judges its own
points. The DC benches could do the same with one transient operating point
per run and Newton points from nodesets of the labelled nets, set by
``alterparam`` and ``reset`` as the loop bench's fast form sets them; this was
not tried.

Regulator schematic
===================

The regulator is a low-gain loop whose droop under load is cancelled by
lifting its own reference. The error amplifier compares VSNS, divided by
11/4, with VREF, and a second stage drives the gate of the pass array from
VIN. One unit of the pass array is a sense device, and its current, divided
down by 40, flows into R_low between REFGND and GND. As the load rises, REFGND
rises with it, and the output follows at 11/4 times that. R_low is trimmed once
at 27 C and 5.0 V so that the lift cancels the droop at 0 and 20 mA.

The schematic is drawn in xschem as ``xschem/ldo.sch``. It is generated from
the hand-written netlist ``xschem/ldo.spice`` by ``python3 -m
wadrel.schematic``, and ``make`` netlists it with xschem into
``build/xschem/ldo.spice`` and checks that the result matches the source
element by element. Every device is a kit device or an instance of a generated
primitive (``mirror_p191``, ``pair_p320``, ``divider_11``, ``mim_10p`` and
``mim_5p``), and
neither file holds an ideal element. The layout is described on the page
"Regulator layout".

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VIN
     - supply, 4.5 to 5.5 V
   * - GND
     - ground and substrate
   * - VOUT
     - regulated 3.3 V, drain of the pass array
   * - VSNS
     - output sense, joined to VOUT at the load
   * - VREF
     - reference, 1.200 V above REFGND
   * - REFGND
     - top of R_low. The reference returns its ground current here, at most 1 uA.
   * - IBIAS
     - 1 uA sunk to GND inside the block
   * - TRIM0 to TRIM2
     - static trim code, low at GND and high at VIN. A code of k adds k steps to R_low.

The reference's ground current flows through R_low, so it lifts VOUT by
11/4 times its product with R_low, about 9 mV per uA at tt. We hold it to 1 uA,
and every bench draws that current from VIN into REFGND. A reference that
returns more must take the rest to GND.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic
   * - Bias
     - 1 uA from IBIAS into an NMOS diode, mirrored into a PMOS bias line ``pb`` and a 1 uA sink for the equaliser
   * - Error amplifier
     - ``pair_p320`` with the divider tap on GA and VREF on GB, 20 uA of tail current and an NMOS mirror load
   * - Gate driver
     - an NMOS common source that sinks from one diode-connected pass unit referenced to VIN, so the pass array mirrors the driver current, and a long triode PMOS (XRB, W = 0.42 um, L = 6 um) from VIN to the gate that gives the driver a standing current of 2.5 to 8.5 uA past the diode unit
   * - Pass and sense
     - ``mirror_p191``, 191 pass units and one sense unit, sense drain on DS
   * - Drain equaliser
     - a PMOS cascode on the sense drain whose gate follows VOUT through a replica biased at 1 uA
   * - Divide-down and lift filter
     - an NMOS mirror of 40 to 1, then a PMOS mirror whose gate is filtered by ``rfilter_750`` (750 um of ``res_xhigh_po_0p35`` in ten units, about 5 MOhm) and ``mim_10p``
   * - Clamp
     - a PMOS current source of 4 uA from ``pb`` in series with the lift current, 1.5 times its 20 mA value
   * - R_low and trim
     - ``rlow_triode``, triode ``nfet_g5v0d10v5`` gated from VOUT, a base and segments of 1, 2 and 4 steps, each shunted by a switch driven through an inverter from its TRIM pin
   * - Return path of R_low
     - a long ``nfet_g5v0d10v5`` (W = 0.8 um, L = 20 um, about 70 kOhm) from REFGND to GND, gated from VIN
   * - Current limit
     - a second 1/40 copy of the sense current against 13 uA from ``pb``. Above about 100 mA the copy wins, and a PMOS pulls the gate toward VIN.
   * - Divider
     - ``divider_11`` from VSNS, tapped at 4 of 11, with ``mim_5p`` (Xff) across its upper section from VSNS to the tap

Note that ``python3 -m wadrel.sizing design`` works with 1.91 mm of pass
width and the divide-down of 40, as drawn. Without XRB it sizes R_low at
3.24 kOhm at mid code. XRB makes the droop to be cancelled smaller, and R_low's
base XR0 is drawn at W = 2.64 um (1.4 um before XRB), the width that the page
"Sizing of R_low" (section "Standing current of the driver") scales for it.
In the schematic the regulation bench picks code 4 at tt, fast_cold and sf_hot
and code 3 at slow_hot, and codes 3 to 5 over the mismatch samples at tt and
sf_hot, so the trim is centred (``signoff run signoff/ldo.toml`` on commit
c6252fc).

XRB sits in triode, so it acts as a resistance from VIN to the gate node,
and at no load it sets that node's resistance (147 kOhm at tt by the sizing).
A current source would keep the driver out of weak inversion as well, but it
adds no conductance. At no load the driver's gain into the gate node then
rises about 100 times while the gate pole stays where it was. In a trial with
a 10 uA PMOS source and XR0 at 3.4 um, load_reg at sf_hot was 0.063 %, but the
phase margin at fast_cold, no load and 1 uF fell to 40.4 deg. A ``res_xhigh_po`` of about 120 kOhm in XRB's place worked too, but
its voltage-dependent kit model let one mismatch sample's operating point put
the gate at -31 V.

The return path keeps R_low conducting when VOUT is near 0 V, where the
triode NMOS are off, and it needs no IBIAS. With the output shorted it holds
REFGND at the clamp's 4 uA and the reference's 1 uA times its own resistance.
The release bench reads REFGND at 71 mV at tt without IBIAS, when only the
reference's 1 uA flows, so the path is about 71 kOhm, some 20 times R_low.
It therefore has little weight in the lift, and its change with VIN little
effect on it.

Testbenches
-----------

Each bench is drawn as an xschem testbench, ``xschem/tb_NAME.sch``. It holds
the regulator's symbol as Xdut, its sources and loads as xschem's standard
device symbols, and a code block for the lines that have no symbol (the
parameters, nodesets, the switch model and the ``.include`` of the bench's
control section ``benches/NAME.ctl``). ``make benches`` netlists every
testbench with xschem into the deck ``build/benches/NAME.sp``, whose first
line, written by xschem, serves as its title, and ``make`` and ``make test``
do this first. The regulator's symbol carries ``spice_primitive=true``, so
xschem leaves it a black box and no deck holds a ``.subckt ldo`` of its own.
``signoff`` brings the regulator's netlist from its library, and the loop
bench brings the cut netlist. A testbench that loses or changes an element
fails ``tests/test_testbenches.py``, which holds each deck to its list of
lines in ``tests/cases/``, order aside.

The decks are fed from ``{vdd}``, and the loop bench is a command that fills
in its deck with the corner's header, the cut netlist and the trim code, and
writes its own control sections. Each ngspice run uses one thread, as
``signoff`` runs it, with ngspice's KLU solver (``[spice] options`` in
``signoff/ldo.toml``). Every operating point of the DC benches is found by
``optran``, a 50 ms transient in 200 us steps, and not by Newton's method from
the start, because at some mismatch samples the gmin and source steps take the
divider to voltages where the kit resistor's expression overflows and ngspice
stops with an error. Where Newton's method does run, it starts from nodesets of
3.3 V on VOUT and 0 V on REFGND for the same reason. Each deck says this in one
line and leaves the reason to this page. We tried Newton's method alone as the
first try of every transient, because it is some thirty times faster, and on the
extracted netlist it failed at fast_cold and at mismatch samples, where ngspice's
error messages void the run (page "Regulator layout", section "Fast forms of the
DC benches").

A transient operating point is not always a true one. At some corners and
samples one Newton step throws the lift filter's node far off, where the kit's
``res_xhigh_po`` expression turns negative beyond some 5 kV across the
element, and the transient then settles on that false solution. In a trial
of this circuit with R_low's base XR0 at 3.4 um, one such point at tt and
4.5 V put the filter node at 3.5 MV and made VIN sink 631 uA. The load sweep
that started from it fell by 9.3 mV, where the sweep without the reference's
current, which started from a true point, fell by 0.9 mV. Each DC bench
therefore checks the first point of every transient.
VIN must source current, under 1 mA at no load (between 20 and 21 mA in the
dropout bench, which starts at 20 mA), and VOUT must lie between GND and VIN
(from 1 mV below GND in the release bench, which starts shorted). The lift
filter's two nodes, pm and pmf, must lie within 1 mV of GND to VIN. The
check of the filter came last. With the filter drawn as ten units of 75 um,
one mismatch sample at tt and 5.5 V started its sweep with pmf at -4.2 MV and
pm at 6.9 V, while VIN sourced 114 uA and VOUT sat at 3.3137 V, so the checks
at the pins passed it, and that sweep read load_reg at 0.264 %.

At no load (the regulation, trim and iq benches) the pass array's gate must
also lie at least 100 mV below VIN. In a trial with 1 ms steps the start-up
at fast_cold and 5.5 V left the loop held off, the gate at VIN and VOUT at
3.588 V, and at no load only the divider discharges the 1 uF, so VOUT was
still there when the sweep began and load_reg read 7.9 %. With 200 us steps
every run at the four corners began regulating, but the check stays, because
nothing else would catch it. In the full run on the extracted netlist (page
"Regulator layout") one of the 92 regulation runs (tt, 5.5 V, mismatch sample
17) tried one transient a second time, and every DC run gave figures.

A transient whose first point fails runs again from a transient operating
point in 50 us and then 10 us steps, and where the last fails too the bench
prints no figure, so the row fails. The check and its retries are written once,
in ``benches/first_point.ctl``, which each control section includes after it
has set the transient and the bounds that differ between benches as variables:
``tran_args``, ``supply_low`` and ``supply_high`` for the supply current,
``vout_low`` for VOUT and ``gate_headroom`` for the gate. A bench that sets no
``supply_high`` or ``gate_headroom`` has no such bound, and one that cannot be
read leaves the point false. The shorter steps are not used
throughout because each makes an operating point four to five times slower;
on the extracted netlist a 50 ms operating point in 50 us steps takes about
45 s. The release bench checks and retries its operating point without IBIAS
in the same way, against the same bounds. Where that point is false, it gives
no refgnd_unbiased_mv but keeps the figures of its transient.

We set the first step and the solver by running both on the schematic.
``signoff run signoff/ldo.toml`` on commit 62fbaa5 (200 us first, KLU) gives
the same worst figure for every row as on commit c6252fc (50 us, SPARSE):
load_reg 0.1345 % at slow_hot and 4.5 V, 0.1317 % over the sf_hot mismatch
samples, phase margin 71.07 deg, iq 43.24 uA. Its spec check took 269 s on the
eight cores. On the extracted netlist KLU ran the iq deck in 44 s where SPARSE
took over 200 s.

The DC bench tests of false operating points run each of the five benches on
behavioural stand-ins that put the supply current, VOUT, the filter's nodes
and, at no load, the gate just either side of each bound. In the release bench
this is done at the first point and at the point without IBIAS, and a stand-in
that is false at only one of the two must lose that point's figures and keep
the other's.

A dc sweep of the regulator fails to converge in ngspice's HSPICE
compatibility mode, which ``signoff`` sets, so every sweep is a slow ramp in a
transient. The load ramp starts after 2 ms at no load, in which VOUT settles
from the operating point, and takes steps of up to 200 us. The trim search and
the trim bench do not ramp: each code's transient holds no load for 1 ms after
its operating point, steps the load to 20 mA in 10 us and reads the droop 1.5 ms
later, when VOUT has settled within a few microvolts at every corner. They
integrate by Gear's method, because the trapezoidal rule rings after the step
for milliseconds at 100 us steps. The droop tracking study fails if VOUT still moves
by more than 10 uV over the second half of that hold. It also checks the
ramp's speed against a load step to 1 mA held for 5 ms, where the loop is
slowest, and the two agree within 1.7 uV at -40, 27 and 125 C (``make
study-droop`` on commit b6de862).

.. list-table::
   :header-rows: 1

   * - Bench
     - Method
     - Prints
     - One run at tt
     - Mean run, extracted
   * - ``regulation``
     - Takes the corner temperature from the deck's ``.temp``. At 27 C and 5.0 V it steps the load 0 to 20 mA for each of the 8 codes and keeps the code with the least droop. It then ramps the load at the corner, without and with the reference's 1 uA, and reports the worse of the two.
     - vout_min_v, vout_max_v, load_reg_pct, bow_pct, trim_code, ignd_fl_ua
     - 25.6 s
     - 289 s
   * - ``trim``
     - the droop of a load step to 20 mA at codes 0, 1, 2 and 4
     - lsb_mv, bit1_weight, bit2_weight
     - 14.3 s
     - 113 s
   * - ``iq``
     - current into VIN at no load, IBIAS and the reference's 1 uA included, read after a further 5 ms at no load and given only where VOUT moved by under 10 uV in the last millisecond
     - iq_ua, vgate_v, drift_uv
     - 2.0 s
     - 30 s
   * - ``loop``
     - ``python3 -m wadrel.loop``, described in the section "Loop stability"
     - pm_deg, gm_db, ugf_hz, and with ``--cuts gate,vsns,lift`` lift_gain_db and the VSNS cut's figures
     - 2.5 s
     - 82 s
   * - ``dropout``
     - VIN ramped down from ``{vdd}`` to 3.0 V in 100 ms at 20 mA
     - dropout_mv, vgate_floor_v
     - 1.8 s
     - 41 s
   * - ``release``
     - VOUT held at ground by a 0.1 Ohm switch until 1 ms, then released at no load with 1 uF and code 7. An operating point with the short and without IBIAS follows.
     - release_peak_v, vout_end_v, short_ma, refgnd_short_mv, refgnd_unbiased_mv
     - 4.4 s
     - 234 s

A run at tt is the time of ``signoff sim signoff/ldo.toml BENCH --corner tt
--schematic --samples 0`` at 5.0 V (the loop bench at 5.5 V, 20 mA, 1 uF and
5 mOhm), one at a time on an otherwise idle machine, on commit 0a58cb5. The
mean run on the extracted netlist is over every run of the bench in the full
run with the layout on commit 62fbaa5, eight at once, from the first to the
last file that each run wrote (page "Regulator layout", section "Benches on
the extracted netlist"). ``signoff run signoff/ldo.toml`` runs every bench at
the three corners and the project corner sf_hot, the mismatch rows over 20
samples at tt and sf_hot, 4.5 V and 5.5 V, and the loop bench's 160 runs; on
the schematic its spec check took 269 s on eight cores (commit 62fbaa5).

The ``release`` bench and its rows belong to the project's own
configuration. ``release_peak`` (at most 3.63 V) takes the specification's
start-up peak. ``release_vout_end`` (at least 3.234 V) takes its vout_low and
judges the output 3 ms after the release, so that a regulator which stays off
after a short cannot pass on the peak alone. With no load the output falls
back from its peak only at the divider's 8 uA into 1 uF, about 8 mV per ms,
so no upper bound is set at that time.

The search, the worse of two sweeps and every least and greatest value are
tested in ``tests/test_ldo_benches.py`` on behavioural stand-ins whose
expected figures follow from closed forms in the test. The trim search is
given tables whose best code is 0, 2, 5 and 7, each both ascending and
descending in R_low. The output levels, load regulation, bow, iq and dropout
each have one case just inside and one just past their limit, and the trim
steps cases just past each end of their ranges. The two sweeps are given in
both orders. A stand-in that stays off after its output is shorted must fail
the release floor, and a cell with the wrong number of ports must give no
figure.

Results on the schematic
------------------------

The figures below come from ``signoff run signoff/ldo.toml`` on commit
c6252fc, which judges every row on the schematic because the regulator's
layout is not yet given to it. R_low is there one ``rlow_triode`` and the lift
filter one ``rfilter_750`` (page "Layout primitives"). The run ends in SIGNOFF
OPEN, and every row that it ran was met on the schematic, the stretch rows
load_bow and gain_margin included. Every row runs at the project's corner
sf_hot as well as at the three corners of the specification.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
   * - vout_low
     - at least 3.234 V
     - 3.2973 V
     - slow_hot, 4.5 V
   * - vout_high
     - at most 3.366 V
     - 3.3132 V
     - sf_hot, 5.5 V
   * - vout_low_mismatch
     - at least 3.234 V
     - 3.2788 V
     - tt, 4.5 V, sample 18
   * - vout_high_mismatch
     - at most 3.366 V
     - 3.3318 V
     - tt, 5.5 V, sample 16
   * - load_reg
     - at most 0.2 %
     - 0.1345 % (0.0996 % at sf_hot, 4.5 V)
     - slow_hot, 4.5 V
   * - load_reg_mismatch
     - at most 0.2 %
     - 0.0579 %
     - tt, 5.5 V, sample 8
   * - load_reg_sf_hot
     - at most 0.2 %
     - 0.0996 %
     - sf_hot, 4.5 V
   * - load_reg_sf_hot_mismatch
     - at most 0.2 %
     - 0.1317 %
     - sf_hot, 4.5 V, sample 17
   * - trim_lsb
     - 0.66 to 6.6 mV
     - 0.780 mV (1.53 mV at slow_hot)
     - fast_cold
   * - trim_bit1_weight
     - 1.6 to 2.4
     - 1.995
     - fast_cold
   * - trim_bit2_weight
     - 3.2 to 4.8
     - 3.957
     - fast_cold
   * - dropout
     - at most 300 mV
     - 249 mV
     - slow_hot
   * - iq
     - at most 100 uA
     - 43.2 uA
     - fast_cold, 5.5 V
   * - phase_margin
     - at least 45 deg
     - 71.1 deg
     - fast_cold, 5.5 V, 0.1 mA, 1 uF, 5 mOhm
   * - gain_margin (stretch)
     - at least 10 dB
     - 21.2 dB
     - fast_cold, 5.5 V, 20 mA, 1 uF, 0.5 Ohm
   * - release_peak
     - at most 3.63 V
     - 3.340 V
     - slow_hot
   * - release_vout_end
     - at least 3.234 V
     - 3.3048 V
     - fast_cold
   * - load_bow (stretch)
     - at most 0.2 %
     - 0.1350 %
     - slow_hot, 4.5 V

The run on commit 7482383, before R_low and the filter were cell instances,
gave load_reg 0.1336 % at sf_hot and 4.5 V at worst, and the error budget of
the section "Load regulation" comes from it. The iq row rose from 34.8 uA
before XRB to 43.2 uA, which is XRB's own 8.5 uA at fast_cold and 5.5 V. The
worst phase margin moved from 1 mA to 0.1 mA and fell from 75.6 to 71.1 deg.

``signoff run`` takes the mismatch samples at tt and at the project's
corner sf_hot only. We also ran the mismatch rows at the other two corners
with ``signoff sim signoff/ldo.toml regulation --corner slow_hot --schematic``
(and ``--corner fast_cold``) on commit 7482383. The worst were load_reg of
0.1487 % (slow_hot, 4.5 V, sample 11), vout_high of 3.3315 V (slow_hot,
5.5 V, sample 16) and vout_low of 3.2824 V (fast_cold, 4.5 V, sample 2), all
met.

In the release bench of the runs on commits 7482383 and c6252fc alike, with the output shorted, the current
limit holds the pass current at 99.5 mA (slow_hot), 113 mA (sf_hot), 121 mA
(tt) and 152 mA (fast_cold), and REFGND sits at 418, 392, 246 and 162 mV.
Without IBIAS it sits at 126, 116, 71 and 45 mV.

The ground current at 20 mA is 245 to 267 uA over the corners, and the
specification sets no limit on it. Most of it is the driver current and the
sense current. At 20 mA the driver sinks 20 mA/191 = 104.7 uA from its diode
unit, and the sense unit sends as much again through the equaliser into the
divide-down mirror. Of the 253.9 uA that the regulation bench reads at tt and
5.0 V, that leaves about 44 uA for XRB, the bias, the amplifier's tail and the
divider.

Loop stability
--------------

The loop bench, ``python3 -m wadrel.loop``, is a command bench that
``signoff`` runs once for each corner and each combination of the
phase-margin row (VIN 4.5 and 5.5 V, loads of 0, 0.1, 1, 10 and 20 mA, 1 and
10 uF, 5 mOhm and 0.5 Ohm of ESR), 40 runs a corner. It copies the netlist of
the cells, moves the pass array Xpass (all 191 pass units and the sense unit)
to a net of its own, ``gate_cut``, and puts a double-injection probe between
that net and ``gate``, so that the driver, its diode unit and the current
limit stay on the other side. The lift reaches the amplifier through the sense
unit, so on the schematic this cut opens the main loop and the positive lift
loop together. On the extracted netlist it leaves one more loop closed, through
the gate's wiring, which stays on the driver's side and couples to fb (page
"Regulator layout", section "Sign-off").
Two more probes sit at VSNS and at the gate of the lift filter's output PMOS
XPM2. Each probe is a series voltage source and a shunt current source, and
the return ratio is formed from the two AC runs by Middlebrook's
combination, T = (Tv·Ti - 1)/(Tv + Ti + 2).

The operating point is a true DC solution, and the bench finds it in one of
two forms. The fast form, which the bench tries first, needs two ngspice runs
for both trim codes. The first run finds each code's point at no load by
ngspice's ordinary operating point, where Newton's method converges on this
circuit, then steps the load up in 10 us and lets the regulator settle for
5 ms. At 20 mA a plain operating point lands on a false solution instead (VOUT
near 4.8 V), and so does a DC sweep of the load at several of its steps, so the
load is reached by the transient. The second run takes the settled voltages of
VOUT, REFGND and the regulator's labelled nets (``gate``, ``pm``, ``pmf``,
``ea`` and the rest of its own level) as nodesets, finds each code's point by
Newton's method, changing the code and the nodesets by ``alterparam`` and
``reset`` between the two, and makes the AC runs there at 10 points a decade.
The Newton point must pass every check below, and no labelled net may move
more than 5 mV from its settled value. A code that fails any of this, or a run
that ngspice ends with an error, is measured again in the slow form, and the
bench prints ``slow_codes`` with the reason. A change of the trim code inside
one transient was tried and dropped, because a code step of 10 us threw the
lift filter's node to 560 kV and a ramp of 500 us cost more than a second
transient.

The slow form settles each code from power-up. A first ngspice run settles the
circuit with the DC benches' transient operating point and writes every node
voltage. A second run takes those as nodesets and finds the point by Newton's
method, and it fails if ngspice falls back to a transient or if VOUT lies
outside 3.234 to 3.366 V. It also fails where the Newton point does not pass
the checks of the settled point, which ask for every node within 1 V of GND to
VIN and for the pass array's gate at least 100 mV below VIN. The difference
matters. At tt, 20 mA and 1 uF the transient's point draws up to 1.0 mA more
or less from VIN than the Newton point, and VOUT differs by up to 0.79 mV over
the row's combinations (run on commit 7482383). An AC analysis on the
transient's point would measure another circuit. A Newton point far from the
settled one is a different solution, and the bench fails when any node moved
more than 0.3 V. In good runs no node moved more than 137 mV on the schematic
(the lift filter's pm at no load, over the row's 160 runs at the four corners,
``signoff sim signoff/ldo.toml loop --schematic -j 2``) and 20 mV on the
extracted netlist at tt and no load (``signoff sim signoff/ldo.toml loop -D
layout=build/gds/ldo.gds --corner tt --at iload=0.0 -j 2``), both on commit
17842f2. The DC benches read transients, which settle from their starting
point, and their own check on that point is described in the section
"Testbenches".

The slow form sweeps from 10 mHz to 100 MHz at 20 points a decade and the
fast form at 10. Over 30 combinations at tt, slow_hot and fast_cold (5.5 V,
5 mOhm, every load and both capacitors) on the extracted netlist, the two forms
give phase margins within 0.07 deg and gain margins within 0.25 dB, and in the
runs at no load, where the gain margin is only a lower bound read at the last
point above the floor, within 2.4 dB (page "Regulator layout", section "Fast
forms of the benches"). The phase is
unwrapped from the lowest frequency, where T must have a positive real part,
and the margin is given in (-180, 180] degrees at the worst of all 0 dB
crossings. A run without a crossing, with a phase lead above 90 deg below
the crossing (a sign of a right-half-plane pole) or with a phase step above
90 deg between two points fails rather than giving a figure. Far below 0 dB
the probe's figures carry little. On the schematic a feed-through notch near
-140 dB turns the phase by 150 deg between two points. On the extracted
netlist there are notches between 32 and 79 MHz at -74 to -84 dB, with phase
steps of up to 162 deg, and above them the gain comes back to a plateau of
feed-through at up to -56.7 dB with the phase near 0 deg (the 314 sweeps of
the gate cut that the first full run on the extracted netlist wrote, page
"Regulator layout"). With the earlier floor of -60 dB, 6 of its 160 runs gave
no figure; with -50 dB every one of those sweeps gives margins. Each loop gain is
therefore cut after the last point at or above -50 dB, 40 dB above the
gain_margin row. A gain margin found nowhere before the cut is given as at
least the gain at the cut (``gm_lower_bound = 1``). The floor was -80 dB until
the extracted netlist was run. In ``signoff run`` on commit 62fbaa5, whose floor
was -60 dB, the gain margins on the schematic run from 21.23 to 59.78 dB; with
-50 dB those above 50 dB are given as lower bounds. The bench
runs trim codes 0 and 7, the least and the largest lift, and prints the worse
margin. ``signoff/ldo.toml`` runs it as the bench ``loop`` with ``--cuts gate``,
which probes only the cut that gives the phase and gain margin rows: each cut
is two sweeps, and on the extracted netlist a sweep takes about 15 s. The same
command with ``--cuts gate,lift`` is the bench ``lift``, which adds the lift
filter's loop and gives the project's own row ``lift_loop_gain`` at 5.5 V,
10 uF and 5 mOhm at 1 and 10 mA. ``--cuts gate,vsns,lift``, the default, adds
the VSNS cut as well, and only the loop study runs it. The measurement is tested in ``tests/test_margin.py`` on loops whose
margins are known in closed form and on an ngspice fixture of known loaded
return ratio, and the cut and the choices of the bench in
``tests/test_loop.py``.

The first schematic missed the row, at 23.9 deg at fast_cold, 28.8 deg at tt
and 40.9 deg at slow_hot (20 mA, 1 uF, 5 mOhm, from the review of commit
333bd38). The gate of ``pair_p320`` on the tap fb sees its gate-drain
capacitance multiplied by the first stage's gain, about 12 pF, and against the
divider's 95 to 99 kOhm it made a pole near 136 kHz, below the crossover. The
page "Sizing of R_low" (section "Divider tap pole and feed-forward capacitor")
works it by hand. The mend is ``mim_5p``, 5.0 pF of MIM from VSNS to fb across
the divider's upper section, with its bottom plate, which carries the larger
capacitance to the substrate, on VSNS. It puts a zero close under the pole and
leaves the divider nearly flat at the crossover. With ideal capacitors at tt,
20 mA, 1 uF and 5 mOhm the probe read 82.9 deg with 5 pF, 84.5 deg with 7 pF
and 83.2 deg with 10 pF, so the margin is not sensitive to the value.

.. begin results loop

The loop bench's figures below come from ``signoff run signoff/ldo.toml`` on
commit c6252fc, on the schematic. Each is the worst over the 40 combinations
of its corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least phase margin
     - At
     - Least gain margin
     - At
     - Highest lift-loop gain
   * - tt
     - 77.9 deg at 95.2 kHz
     - 5.5 V, 0.1 mA, 1 uF, 5 mOhm
     - 22.4 dB
     - 5.5 V, 20 mA, 1 uF, 0.5 Ohm
     - -12.6 dB (1 mA, 10 uF)
   * - slow_hot
     - 83.0 deg at 3.81 kHz
     - 5.5 V, 0.1 mA, 10 uF, 5 mOhm
     - 23.7 dB
     - 5.5 V, 20 mA, 1 uF, 0.5 Ohm
     - -11.6 dB (1 mA, 10 uF)
   * - fast_cold
     - 71.1 deg at 141 kHz
     - 5.5 V, 0.1 mA, 1 uF, 5 mOhm
     - 21.2 dB
     - 5.5 V, 20 mA, 1 uF, 0.5 Ohm
     - -12.8 dB (1 mA, 10 uF)
   * - sf_hot
     - 83.4 deg at 3.88 kHz
     - 5.5 V, 0.1 mA, 10 uF, 5 mOhm
     - 23.8 dB
     - 5.5 V, 20 mA, 1 uF, 0.5 Ohm
     - -12.0 dB (1 mA, 10 uF)

At 20 mA, 1 uF and 5 mOhm the margin is 79.9 deg at fast_cold (5.5 V,
crossover 454 kHz), 82.6 deg at tt (5.5 V, 399 kHz), 87.7 deg at slow_hot
(4.5 V, 275 kHz) and 85.0 deg at sf_hot (5.5 V, 325 kHz). XRB lowers the gate
node's resistance at light loads, so the worst margin now sits at 0.1 mA, where
the driver's gain and the gate pole have both moved most.

.. end results loop

The lift loop on its own, cut at XPM2's gate with the main loop closed, peaks
at -11.6 dB at its worst (slow_hot, 5.5 V, 1 mA, 10 uF) and never reaches
0 dB, so the filter keeps the positive loop well inside its limit. The bench
``lift`` prints it as ``lift_gain_db``, and the row ``lift_loop_gain`` of
``signoff/ldo.toml`` holds it below 0 dB at every corner, at 5.5 V and 10 uF
with 1 and 10 mA of load, where the table above has its highest values, so
that a change of the filter cannot make it cross unseen. In
``signoff sim signoff/ldo.toml lift --schematic`` on commit d348543 with that
row added, its highest value is -11.57 dB (slow_hot, 1 mA). The cut at VSNS leaves the lift loop closed. It agrees with the
gate cut within 1.5 deg near the crossover at 20 mA, and at light loads
it often gives no margin at all, because the closed lift loop leaves a
right-half-plane pole in what it sees.

Load regulation
---------------

Load regulation is the row this project exists for. With the code chosen at
27 C and 5.0 V, the error budget of the architecture splits as follows on the
schematic. The figures come from ``signoff run signoff/ldo.toml`` on commit
7482383 and, for the mismatch samples at slow_hot and fast_cold, from
``signoff sim signoff/ldo.toml regulation --corner slow_hot --schematic`` (and
``--corner fast_cold``) on the same commit. Each is load_reg as a share of
3.3 V, given in mV.

.. list-table::
   :header-rows: 1

   * - Term
     - Allowance
     - On the schematic
   * - Trim quantisation
     - 1.0 mV
     - 0.35 mV at tt and 5.0 V, with an LSB of 1.065 mV
   * - Temperature
     - 2.5 mV
     - 2.48 mV at sf_hot, 2.05 mV at slow_hot and 0.85 mV at fast_cold, each at 5.0 V
   * - Input voltage
     - 1.0 mV
     - 1.32 mV at tt and 4.5 V, over the trimmed residual
   * - Mismatch, worst of 20 samples
     - 1.5 mV
     - 0.77 mV at slow_hot and 4.5 V, sample 11, over the nominal
   * - Total
     - 6.6 mV
     - 4.91 mV at slow_hot, 4.5 V, sample 11

Since that run, R_low and the lift filter have become instances of their
cells, ``rlow_triode`` and ``rfilter_750`` (commit c6252fc). The cell's
devices carry no drain and source areas where xschem's symbols gave them, and
the trim code at tt moved from 3 to 4. On that commit the worst load_reg is
0.1345 % at slow_hot and 4.5 V (4.44 mV) and the worst over the mismatch
samples at tt and sf_hot 0.1317 %. The mismatch runs at slow_hot and fast_cold
were not repeated there.

The input-voltage term is over its allowance by 0.32 mV. The other terms are
under theirs, the temperature term by only 0.02 mV at sf_hot, and the row is
met with 1.69 mV to spare. The table takes the mismatch term at the worst
sample. The largest rise of any sample over the nominal at its own corner and
VIN is 1.15 mV, at slow_hot and 5.5 V (sample 2), where the nominal residual is
0.03 mV, and that is under the allowance too.

The droop still rises with temperature faster than the triode NMOS of R_low,
as the sizing predicted. The page "Droop tracking" gives the ratios from the
whole loop at tt. The droop rises 1.63 times from 27 C to 125 C and the lift
1.43 times (``make study-droop`` on commit b6de862). With XRB the droop at
20 mA is 9.63 mV at 27 C, so the same mistracking leaves a residual of 2.41 mV
at 125 C.

The slow-NMOS, fast-PMOS skew at 125 C is the project's own corner sf_hot in
``signoff/ldo.toml`` (with resistors and capacitors high), because none of the
specification's three corners reaches it. The rows load_reg_sf_hot and
load_reg_sf_hot_mismatch hold it in CI, and the locked row load_reg runs there
too. ``signoff run signoff/ldo.toml`` on commit 7482383 reads 0.1336 % at
4.5 V, 0.0750 % at 5.0 V and 0.0189 % at 5.5 V, and 0.1353 % at worst over the
40 mismatch samples (4.5 V, sample 15), so all three rows are met. Before XRB
the corner missed, at 0.2217 % at 4.5 V with 14 of 40 samples over 0.2 % (worst
0.2393 %, the same command on commit 6b1d80d). Most of the droop was the travel
of the amplifier's output ea, with the driver XD running from about 30 nA at no
load by the sizing, deep in weak inversion, to 105 uA at 20 mA, and without the
lift that droop rose 1.84 times from 27 C to 125 C at sf, faster than the lift.
XRB gives XD a standing current of 2.5 to 8.5 uA, so ea travels less and the
droop is smaller and rises less hot, and XR0 was widened from 1.4 to 2.64 um
for the smaller droop (page "Sizing of R_low", section "Standing current of the
driver").

The bow, the stretch row load_bow, is met at every corner. The droop follows
the pass device's V_SG, which bends with load, while the lift is linear in the
load, so the sweep strays from the line between its end points. The worst is
0.1341 % at sf_hot and 4.5 V (4.43 mV against 6.6 mV), and 0.1260 % at
slow_hot and 4.5 V. At these two the bow is nearly all the end-point residual
(load_reg 0.1336 and 0.1255 %), so the bend adds little to it.

Loop cross-checks
-----------------

The loop bench (``python3 -m wadrel.loop``) reads the phase margin from a
probe cut at the pass array's gates. Three checks at one point compare it with
other readings of the same loop. The point is tt with VIN at 5.0 V, 20 mA,
1 uF with 5 mOhm of ESR, and trim code 3. The regulation bench picked code 3
at tt until R_low and the lift filter became cells, and it now picks 4
(``signoff run signoff/ldo.toml`` on commit c6252fc), so the study runs one
code below it. ``make study-loop`` (``python3 -m wadrel.study.loopcheck``) runs
the checks on the schematic as drawn, with XRB and with R_low and the filter as
the cells ``rlow_triode`` (Xrlow) and ``rfilter_750`` (Xrf), and on a copy
without Xff, which shows the loop that the feed-forward capacitor mends. It
uses the loop bench's deck, cut and Newton operating point, runs outside CI
and ``make test``, and writes the tables of this section.

The load step goes from 19 to 20 mA in 10 ns, 10 us into a transient that
starts from the Newton operating point at 19 mA (reltol 1e-5, steps of 2 ns).
Each turn of VOUT after the first is measured as a height over the mean of the
turns either side of it, which removes the slow recovery that follows the step.
The ratio of a height to the one a period later comes from a least-squares fit
through the heights, and the ring frequency from the crossings of the ring with
its baseline. A second-order loop with the same decrement d has::

    d    = ln(h_k / h_k+2)
    zeta = d / sqrt(4·pi² + d²)
    PM   = atan(2·zeta / sqrt(sqrt(1 + 4·zeta⁴) - 2·zeta²))
    f_c  = f_ring · sqrt(sqrt(1 + 4·zeta⁴) - 2·zeta²) / sqrt(1 - zeta²)

A waveform counts as ringing only when three heights in a row stand above
1 uV and above 5 % of the first. A ratio over a period below 0.05 therefore
reads as no ring. That is a damping ratio above 0.43, or a phase margin above
about 46 deg in a second-order loop, so the ring-down cannot check a margin
higher than that.

The figures below come from ``make study-loop`` on commit d348543. The
study's first run, on commit 3edcd45, came before XRB and before R_low and the
filter became cells, and where a figure has moved since, the text says so.

The cut at VSNS breaks the loop at the divider's input and leaves the lift loop
closed, while the gate cut breaks both. Near crossover the two agree. With Xff
their crossovers are 380.9 and 381.5 kHz and their margins 83.0 and 83.3 deg,
and at 100 kHz and 1 MHz their gains differ by 0.02 and 0.04 dB and their
phases by 0.3 and 0.4 deg. Without Xff the crossovers are 230.7 and 230.8 kHz
and the margins 28.8 and 28.9 deg. At low frequency they part. At 10 Hz the
gate cut reads 59.40 dB and the VSNS cut 46.19 dB, 13.20 dB less, and the gap
is 5.97 dB at 1 kHz and 0.31 dB the other way at 10 kHz. Turning the lift off
as the droop study does (the clamp's gate tied to VIN) raises the VSNS cut to
51.72 dB at 10 Hz and leaves the gate cut at 59.40 dB. The closed lift loop
therefore accounts for 5.5 dB of the gap, and 7.7 dB remain that the study
does not trace to a path. Far above crossover the cuts part again, by 0.81 dB
and 1.1 deg at 3 MHz, and their gain margins, read where the phase reaches
-180 deg, differ by 16.1 dB.

Against the run on commit 3edcd45 the crossover with Xff rose from 375.4 to
380.9 kHz and the gate cut's margin from 82.9 to 83.0 deg. The VSNS cut at
10 Hz rose from 43.32 to 46.19 dB and the gate cut only from 59.29 to
59.40 dB, so the gap there fell from 15.97 to 13.20 dB, the lift loop's share
of it from 6.1 to 5.5 dB and the untraced rest from 9.9 to 7.7 dB. The circuit
and the loop bench's settle both changed between the two runs, and the study
does not separate their effects.

.. begin generated loopcheck_gain

.. Generated by python3 -m wadrel.study.loopcheck (make study-loop) on commit d348543; rerun it to refresh.

.. list-table:: Loop gain of the two cuts with Xff at code 3, from ``make study-loop`` on commit d348543
   :header-rows: 1

   * - Frequency
     - Gate cut gain (dB)
     - Gate cut phase (deg)
     - VSNS cut gain (dB)
     - VSNS cut phase (deg)
     - Gate cut over VSNS cut (dB)
   * - 10 Hz
     - 59.40
     - -1.1
     - 46.19
     - -0.1
     - 13.20
   * - 100 Hz
     - 59.23
     - -11.2
     - 46.20
     - -1.3
     - 13.03
   * - 1 kHz
     - 52.49
     - -63.3
     - 46.52
     - -14.6
     - 5.97
   * - 10 kHz
     - 33.44
     - -88.5
     - 33.75
     - -85.4
     - -0.31
   * - 100 kHz
     - 12.52
     - -97.2
     - 12.54
     - -96.9
     - -0.02
   * - 1 MHz
     - -8.53
     - -100.8
     - -8.57
     - -100.4
     - 0.04
   * - 3 MHz
     - -17.94
     - -117.3
     - -18.75
     - -116.3
     - 0.81

.. end generated loopcheck_gain

.. begin generated loopcheck_margins

.. Generated by python3 -m wadrel.study.loopcheck (make study-loop) on commit d348543; rerun it to refresh.

.. list-table:: Crossover and margins of the two cuts at code 3, from ``make study-loop`` on commit d348543
   :header-rows: 1

   * - Circuit
     - Cut
     - Gain at 10 Hz (dB)
     - Crossover (kHz)
     - Phase margin (deg)
     - Gain margin (dB)
   * - With Xff (as drawn)
     - gate
     - 59.40
     - 380.9
     - 83.0
     - 27.3
   * - With Xff (as drawn)
     - VSNS
     - 46.19
     - 381.5
     - 83.3
     - 43.4
   * - Without Xff
     - gate
     - 59.40
     - 230.7
     - 28.8
     - 22.7
   * - Without Xff
     - VSNS
     - 46.20
     - 230.8
     - 28.9
     - 36.4
   * - With Xff, lift off
     - gate
     - 59.40
     - 380.0
     - 83.2
     - 27.3
   * - With Xff, lift off
     - VSNS
     - 51.72
     - 380.7
     - 83.2
     - 43.4

.. end generated loopcheck_margins

Without Xff the step rings at 239.1 kHz, and each height is 0.188 of the one
a period before. A second-order loop with that decrement has a damping ratio of
0.257, a phase margin of 28.8 deg and crossover at 231.6 kHz. The probe gives
28.8 deg at 230.7 kHz, so the margins agree within 0.1 deg and the crossovers
within 0.4 %. With Xff the output dips by 380.5 uV, about half the 734.4 uV
without it, and then rises to the end of the run without a turn. There is no
overshoot past the end value and no height to read, so a margin as high as the
probe's 83.0 deg leaves no ring to check it against. The overshoot without Xff
(16.0 %) is read against VOUT at the end of the run, which is still rising
slowly 50 us after the step, so it says little where the output rings. It was
4.9 % on commit 3edcd45, while the ratio over a period was the same 0.188 and
the ring frequency 237.1 kHz.

.. begin generated loopcheck_ring

.. Generated by python3 -m wadrel.study.loopcheck (make study-loop) on commit d348543; rerun it to refresh.

.. list-table:: Load step from 19 to 20 mA in 10 ns at code 3, from ``make study-loop`` on commit d348543
   :header-rows: 1

   * - Figure
     - Without Xff
     - With Xff (as drawn)
   * - Dip (uV)
     - 734.4
     - 380.5
   * - Dip after the step (us)
     - 1.23
     - 1.35
   * - Turns after the dip
     - 6
     - 0
   * - Overshoot past the end value (%)
     - 16.0
     - 0.0
   * - Ring frequency (kHz)
     - 239.1
     - no ring
   * - Heights read
     - 4
     - no ring
   * - Ratio over a period
     - 0.188
     - no ring
   * - Damping ratio
     - 0.257
     - no ring
   * - Phase margin of a second-order loop (deg)
     - 28.8
     - no ring
   * - Crossover of that loop (kHz)
     - 231.6
     - no ring
   * - Probe's phase margin, gate cut (deg)
     - 28.8
     - 83.0
   * - Probe's crossover, gate cut (kHz)
     - 230.7
     - 380.9

.. end generated loopcheck_ring

By hand, the sizing puts the tap pole at 142.5 kHz at tt (page "Sizing of
R_low", section "Divider tap pole and feed-forward capacitor"). In the gate
cut's voltage run without Xff, v(fb)/v(vout) reaches -45 deg at 147.5 kHz,
3.5 % above the hand figure, and falls 3 dB at 128.9 kHz, 9.5 % below it. A
single pole would give both at one frequency, so the tap in the simulation is
not a single pole. At low frequency the ratio is within 0.01 dB of 4/11. With
Xff the hand figure lags by 2.9 deg at the crossover of 380.9 kHz, and the
simulation leads by 4.1 deg, 7.0 deg apart. The hand figure takes the
divider's nominal resistance, which the same section puts 3.5 % below an
ngspice operating point of ``divider_11``, and C_in at the first stage's
low-frequency gain.

.. begin generated loopcheck_tap

.. Generated by python3 -m wadrel.study.loopcheck (make study-loop) on commit d348543; rerun it to refresh.

.. list-table:: The divider tap by hand and in the gate cut's voltage run, from ``make study-loop`` on commit d348543
   :header-rows: 1

   * - Figure
     - By hand
     - Simulated
   * - Tap pole without Xff (kHz)
     - 142.5
     - 147.5 at -45 deg, 128.9 at -3 dB
   * - v(fb)/v(vout) at low frequency (dB)
     - -8.787
     - -8.777
   * - Phase with Xff at the crossover, 380.9 kHz (deg)
     - -2.9
     - 4.1
   * - Magnitude with Xff at the crossover over its low-frequency value (dB)
     - -1.53
     - -1.82

.. end generated loopcheck_tap

Cases of the second review
--------------------------

* R_low was open at VOUT = 0 V. The first cut of the schematic, run in the
  ``release`` bench at tt before commit 75a8852 (which added the bench with
  the mend, so the run's own commit is not recorded), held REFGND at 5.05 V during the short and 5.5 V
  without IBIAS. The output did not overshoot on release (3.372 V), because the
  lift filter sits on the VIN side of the divide-down mirror and R_low turns
  on as VOUT rises. The return path gated from VIN now bounds REFGND, and the
  current limit bounds the short-circuit current, which was 322 mA.
* The reference's ground current is now stated (at most 1 uA) and drawn by
  every bench. The regulation bench sweeps with and without it.
* The regulator holds two kinds of ``res_xhigh_po``, the lift filter's
  resistor and the divider. The amplifier's load is an NMOS mirror and the
  driver's load is a diode-connected PMOS, so neither sets the loop gain
  through a resistor. The restored-coefficient study replaces every
  ``res_xhigh_po`` of the regulator.

Not run yet
-----------

No start-up, PSRR, load-step or line-step bench exists. The regulator has no
layout, so nothing is extracted, and no planted fault is run.

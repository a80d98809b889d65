# wadrel

A 5 V to 3.3 V linear regulator for SKY130 chips, with the floating-reference
cancellation of load regulation of Dokania and Rincón-Mora ("Cancellation of
load regulation in low drop-out regulators", Electronics Letters, 2002), and the
Python library of layout primitives it is built from.

This release holds the sizing of equation (3) and the five primitives: the
ratioed current mirror (the pass array with its sense unit, and a bias mirror),
the guard ring, the common-centroid pair, the trimmed resistor string with the
divider, and the MIM array. The regulator exists as a schematic, and
`signoff run signoff/ldo.toml` judges its DC rows and its phase margin on that
schematic at the three corners, the DC rows also over mismatch, with the
xschem testbenches `xschem/tb_NAME.sch` (their control scripts in `benches/`)
and the loop bench `wadrel.loop`. Its layout, the
cell `ldo`, is built by `make`, and
`signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds --only drc,lvs,pex`
judges its DRC, LVS and extraction; CI runs these two. With the layout given,
`signoff run signoff/ldo.toml -D layout=build/gds/ldo.gds` runs every row on
the extracted netlist as well. Its loop and lift rows now take 25 minutes on
two cores, and the DC benches still spend most of their time in transient
operating points, so the whole run is past CI's hour on two cores. It is run by
hand, and its figures are in the page "Regulator layout". `signoff/pending` lists every part, row and study still
open.

## On a fresh machine

    make signoff    # builds every layout and netlist into build/ and signs them off
    make test       # runs the unit tests (installs pytest and klayout when they are missing)

`.ci/run` does both, in the order CI runs them, and prints `signoff/pending`.
Both first run `make benches`, which netlists the regulator's xschem
testbenches into the decks `build/benches/NAME.sp` that `signoff` and the
loop bench run. A testbench that is missing or cannot be netlisted fails it.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows. It is needed, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`. |
| Magic 8.3 | turns the generators' Tcl scripts into GDS, with the sky130A device generators |
| xschem | netlists the regulator's schematic and its testbenches |
| ngspice, netgen | run under `signoff` |
| sky130A in `$PDK_ROOT` | the process kit |
| Python 3.9 or later, pytest | the generators, sizing code and tests |
| KLayout's Python module (`klayout`) | cuts a built guard ring in two for the tests of `make rings`, and draws the floorplan picture (`make floorplan`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `wadrel/sizing` | equation (3) and the full closed-loop form (`python3 -m wadrel.sizing worked-example`), and the regulator's sizing from kit tables (`python3 -m wadrel.sizing design`) |
| `wadrel/layout` | Magic Tcl writer, the primitive generators and the cell list: `python3 -m wadrel.layout`, and the regulator's top cell: `python3 -m wadrel.layout.ldo` |
| `wadrel/loop.py`, `wadrel/margin.py` | the loop bench, a command bench that `signoff` runs: a Newton operating point, double-injection probes at the pass gates, VSNS and the lift filter, and the phase and gain margins from them |
| `wadrel/tc.py` | the temperature check of `res_xhigh_po`: `python3 -m wadrel.tc` |
| `xschem/` | the regulator's schematic, drawn from `xschem/ldo.spice` by `python3 -m wadrel.schematic`, and its testbenches `tb_NAME.sch` (regulation, trim, iq, dropout, release, loop), which `make benches` netlists with `python3 -m wadrel.schematic netlist --bench` into `build/benches/NAME.sp` |
| `wadrel/study` | the studies outside CI: droop tracking (`make study-droop`), the loop cross-checks (`make study-loop`) and the crossings (`make study-crossings`) |
| `benches/` | ngspice testbenches: the primitives' benches that `signoff` runs on the extracted cells, and the control sections `NAME.ctl` that the regulator's DC testbenches include |
| `signoff/` | configurations, the copied specification limits (`*.limits.toml`) and `pending` |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files taken from elsewhere |
| `doc/` | sizing, primitives, the regulator, the droop tracking and crossing studies, the resistor temperature check and the design review table |

`make` writes everything it builds under `build/`, which is not committed.

## Open items

`signoff/pending` holds a row for every check, part and study that is not met
yet. The guard rings alone (`ring_n_vin`, `ring_p_gnd`) hold no device, and
signoff's analog LVS fails every cell whose schematic holds none, so their LVS
stands on a `tool:` row and `make rings` stands in for it. Magic extracts each
ring, which must give its one port and no device. The wells are then erased,
the net is selected from the port and deleted, and any paint still left means
that the ring is in more than one piece, which fails. The wells are left out
because Magic joins every tap to its well, so a ring cut in two would still
read as one piece through the n-well or the p-well. The tests cut two 1 um
slots through each built ring with `tests/cut_ring.py` and check that the cut
ring fails.

A stretch row that is missed cannot stand on the list, because `signoff`
reports stretch rows only as notes and refuses a pending row with nothing
failing under it. Every run of `signoff run signoff/ldo.toml` prints the
stretch rows with their figures. On the schematic both are met today
(`load_bow` and `gain_margin`, page "Regulator schematic", section "Results on
the schematic").

`signoff/ldo.toml` adds a corner of the project's own, `sf_hot` (the sf skew
at 125 C and 4.5 V with resistors and capacitors high), where load regulation
was missed on the schematic before the driver was given a standing current.
Every row of the specification runs there too, and the rows `load_reg_sf_hot`
and `load_reg_sf_hot_mismatch` hold load regulation there, over the mismatch
samples as well.

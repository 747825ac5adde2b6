# vanilla-refcells

Typed layout primitives for IHP SG13G2, written in Rust. A cell is described once, with its
ports, nets, devices, shapes and labels, and the same description writes its SPICE
subcircuit, its CDL netlist, its GDS (through gds21) and its LEF abstract (through lef21).
Finger width, channel length, fingers, multiplier, series count and mirror ratio are distinct
types that do not convert into one another, and a width or length below the device kind's minimum or off the 5 nm grid
is refused rather than rounded.

The primitives are drawn by the project's own code from the kit's layout rules. No kit PCell
or macro is copied. The product is proved on two blocks, `vref`, a nanowatt MOS-only
looped-current-mirror voltage reference after Pal and Nagaria ("A Low-Power Low-Supply MOS-Only
Subthreshold Voltage Reference for Wide Temperature Range"), and `enshift`, a 0.6 V to 1.2 V
enable level shifter with SVL standby after Srivastava et al. ("Analysis of Leakage Power
Suppression Technique for CMOS VCO in 45nm Technology", Section II). Their design
descriptions are the reference description (`doc/vref.md`) and the level shifter description
(`doc/enshift.md`).

## 1 State

The typed values, the one description and its five writers, the MOS device for sg13_lv_nmos,
sg13_lv_pmos and sg13_hv_nmos with its stacks and narrow fingers, the mirror, the matched
pair, the common-centroid array, the guard ring, the isolated NMOS well, the router between
placed cells, the sizing of `vref` and its layout are built. The cell `vref` holds five
group cells and three start-up rows as instances, joined in Metal3 and Metal4, and the
benches of `benches/vref/` hold its extracted netlist to the specification at five corners
and over 40 fixed-seed Monte Carlo mismatch samples at tt (reference description, Section
7). Two of them start the reference on a 100 ms supply ramp and after a brown-out, and it
starts on both without a pull-up (reference description, Section 5). A third applies a 10 us
and a 1 ms dip to 0.3 V and a 10 ms return from 0 V. After the 1 ms dip the reference stays
in its zero-current state at cold corners, and the Monte Carlo of its start-up lies 3.7
sigma, not five, from its limit, so those rows are open in `signoff/pending` (reference
description, Section 5.2). Every drawn cell has SPICE, CDL, GDS, LEF and xschem symbol views
and is matched by the kit's KLayout LVS deck as well as by signoff. `vref` is handed over as
a macro with its supplies on Metal5 straps across its width, its LEF and symbol committed in
`views/`, and a datasheet generated from the run (`doc/vref_datasheet.md`), and OpenROAD
connects and routes it on the kit's platform at eight placements across one power-stripe
pitch. The project's own checks hold every matched device to the centre of its group, every
group in a closed, contacted guard ring of its own, every N+ Activ within 20 um of a
substrate tie (LU.b) and the space beside every wide metal line, all from the GDS.

| Cell | Contents |
|---|---|
| `vref_pmirror` | `CentroidArray` of the PMOS mirror bank: M3, M4 and MS4 on gate net G3, M6 (diode), M5, M10, M11 and M15 on G6, each its stack of two units, placed unit by unit over four rows so that every device is centred, with a dummy row and column on each side, one NWell in a well-tie ring |
| `vref_nmirror` | `Mirror` of M7 (diode, 2 units) and M8 (8 units), thick-oxide, 1:4, with M8's sources on VO, dummies at both ends, in a substrate-tie ring |
| `vref_loop` | `Pair` of M1 and M2, eleven 0.15/10 um units each, cross-coupled unit by unit in two rows with dummies, and M9's stack folded on the right, in a substrate-tie ring |
| `vref_cascode` | `Pair` of MC1 and MC8, four copies of two 0.4/10 um units each, cross-coupled copy by copy, and MB's 32-unit stack folded on the right, in a substrate-tie ring |
| `vref_load` | M13's nine sg13_hv_nmos units in an `IsoWell` whose body is VB, with M12 centred below it and M14's two units on either side of M12, in a substrate-tie ring |
| `vref_start_p`, `vref_start_n`, `vref_start_hv` | Start-up rows of `vref`, each in its own ring: MS2 as a MOS capacitor in a well-tie ring, MS1 and MS5 in a substrate-tie ring, and MS3 in a substrate-tie ring. They are built as instances of `vref` and have no views of their own |
| `vref` | The whole reference: the group cells and the start-up rows placed as instances, each in its own ring, joined by Metal3 trunks and Metal4 drops, with VDD and VSS as Metal5 straps across its width, VREF as a Metal5 pin at the left edge, and G7, G2, VO, D and VB named on their Metal3 trunks |

Their sizes are read from `design/vref/sizes.toml`, which `refcells size` generates from the
characterisation of the kit's devices (`doc/sizing.md`). Everything that is not built or not
met yet is listed in `signoff/pending`, which `make test` prints.

## 2 Commands

The two commands are given below. Both run from the project's root.

| Command | What it does |
|---|---|
| `make` | Builds every view of every cell in `build/spice`, `build/cdl`, `build/gds`, `build/lef` and `build/sym`, from `refcells build` |
| `make test` | Characterises the devices, runs the unit tests (the sizing's against fresh ngspice runs among them), the doctests of `refcells-units` with their error codes checked, the KLayout read-back of the GDS views and the tests of the KLayout LVS, centroid, ring, latch-up and wide-metal checks, `make lvs-klayout`, `make check-centroid`, `make check-rings`, `make check-latchup`, `make check-wide-metal`, `make check-symbol`, `make check-integration`, `refcells size`, and `signoff run signoff/vref.toml` whole, then prints `signoff/pending`, and then writes the datasheet into `build/` and holds it to the run's report (`make datasheet-test`) |
| `make lvs-klayout` | Runs the kit's KLayout LVS deck on every drawn cell, each in `build/lvs-klayout/CELL/`, and fails unless every one matches |
| `make check-centroid` | Runs `checks/centroid.py` on every cell that `design/vref/centroid.toml` names, in `build/centroid/`, and fails when a matched device lies more than 0.1 um from its group's centre or past its own limit |
| `make check-rings` | Runs `checks/rings.py` with `design/vref/rings.toml` on every file of `build/gds`, in `build/checks/rings/`, and fails when a group cell, on its own or placed in `vref`, lacks its closed and contacted ring or shares its hole with another group's gate |
| `make check-latchup` | Runs `checks/latchup.py` on every file of `build/gds`, in `build/checks/latchup/`, and fails when any point of N+ Activ outside NWell lies more than 20 um from a contacted substrate tie |
| `make check-wide-metal` | Runs `checks/wide_metal.py` on every file of `build/gds`, in `build/checks/wide_metal/`, and fails when the space beside a wide metal line is under the kit's wide-line rule |
| `make check-symbol` | Netlists `tests/cases/vref_tb.sch` with xschem, which places `views/vref.sym`, and fails unless the instance's pins follow the `.subckt vref` line and its VREF in ngspice at tt, 27 C, 1.2 V lies within 0.1 mV of the `dc` bench's |
| `make check-integration` | Places `vref` as a macro in OpenROAD on the kit's platform at eight offsets across one TopMetal1 stripe pitch, builds the PDN, routes VREF and three nets that would cross the block, and fails unless the power grid of VDD and VSS holds at every offset, every pin is joined, no other net lies over the block and the router reports no violation |
| `make datasheet` | Writes `doc/vref_datasheet.md` and its plots from the run in `build/signoff/vref/` and from schematic runs at tt in `build/datasheet/schematic/` |

`refcells build [--sizes FILE] [--out DIR] [CELL ...]` builds the named cells, or all of
them, and prints each matched group's centroid offsets, the M12 to M13 distance of
`vref_load` and the wiring length of each net of `vref`, as the description places them. An unknown cell or sizes that cannot
be read stop it with a message before any file is written.

`make char` runs the decks of `benches/char/` for every device kind and process corner, each
in its own folder `build/char/KIND-CORNER/`, two at a time with one thread each. `make sizes`
then runs `refcells size [--char DIR] [--out FILE]`, which fits the tables and writes
`build/sizing/vref.sizes.toml` with its report `build/sizing/vref.report.md`. Signoff's
`rebuilt` check holds `design/vref/sizes.toml` equal to it, so after a change to the decks,
the fits or the kit the new file is copied over the committed one.

`make fault-views` is the build of the layout faults of `signoff/vref.toml`. In the patched
copy that signoff makes, it compiles `refcells` in `target/fault`, seeded from the compiled
crates of `target/debug`, and builds every view with that binary.

`make review` runs the decks of `benches/review/` outside CI, each in its own folder under
`build/review/`, and prints their figures. `make step-check` runs the slow-ramp, brown-out
and supply event benches at their slowest points once as committed and once with the
maximum time step halved. `make review-copies` applies each review patch of
`tests/faults/` to a copy of the committed files, builds that copy's netlist and runs one
`signoff sim` of its schematic. They are the review runs that `doc/design_review.rst` cites.

## 3 Tools

The project needs the tools below on the machine.

| Tool | Used for |
|---|---|
| Rust (cargo) | The workspace and `refcells` |
| `signoff` | Sign-off of the cells: the kit's DRC, LVS by Magic and netgen, RC extraction, the LEF abstracts against their layouts, the specification rows and the lock |
| Python with KLayout's `klayout.db` | The read-back test of the GDS views, the centroid, ring, latch-up and wide-metal checks and the kit's KLayout LVS deck |
| `patch` | Applies the deliberate test bugs of `tests/faults/` to a copy |
| xschem | Netlists the testbench of the symbol in batch mode, with `tests/xschem/xschemrc` |
| OpenROAD with `$FLOW_HOME`'s ihp-sg13g2 platform | The integration test of the LEF view |
| matplotlib | The datasheet's plots; `.ci/run` installs it into `.python-packages` where it is missing |
| ngspice | The characterisation decks, the benches that `signoff` runs, the tests against fresh runs and the review runs of `benches/review/` |
| IHP SG13G2 under `$PDK_ROOT` | The kit that `signoff` checks against, and its KLayout LVS deck (`libs.tech/klayout/tech/lvs/run_lvs.py`) |

The last line that `signoff run` prints is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason,
and is not a sign-off.

`.ci/run` runs CI on a clean checkout. It installs the system packages and the Python module
that are missing, keeps the Rust crates inside the checkout, works with an empty HOME, and
calls `make test`, so it fails when `signoff run` fails.

## 4 Crates

The crates of the workspace are listed below.

| Crate | Contents |
|---|---|
| `crates/units` | `Nm`, `Width`, `Length`, `Fingers`, `Multiplier`, `Series`, `Ratio` |
| `crates/cell` | The cell description and its SPICE, CDL, GDS, LEF and xschem symbol writers |
| `crates/sg13g2` | Layer map, rule values, `Mos`, `Mirror`, `Pair`, `CentroidArray`, `GuardRing`, `IsoWell`, the row placer and the `Router` |
| `crates/sizing` | Characterisation tables, subthreshold and EKV fits, Eqs. (11), (14) and (17), the loop and the dVREF/dT = 0 solver, the budgets |
| `crates/blocks` | The cells of the blocks, the reference's netlist and the sizes they read |
| `crates/refcells` | The `refcells` command |

gds21 0.2.0 and lef21 0.2.0 are used, the newest releases that the registry serves apart from
pre-releases. lef21 0.2.0 ends each MACRO line with a semicolon, which LEF readers refuse, so
the LEF writer writes that line again without it.

The LEF abstracts are judged against their layouts by `signoff run` alone (its `lef` check),
and the project has no LEF-against-GDS test of its own. `make check-integration` uses the
LEF as an integrator would, in OpenROAD, and also fails when a layer from Metal1 to Metal5 is
left open over the block farther than 0.3 um from a pin. Each LEF has one obstruction over
the whole cell on every routing layer, cut back 0.3 um around the pins, and the symbol
(`build/sym/CELL.sym`) is written from the same ports, with power at the top, ground at the
bottom and outputs on the right. `views/` holds the handover views of `vref`, its LEF and
its symbol, which signoff's `rebuilt` check holds equal to the built ones. The written GDS is read back with KLayout and
compared with the cell description, which signoff does not do.

The `compile_fail` doctests of `crates/units` name the error that they must give (E0308, a
mismatched type). Stable rustdoc checks that code only when it takes itself for a nightly
build, so `make test` runs those doctests again with `RUSTC_BOOTSTRAP=1`. It also applies
`tests/faults/ratio_misspelt.patch` to a copy, whose misspelt example must fail there.

The SPICE writer gives a kit device `w` as the finger width times the fingers, with `l` and
`ng`. A multiplier, on a kit device or on one of the project's own subcircuits, is written as
repeated instances (`XM8_1` to `XM8_4`) and never as `m=`. The CDL view is the same netlist
with each kit device as an `M` line (`MM8_1`, `MD1`), because the kit's KLayout LVS reader
builds a MOS device only from an `M` line.

`checks/lvs_klayout.py` runs the kit's deck on one cell with `--run_mode=deep` and passes only
on the deck's own verdict in its log. The deck purges every device whose terminals are all
on one net from the layout netlist and not from the schematic, so the check hands it the CDL
with the dummies' lines commented out and prints how many it left out. Neither this deck nor
signoff's `lvs` compares the dummies, and `signoff/pending` holds that as a `tool:` row. The
deck also drops VDD from `vref_load`, whose NWell ring is the only shape on that net, so there
it compares four ports and VDD is compared by signoff's `lvs` alone.

`checks/centroid.py` reads each cell's GDS, extracts every unit device with KLayout, groups the
units of one stack or one set of copies through their unlabelled inner nets, and names each
group from the cell's SPICE view by its gate and end nets. It prints each device's gate
centroid, weighted by gate area, less the centre of its group, and exits 1 when one lies
more than 0.1 um off (or past its own limit in `design/vref/centroid.toml`) and 2 when it
cannot run. A net between two devices inside a cell must be a labelled port, or the check
takes it for a stack's inner node and stops.

`checks/rings.py`, `checks/latchup.py` and `checks/wide_metal.py` judge each GDS file's top
cell with everything under it and print one line for each cell. The ring check finds the
group cells that `design/vref/rings.toml` names wherever they are placed, so a file whose top
cell is a group cell is judged as well as `vref`. All three exit 1 when a cell fails and 2
when they cannot run. The fault `guard_ring_deleted` is caught by the ring check, because
signoff's checks do not look for guard rings, and its `[[fault]]` entry runs
`make check-rings` on the patched views (reference description, Sections 9.9 and 9.10).

## 5 Limits of the primitives

`Mos` draws fingers from 0.15 um, with the contacts on a widened diffusion below 0.30 um, and
series stacks whose units have one finger each. A stack longer than 110 um folds into rows
in `Mos`. The row placer takes devices of one kind
and one finger width, refuses nets that would need crossing wires, draws each stack unfolded
on one diffusion, and refuses parallel copies of a stack. `Mirror` takes single-finger units
without a stack. `Pair` takes two devices of one kind, size, series count and number of
copies on one gate net, with single-finger units, and one stack of that kind on the same gate
beside them. A pair with two gate nets is refused. `CentroidArray` takes devices of one kind
and unit size with single-finger units, either a stack or parallel copies, on an even number
of rows that the units fill. It refuses a gate net that lies in two pieces between one pair
of rows, or that no single column can join across the pairs of rows. `IsoWell` takes NMOS
devices whose bulk is its body net and no NWell, nBuLay or pSD inside, and refuses a hole
wider than LU.b allows or diffusion that Magic's pwell would not join to the body ring. The
netlist of `vref` and the drawn cells write each stack as unit devices joined in series
(`XM13_1` to `XM13_9`). A row takes a MOS capacitor whose drain and source are both on its
ring's net.

The `Router` joins the ports of placed cells that have no instances of their own. Each net
gets one Metal3 trunk on a track of a channel between the rows and one Metal4 drop to each
pin, which lands by a via stack on Metal2 of the port's net or, through a Metal2 pad, on its
Metal1. It takes the first track, in order of the drops' total length, on which every pin
can be reached without coming within the space rules of the cells' own Metal1 to Metal2 or
of wiring already drawn, and leaves clear the one column of a pin that can be left in no
other. A net that no track can join stops the build with its pins named, and the routing
order in the cell's description then decides which net gives way.

The locked limits files `signoff/vref.limits.toml` and `signoff/enshift.limits.toml` are
unchanged copies, made with `rsync -rl --exclude pending ../shared/lock/ .`.

# fukumag

fukumag is a Tcl library of parameterised Magic layout primitives for sky130A, and the
analog blocks built from them. Each primitive checks its parameters, draws its cell from
mask layers (the kit's device generator and cells are not used), and writes the layout
(`CELL.mag`, `CELL.gds`) together with the SPICE subcircuit that the layout must match
(`CELL.spice`). The subcircuit is written from the parameters, one `nf=1` device per
finger as Magic extracts them, and never carries `m=`. Beside it the writer puts the
cell's description (`CELL.dict`, a Tcl dict of the ports and of each device's role,
model, nets, W and L), which the benches read instead of parsing the SPICE again.

The first release proves the library on a capacitor-less LDO with a StrongARM droop
comparator beside it. The second adds a digital LDO and a replica NMOS-pass LDO. What is
built today, and what is not, is listed in `signoff/pending`.

## 1. Set-up

Two commands do all the work on a fresh machine, from the project's root.

| command | what it does |
|---|---|
| `make` | builds every layout and netlist into `build/` |
| `make test` | builds, runs the tcltest suites and the structure check, then `signoff run` on every configuration, the comparison of the LDO's hand sizing with its extracted layout and its schematic (`sizing/compare.tcl`) and the hand checks, and prints `signoff/pending` |

`make characterise` rebuilds the device tables of the LDO's hand sizing
(`sizing/devices.tcl`), and `make sizing` its report (`doc/sizing.rst`); `make test` checks
that the committed copies equal fresh ones.

`make ldo` draws the LDO's primitive cells and the whole block from them
(`blocks/ldo/layout.tcl`) into `build/ldo/layout`, and `make floorplan` draws the
datasheet's floorplan picture from the built GDS (`doc/plots/floorplan.png`) outside CI.

`make slew` runs the slew bench (`benches/slew.tcl`) on the LDO's schematic at tt and VIN
1.6 V, outside signoff, and rewrites `sizing/slew.csv` with the driver's current into PGATE
on the load steps and the undershoot of a 10 ns step. `make check-slew` holds the sizing's
abrupt-step relation to that run within a factor of 2 either way. It fails today and is
listed in `signoff/pending`, so `make test` calls neither.

`bash .ci/run` is what CI runs. It installs any missing Debian package of the tools
below, then runs `make test` with an empty `HOME`.

`make test` prints the time of each stage, and the tcltest stage prints the time of each
test file and of its slowest tests. On 2026-12-24 a whole `bash .ci/run` on a fresh
`git clone` of commit f525d12, held to two cores of the development machine with
`taskset -c 0,1`, took 979 s. Its stages took 4 s to build the layouts and the LDO,
121 s for the tcltest suites, 24 s for the structure check and the committed tables and
report, 119 s for `signoff run signoff/primitives.toml`, 685 s for
`signoff run signoff/ldo.toml` on the extracted layout, and 25 s for the comparison
with the hand sizing and the hand checks.

## 2. Tools

The tools used are listed below. Every package that the requirements name is served on
this machine, so nothing is replaced by a nearer package.

| tool | used for |
|---|---|
| Magic 8.3 | drawing the primitives and writing their GDS |
| netgen | LVS, run by `signoff` |
| ngspice 45 | the benches, with the kit's `sky130.lib.spice` |
| KLayout | the kit's DRC deck, run by `signoff`; the structure check (`make check-structure`) |
| python3 with KLayout's module | the structure check in its tcltest suite, which starts it many times |
| tclsh 8.6 with tcllib | the library, its checks and its tests (tcltest) |
| `signoff` | the project's sign-off command, installed on the machine |

`signoff` is not part of this repository and is never changed by it. The project
configures it in `signoff/NAME.toml`, and `make test` runs `signoff run` whole on what it
has just built. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that every failing item is on the pending list, which is not a
sign-off. Guard rings are signed off as drawn around a device row, because signoff's
LVS judges only cells that hold a device. The primitives' run ends in `SIGNOFF OPEN`
today: the finger arrays' on-resistance rows are out of reach and their gate-resistance
rows wait on the extraction, as `signoff/pending` says. The LDO's run
(`signoff/ldo.toml`) ends in `SIGNOFF OPEN` too. Its layout passes drc, lvs and pex and
every row that has a bench, but the rows of the comparator, of ldo_top and of the two
cross-check benches are not built, and the layout misses the project's PSRR goal
(LDO datasheet, section 7).

## 3. Using the library

The library loads into any Magic session started with the kit's rc file.

```tcl
lappend auto_path /path/to/fukumag
package require fukumag
set fukumag::output build
```

Each primitive is one call. The calls below are taken from `primitives/sets.tcl`.

```tcl
fukumag::mosrow    mosrow_n_2x_w2l1     -type nfet -w 2 -l 1 -nf 2 -dummies 1
fukumag::guardring guardring_p_4x4_w041 -type ptap -box {0 0 4 4} -width 0.41 \
    -device {-w 0.42 -l 0.15 -nf 2 -dummies 1}
fukumag::mirror    mirror_n_1x4_w4l1    -type nfet -w 4 -l 1 -nf 2 -ratio {1 4} -dummies 1
fukumag::diffpair  diffpair_n_8x_w4l1   -type nfet -w 4 -l 1 -nf 8 -dummies 2
fukumag::latch     latch_n_8x_w1l015    -type nfet -w 1 -l 0.15 -nf 8 -dummies 1
fukumag::fingers   fingers_p_pass_2x13_w20 -type pfet -w 20 -l 0.15 -nf 13 -rows 2 \
    -current 10 -contacts 3
fukumag::mimcap    mimcap_ldo_15x16_w10 -w 10 -l 10 -rows 15 -cols 16 -dummies 0
fukumag::resistor  resistor_8x_w069l8   -width 0.69 -length 8 -segments 8 -taps {M half}
```

Lengths are in microns on the 5 nm grid. A parameter out of range is refused before
anything is drawn, with a message that names the parameter, its value and the bound
(`mosrow: -l 0.149 um is below 0.150 um, the sky130_fd_pr__nfet_01v8 minimum`), and no
file is written. Each call returns a dict of the cell, its bounding box, its pins and its
devices.

## 4. Layout of the repository

The folders are listed below.

| folder | contents |
|---|---|
| `fukumag/` | the package: rules, geometry, the MOS finger row, common-centroid placement, the primitives, netlist writer, parameter sets |
| `primitives/` | the parameter sets that CI signs off, the build script, the generator of `signoff/primitives.toml` |
| `benches/` | bench commands of the primitives and their hand checks, and the LDO's ngspice decks with their Tcl posts; `bench.tcl` holds what they share (the cell's description, decks, readings, wrdata and signoff's values) |
| `.ci/` | the CI script |
| `signoff/` | sign-off configurations, the locked limits (copies) and the pending list |
| `sizing/` | the device characterisation deck, its generated tables and the LDO's hand sizing |
| `blocks/` | the blocks: the LDO's sizes and cells (`blocks/ldo/sizes.tcl`), its floorplan and layout script (`blocks/ldo/floorplan.tcl`, `blocks/ldo/layout.tcl`) and the hand-written schematic (`blocks/ldo/ldo.spice`) |
| `checks/` | the structure check of guard rings, end dummies and centroids |
| `tests/` | tcltest suites, `cases/` (the test inputs written here) and `faults/` (the planted faults) |
| `doc/` | datasheets, the generated sizing report and the design review record |

Build output goes to `build/`, which is not committed.

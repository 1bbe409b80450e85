# Centra

Centra is a Magic Tcl library of matched layout primitives for SKY130 and the analog blocks built from them. Each primitive call draws one cell at the least area that the kit's rules allow and writes its layout (NAME.mag) and a subcircuit with the same ports (NAME.spice). The first block is the time-amplifier-based time-to-voltage converter (TVC) of *A Study of Time Amplifiers and Time-to-Voltage Converters for Data Conversion Applications* (section 4.3), and the second is the charge pump of a PLL. The design and its order of work are given in *Centra architecture*.

The pair, quad, switch, ring and caparr primitives are drawn. The converter has its schematic, sizing model and benches, and its layout, assembled from the primitives by blocks/tvc/layout.tcl, runs through signoff on its extracted netlist. Every binding row of the converter is met there; its verdict is SIGNOFF OPEN, not a sign-off, while the short_vc2 fault stands in signoff/pending, because the sign-off command does not extract a layout whose ports are shorted. The mirror primitive and the charge pump are not built yet.

## 1 Set-up and use

PDK_ROOT must point at the open process kits, with sky130A under it, and the make targets are run from the repository's root. On a fresh machine `make tvc` and `make test` do all the set-up that the project needs beyond the machine's tools (.ci/run installs Debian's tcl, make, python3, patch and rsync, and sympy from PyPI, if they are missing).

The make targets are listed below.

| command | what it does |
|---|---|
| `make cells` | builds every entry of the sweep list into build/cells and prints area, lower bound and their ratio, which is the main job for now |
| `make yardstick` | draws the devices of every swept pair, quad and switch with the kit's own Magic generator, with and without its guard ring, and prints their areas beside each cell's area, bound and ratio, also written to build/kit/yardstick.txt |
| `make tvc` | builds the converter's layout from the primitives into build/tvc/layout (tvc.mag and the cells it places), writes build/tvc/tvc.gds, and netlists the converter's schematic (its subcircuit, build/tvc/tvc.spice) and benches into build/tvc |
| `make test` | the test command, which runs the unit tests, builds the cells, the converter's layout and its netlists, runs the library's ring, centroid and stress checks on the swept cells and the converter's quad, ring and array, compares the twin nodes of the converter's quad, array and whole layout (`make twins`), runs `signoff run` on signoff/prims.toml, signoff/tvc.toml and signoff/cp.toml, and prints the open rows of signoff/pending |
| `make twins` | extracts the converter's quad and capacitor array and the whole converter, and prints the wiring, junction and MIM capacitance of each node against its twin |
| `$PYTHON_EXE blocks/tvc/plot_layout.py` | draws build/tvc/tvc.gds into doc/img/tvc_layout.png with the kit's layer colours, outside CI (needs the klayout module) |
| `make thesis` | repeats the thesis's capacitor sweep on the schematic and redraws the plots under doc/img, outside CI (needs matplotlib) |
| `python3 blocks/tvc/sizing/model.py` | the converter's sizing model, with the sizes as options |
| `python3 blocks/tvc/sizing/study.py` | the sizing study, every candidate through `signoff sim` at every corner, outside CI |
| `python3 blocks/tvc/sizing/throttle.py` | the throttle study, whose table `--table` writes to blocks/tvc/sizing/throttle.md, outside CI |
| `make sweep` | builds the full cross product of primitive options and runs signoff's drc, lvs and pex on it, outside CI |

In Magic, with CENTRA set to the repository, cells are drawn as follows.

```
source $CENTRA/centra.tcl
set centra::outdir build/cells
centra::pair   xp -dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1
centra::switch xs -dev pfet_01v8 -w 6.4 -l 0.15 -tgate 0 -dummies 1
centra::ring   xg -around {xp} -type ptap -net VSS
```

## 2 Tools

The project needs Magic, Netgen, KLayout, ngspice, xschem, tclsh, make, python3 with sympy, patch and rsync. The plots need matplotlib, which CI does not install because CI draws no plot. It also needs `signoff`, the sign-off command that comes with the machine. A run of `signoff` is signed off only when its last line reads SIGNOFF PASS. SIGNOFF OPEN is not a sign-off, and means that every failure stands in signoff/pending. The converter's datasheet will also need CACE, which nothing uses yet. No package was substituted for one that the plan names.

## 3 Folders

The repository is laid out as below.

| folder | contents |
|---|---|
| centra.tcl | entry point, which sources lib/ and defines namespace centra |
| lib/ | rule values, option checks, drawing toolkit, row engine, netlist writer, area bounds, the library's checks and one file for each primitive |
| scripts/ | the cell build and the cross product of the sweep |
| bench/ | testbenches of the primitives |
| blocks/ | the converter's schematic, benches, post scripts and sizing model; the charge pump is not built yet |
| signoff/ | sign-off configurations, copied limits, the sweep list and the pending list |
| tests/ | unit tests, planted faults and the list of known misses |
| doc/ | datasheets and the design review |
| .ci/ | the CI script |

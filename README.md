# Centra

Centra is a Magic Tcl library of matched layout primitives for SKY130 and the analog blocks built from them. Each primitive call draws one cell at the least area the kit's rules allow and writes its layout (NAME.mag) and a subcircuit with the same ports (NAME.spice). The first block is a time-amplifier-based time-to-voltage converter (TVC), and the second is the charge pump (CP) of a PLL.

## Set-up and use

PDK_ROOT must point at the open process kits, with sky130A under it. The make targets are run from the repository's root.

| command | what it does |
|---|---|
| `make cells` | builds every swept primitive into build/cells and prints area, lower bound and their ratio (the main job for now) |
| `make tvc` | the main job for the converter, which builds the cells only for now, because the converter's schematic and layout do not exist yet |
| `make test` | runs the tcltest unit tests, then `signoff run` on signoff/prims.toml, signoff/tvc.toml and signoff/cp.toml, then prints signoff/pending |
| `make sweep` | builds the full cross product of primitive options, outside CI |

In Magic, with CENTRA set to the repository, cells are drawn as follows.

```
source $CENTRA/centra.tcl
set centra::outdir build/cells
centra::pair   xp -dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1
centra::switch xs -dev pfet_01v8 -w 6.4 -l 0.15 -tgate 0 -dummies 1
centra::ring   xg -around {xp} -type ptap -net VSS
```

## Tools

The project needs Magic, Netgen, KLayout, ngspice, tclsh, make, python3 and the machine's sign-off command `signoff`. Only a last line reading SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is listed on signoff/pending, and is not a sign-off.

## Folders

The repository is laid out as below.

| folder | contents |
|---|---|
| centra.tcl | entry point, sources lib/ and defines namespace centra |
| lib/ | rule values, option checks, drawing, netlist writer, area bounds, one file per primitive |
| blocks/tvc/ | time-to-voltage converter |
| blocks/cp/ | charge pump |
| signoff/ | sign-off configurations, copied limits, sweep list and pending list |
| tests/ | unit tests, cases, fixtures and planted faults |
| doc/ | datasheets and the design review |

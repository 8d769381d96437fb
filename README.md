# Locant

Locant is a Tcl library of Magic layout primitives for the SkyWater SKY130 process. It draws
matched current mirrors with dummies, common-centroid differential pairs, unit `cap_mim_m3_1`
arrays and guard rings with an n-well or deep n-well moat, on the thick-oxide
`nfet_g5v0d10v5` and `pfet_g5v0d10v5` devices. A two-stage 3.3 V class-AB operational amplifier
built only from these primitives proves the library.

The library is loaded inside Magic with `package require locant`, after adding `locant/` to
`auto_path`. Each primitive is a procedure that draws one cell and returns its name.

```tcl
lappend auto_path /path/to/locant/locant
package require locant
locant::mirror -type n -w 2 -l 1 -fingers 4 -mult 2 -name bias_mirror
```

The primitives, their arguments and their measured figures are described in the library manual,
`doc/primitives.rst`. The project's table of design-review findings is `doc/design_review.rst`.

## Tools

The tools below are needed. `.ci/run` installs the Debian packages that are missing, and the
`klayout` module from PyPI when `$PYTHON_EXE` (default `python3`) cannot import it.

| Tool       | Use                                                      |
|------------|----------------------------------------------------------|
| Magic      | drawing, DRC at build time, extraction in tests          |
| Netgen     | LVS, through `signoff`                                   |
| ngspice    | testbenches                                              |
| KLayout    | the kit's DRC deck, through `signoff`; its Python module (`$PYTHON_EXE`) for the guard-ring rule |
| Tcl, tcllib | the package, the schematic script and the test runner (tcllib `fileutil`) |
| `signoff`  | the machine's sign-off command                           |

The kit is read from `$PDK_ROOT/$PDK` (`PDK` defaults to `sky130A`).

## Set-up

Two commands build and check everything on a fresh machine.

```sh
make        # every layout and schematic from source into build/
make test   # the test suites, the amplifier's sizes and operating point, then
            # signoff run signoff/primitives.toml and signoff/opamp.toml in turn
```

The amplifier is sized from gm/Id tables of the kit's devices. `make tables` remakes the
tables in `sizing/tables` (60 ngspice runs, spread over the cores with `make -j`), `make sizes`
writes `netlist/opamp_sizes.spice` from them, and `make op` writes the operating point at the
five corners to `doc/opamp_op.txt`. `make sizes` searches the branch currents, the gate
areas of the input pair, the top mirror and the folding sinks, and the compensation capacitor:
every binding row first, then the stretch rows, then the least quiescent current. A
small-signal model that carries the wiring measured on the extracted layout screens each
candidate, and ngspice confirms it in at most 300 runs. `make studies` writes the design
studies in `doc/studies/`: the
three of the sizing (`sizing/studies.tcl`), the floorplan study of supply rejection
(`sizing/supply_study.tcl`), which applies each variant's patch in `doc/studies/` to a copy of
the project, remakes its layout and runs it through `signoff sim` and `signoff extract`, the
allowances for wiring (`sizing/allowance_study.tcl`) and the offset budget
(`sizing/offset_study.tcl`). The sizing script `sizing/size_opamp.tcl` sources one file a step:
`tables.tcl`, `operating_point.tcl`, `sizes_file.tcl`, `offset.tcl`, `confirm.tcl`, `loop.tcl`
and `search.tcl`.
`tclsh sizing/supply_share.tcl NETLIST ?-corner tt? ?-bench psrr? ?GROUP ...?` lists the
capacitance from each signal net of an extracted netlist to each rail, and the share of the
supply gain that each group of capacitors carries (a group is `net:rail` or `net:net`, several
joined by commas).
The amplifier's datasheet is `doc/opamp.rst`. `make` also draws the amplifier from the sizes
file (`layout/amplifier.tcl`): its group cells, its floorplan and the wired top cell `opamp`
(`build/gds/opamp.gds`). `make layout` remakes the amplifier alone and `make cells` the
primitive test cells, and a fault's copy builds only `make layout`.
`signoff/opamp.toml` signs off `opamp` and each group cell against `netlist/opamp.spice`, and
runs the amplifier's benches on the extracted netlist.

The guard-ring rule runs on one built ring cell with the rings that its type needs, for example
`make check-guard CELL=ring_nwell_small INNER=p`, and on the amplifier round its input pair with
`make check-guard CELL=opamp`.

Only a sign-off whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has every open item listed in `signoff/pending`, and that list is what remains
to be done.

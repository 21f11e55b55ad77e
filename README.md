# caloxa

caloxa is a 3.3 V standard-cell library for the always-on domain of a
SKY130 chip. Every transistor is a thick-oxide
`sky130_fd_pr__nfet_g5v0d10v5` or `sky130_fd_pr__pfet_g5v0d10v5` with a
drawn length of at least 0.5 um, because leakage in sleep sets the
battery budget. The specification is `doc/specification.rst`.

## 1. Commands

The library is built and judged with two commands from the repository's
root.

| Command | Effect |
|---|---|
| `make` | builds every view into `build/`: CDL from the xschem schematics, Magic layout, GDS, LEF, the site LEF, the track file, the extracted netlists, Liberty at tt_025C_3v30 and ss_100C_3v00, the Verilog models, and block A |
| `make test` | runs the unit tests, the own rule deck, the Liberty leakage check, the block masters check, the block path bench, then `signoff run` on the central configuration and on the whole library, then prints `signoff/pending` |

`make views` copies the built views into the committed folders `cdl/`,
`mag/`, `lef/`, `lib/`, `verilog/` and `block/`. `make lib` characterises
each cell at each corner in one ngspice process and writes the Liberty
files, `make verilog` writes the models from the typical Liberty file, and
`make check-leakage` holds every leakage entry of both files to an
operating point (specification, section 8). `make block` places and routes
block A, the clock spine of the central cells, into `build/block/spine/`
and writes its GDS and its timing report at ss_100C_3v00 (specification,
section 9). `make check-masters` lists the masters of block A's database
and fails on a central row cell with no instance or a master that is no
row cell. `make check-block-timing` holds the arrivals of each block's
timing report to one ngspice run of the whole block (specification,
section 9.6). Three studies run outside CI and commit
what they write. `make sizing` sweeps inv_1, buf_2 and clkbuf_4 into
`sizing/reports/`, compares each chosen point with the extracted netlist
of the drawn cell, and writes the record of conb_1. `make sizing-CELL`
does the same for one cell, for example `make sizing-caloxa__conb_1`.
`make enclosure-study` writes `doc/enclosure_study.rst`, and `make
ring-trial` writes `doc/ring_trial.rst`. `make kit-deck-comparison` writes
`doc/kit_deck_comparison.rst`, and `make test` writes it again and fails
when it differs. `.ci/run` installs what it uses and runs `make` and
`make test` with an empty HOME.

## 2. Sign-off

`signoff` is the project's sign-off command. Only a last line of
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failing
items, each listed with its reason in `signoff/pending`, and no release
is cut while that list holds a row. The list also names every cell,
block and fault of the specification that is not built yet.

## 3. Tools

The flow needs the tools below. The EDA tools are taken where the machine
image installs them, since no package registry serves these builds.
`.ci/run` installs the Debian packages.

| Tool | Version named by the plan | Version used | Use |
|---|---|---|---|
| Magic | 8.3 with the sky130A tech file | 8.3.629 | layout, GDS, LEF, extraction |
| Netgen | any | 1.5.321 | LVS, inside `signoff` |
| ngspice | 45 | 45 | sizing, benches, characterisation |
| xschem | 3.4 | 3.4.7 | schematics, CDL netlists and the netlists of the sizing sweep |
| Yosys | any | 0.69 | the netlists of the proving blocks, and the liberty check inside `signoff` |
| OpenSTA | any | 3.1.0 | block timing, and the liberty check inside `signoff` |
| OpenROAD | any | 26Q2 | proving blocks |
| OpenROAD-flow-scripts | any | the copy in `$FLOW_HOME`, default `/opt/orfs/flow` | the RCX rules file of its sky130hd platform, read where it lies for the parasitics of the proving blocks |
| signoff | any | 1.6c | sign-off |
| tclsh and tcllib | 8.6 and 2.0 | Debian packages tcl8.6 and tcllib | scripts and tests |
| valgrind | any | 3.24.0, Debian package valgrind | memcheck of the LEF step in the unit tests |

The process kit is sky130A under `$PDK_ROOT` (default `/opt/pdk`).

## 4. Results

The CI wall time below was measured with `taskset -c 0,1 .ci/run` on a
clean clone of commit 5c2eff6, on this project's eight-core machine held
to two cores. The specification's budget is 60 minutes on two cores.

| Step | Wall time |
|---|---|
| packages | 0 s |
| `make` (views, extraction, characterisation of both corners, models, block A) | 189 s |
| `make test` (872 unit tests, `make rules`, the leakage check, the block masters check, the block path bench, both sign-off runs) | 642 s |
| total | 831 s |

Block A, the proving block of the central cells, holds 192 instances on a
core of 515.75 um2, 39.02 percent used before the tap_1 filler. At
ss_100C_3v00 with a 1 MHz clock each output arrives within the summed delay
limits of its cells, with a worst slack of 0.389 ns. `make block` built it
in 1.7 s at commit 5667210 (specification, section 9.7).

In the CI run at commit c424df4 the characteriser took 4.8 to 70.6 s for
each cell and corner, clkbuf_4 the longest at both corners. `make
check-leakage` took 6.7 s on the same two cores at that commit, one ngspice
process for each Liberty file.

`make sizing` wrote the committed reports with the code of commit ebbfc5b,
four ngspice processes a sweep. `make sizing-caloxa__buf_2` and then `make
sizing-caloxa__clkbuf_4` wrote the buffers' reports again with the code of
commit bbe2d7e, on the eight cores that others shared. The table below gives
the time of each sweep, from `sizing/sweep.tcl` or `sizing/tie.tcl` to its
report.

| Sweep | Points | Time |
|---|---|---|
| inv_1 | 828 | 222 s, at commit a1bb319, which wrote the same report |
| buf_2 | 620 | 106 s, at commit bbe2d7e |
| clkbuf_4 | 3080 | 415 s, at commit bbe2d7e, which wrote the same report |
| conb_1 record, held tie and its rival | 361 | 124 s, at commit a5dc603, on the eight cores that others shared |

## 5. Folders

The files that make the cells lie apart from the project's own checks and
its studies, in the folders below.

| Folder | Contents |
|---|---|
| `cells/` | the xschem schematic and symbol of each cell, the source of every view |
| `layout/` | the row template, the procedure library, one Magic script a cell, the site generator and the LEF step |
| `sizing/` | the sizing sweeps, their committed reports, and in `sizing/rivals/` the schematic of the tie's rival |
| `checks/` | the row template check, the thick-oxide rule deck with its driver, the memcheck of the LEF step, the pin access check, and the line readers that the last two and the row template check share |
| `studies/` | the enclosure study, the guard ring trial and the kit deck comparison, with the case placer that only the comparison uses |
| `char/` | the characteriser, the Liberty writer and reader, the Verilog generator, the leakage check, the corners, and the benches of tap_1, conb_1 and the delay rows |
| `lib/`, `verilog/` | the committed Liberty files and Verilog models, written by `make lib` and `make verilog` |
| `block/` | the proving blocks, each with its netlist, constraints and floorplan in a folder of its own, the Yosys, OpenROAD, Magic and OpenSTA scripts that build them, the track file, and in `block/reports/` the committed area and timing reports that `make block` writes |
| `signoff/` | the sign-off configurations, the locked limits copies and `signoff/pending` |
| `tests/` | the tcltest suites, `tests/cases/` of own inputs and `tests/faults/` of planted-bug patches |
| `doc/` | the specification, the design review and the documents that the studies write |

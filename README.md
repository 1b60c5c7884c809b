# Herecov

Herecov is a cell library for IHP SG13G2 in positive-feedback adiabatic logic (PFAL) and its diode-connected, DC-biased variant (DCDB-PFAL). Each cell runs from a trapezoidal power clock PCK instead of a DC supply, so the charge on its nodes flows back to the clock generator when PCK ramps down. The library is built for an open shuttle that will give measured SG13G2 energy figures for charge-recovery arithmetic.

This release holds the row template and these cells. Everything else the library plans is listed in `signoff/pending`.

| cell | function | notes |
| --- | --- | --- |
| pfal_buf | Y = A, dual rail (BUF, and INV by taking Y_b) | |
| pfal_xor2 | Y = A ^ B | first tree level shared between Y and Y_b |
| pfal_maj3 | Y = AB + BC + CA (carry) | |
| dcdb_xor2 | Y = A ^ B | reduced swing and a highest frequency, stated in `doc/dcdb_study.rst` |
| pfal_tap | n-well tie to PCK and substrate tie to VSS | at most every 36 um of row |
| pfal_fill | rails, n-well and VDC rail only, one site wide | fills gaps in a placed row |

One drawer draws every logic cell from a short description of its trees (`doc/template.rst`), at the widths that the energy sizing of `doc/sizing.rst` picked for the PFAL cells. Every logic cell is judged at its stated frequency as a gate and as a six-stage chain with 4 fF of wire on every output rail, the library's stated wire load, which the Liberty views give as max_capacitance. Every output must also drive the inputs of a PFAL stage on the next phase. With wire or a static input alone, pfal_maj3 loses data at ss at its stated frequency, and pfal_buf keeps its value but misses the full-swing levels. The stated frequencies hold at tt and ss only (`doc/operating_range.rst`). With a PCK peak of 1.08 V the cells are slower cold than at 125 C, and a slow die at 1.08 V and 25 C loses data at these frequencies.

herecov_stack is a verification slice of two rows on different phases, not a library cell.

## Set-up

On a fresh machine of the project's kind, from the repository root:

    make        # builds the Python environment, every cell's GDS and LEF, the Liberty views and the routed block
    make test   # builds, then runs pytest, the energy grid and `signoff run signoff/herecov.toml`

In the last CI run on a clean clone, `.ci/run` took 14 minutes on 8 cores, and `make test` 824 s of it: the Liberty views 139 s, pytest 236 s, the energy grid 221 s and `signoff run` 212 s, of which its five planted faults took 153 s.

The other targets rerun one study or rewrite one view or page.

| target | what it does |
| --- | --- |
| `make lef` | copies freshly built LEF views over the committed ones |
| `make lib` | characterises the logic cells into `build/lib` and writes their Verilog timing into `build/verilog` (`doc/characterisation.rst`) |
| `make lib-views` | copies both over the committed ones |
| `make block`, `make block-report` | place and route the test block of `doc/block.rst` on the committed LEF views, check every output rail against its driver's max_capacitance, and write its figures into that page |
| `make sizing` | the transistor sizing study of `doc/sizing.rst` |
| `make cell-sizing` | the energy sizing of the PFAL cells on extracted sizes in `doc/sizing.rst`, about half an hour on six workers |
| `make swing` | the DCDB swing report of `doc/dcdb_xor2_swing.rst` |
| `make bench` | the operating range of `doc/operating_range.rst` in the four-phase pipeline bench, about 6 minutes on 8 cores |
| `make dcdb-study` | the study of dcdb_xor2's sizes and VDC in `doc/dcdb_study.rst` |
| `make energy`, `make energy-table` | the energy grid of `doc/energy.rst` with its recomputation, VDC coupling check, time-step test and comparison with the kit's XOR, 221 s on 8 cores in the last CI run, and its tables |
| `make chains` | the pfal_xor2 and dcdb_xor2 chains of `doc/energy.rst` |
| `make static-reference` | the kit's sg13g2_xor2_1 against C VDD^2 (`doc/static_reference.rst`) |
| `make nwell` | the n-well junction tables of `doc/nwell.rst` |
| `make kpex` | klayout-pex netlists of the logic cells in `build/kpex`, for `doc/second_opinion.rst` |

## Sign-off

The project needs the `signoff` command on the PATH. It judges the drawn cells (DRC, abutment, LVS, extraction, LEF, originality) and the models (logic, Liberty, arcs) against the kit. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, so the library is not signed off yet.

## Tools and packages

The kit is ihp-sg13g2 under `$PDK_ROOT`. Magic, Netgen, KLayout, OpenROAD, ngspice 45 and Icarus Verilog come from the machine, and the block's GDS takes the kit's stream layer map from the OpenROAD platform under `$FLOW_HOME`. The Python side needs Python 3.12.1 from pyenv and these packages, which `make` installs into `.venv` with uv:

| package | what we use it for |
| --- | --- |
| klayout | writing the GDS, merging shapes for the LEF and streaming the block |
| ihp-gdsfactory 2.0.1 (installed with --no-deps) | its layer map, which our layer table is tested against |
| gdsfactory | required by ihp-gdsfactory |
| klayout-pex | the second-opinion extraction of the energy study (`doc/second_opinion.rst`) |
| numpy | reading and integrating ngspice waveforms |
| pytest | the project's tests |

The generators draw with klayout.db on a layer table of our own, which a test checks against ihp-gdsfactory's map, instead of with gdsfactory. Importing ihp-gdsfactory takes about 30 s, and gdsfactory picks its process kit from the machine's `PDK` variable, which names another kit here.

## Layout of the repository

| folder | holds |
| --- | --- |
| herecov/cells | the row template, the drawer of every logic cell, the descriptions of the PFAL and DCDB gates, and the tap, the filler and the slice |
| herecov/sim | ngspice benches, the run reader, the reader of extracted netlists and printed values, the sizing study, the energy sizing of the PFAL cells and the sized variants it draws and extracts, the hand checks, the pipeline bench, the DCDB study, the characteriser, the Verilog timing, the energy report and its recomputation, the n-well junction, the static reference and the second-opinion extraction |
| block | the OpenROAD flow of the test block, its netlist generator, tap check, stream, extraction, rail check and report |
| cells | CDL schematics, written apart from the layout |
| lef, lib, verilog | committed views |
| signoff | `herecov.toml`, the locked `herecov.limits.toml` and `pending` |
| tests | pytest tests, with `tests/cases` for inputs we write and `tests/faults` for planted faults |
| doc | the template, the design review, the sizing study, the DCDB study, the hand checks, the block, the characterisation and the energy study |

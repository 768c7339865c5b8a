# opxtalk

opxtalk characterises the output, in/out and input pads of the IHP sg13g2_io library with ngspice, for crosstalk
sign-off of an I/O ring. It repairs the kit's pad netlist so that ngspice 45 can run it, measures each pad at the three kit
corners on the grids of the architecture, and writes Liberty that OpenSTA and Yosys read. The linear driver models,
the XSIM crosstalk solver, the crosstalk tables, SPEF and the transistor playback follow in later parts; what is not
built yet stands in `signoff/pending`.

## Set-up

The machine needs Python 3.11, ngspice 45, Yosys, OpenSTA and the ihp-sg13g2 kit under `PDK_ROOT` (default
`/opt/pdk`). The machine's default `PDK` is another kit, so every ngspice run of opxtalk sets `PDK=ihp-sg13g2` for
itself.

| purpose | command |
| --- | --- |
| main job: characterise every cell at every corner and write `lib/` | `pip install -e . && opxtalk all` |
| tests | `pip install -e ".[test]" && python3 -m pytest` |

`opxtalk all` uses every core that the process may run on, and its bulk results stay in `build/`. doc/results.md
gives the run count and time of the run that wrote `lib/`.

| command | what it does |
| --- | --- |
| `opxtalk netlist` | writes the characterisation netlist, `build/netlist/sg13g2_io.spi` |
| `opxtalk characterise` | characterises cells into `build/lib/CORNER/CELL.json`, `.lib` and `.crossings.csv` |
| `opxtalk merge` | merges the characterised cells of a corner into `lib/opxtalk_CORNER.lib` |
| `opxtalk sample` | characterises the CI sample (sg13g2_IOPadOut16mA and sg13g2_IOPadIn at the typical corner) into `build/ci` |

`opxtalk all` leaves out of `lib/` a cell whose tables still miss the arc bound between grid points after the
refinement, and prints it with its error. It also writes the sample's per-cell files to `lib/sample/`, which CI
compares with the sample written afresh.

## Cells

| cell | arcs | grid, input slew (ns) by load (pF) |
| --- | --- | --- |
| sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA | c2p to pad | 0.02 to 2.5 by 0.1 to 20 |
| sg13g2_IOPadOut30mA | c2p to pad | 0.02 to 2.5 by 0.1 to 30 |
| sg13g2_IOPadInOut4mA, sg13g2_IOPadInOut16mA | c2p to pad, c2p_en to pad (three_state_enable and three_state_disable) | 0.02 to 2.5 by 0.1 to 20 |
| sg13g2_IOPadInOut30mA | the same | 0.02 to 2.5 by 0.1 to 30 |
| the in/out pads, sg13g2_IOPadIn | pad to p2c | 0.1 to 8 by 0.001 to 0.25 |

An in/out pad drives its pad with c2p_en high and receives with c2p_en low. Its pad pin's capacitance is measured
with the driver off. The three-state tables are defined in doc/results.md.

## Sign-off

The project is signed off by the `signoff` command, a tool that the project needs on the machine. It reads
`signoff/opxtalk.toml`, which includes the locked specification `signoff/opxtalk.limits.toml`, simulates the Liberty
again with ngspice and prints its verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure stands in `signoff/pending`, which also lists each part of the specification not built yet.

    signoff run signoff/opxtalk.toml

signoff compares no sg13g2_io cell with the kit's own Liberty, so the kitref bench of `signoff/opxtalk.toml` does
it for the locked row kit_median. `python3 -m opxtalk.kitref --corner CORNER` interpolates our delay and slew tables
at every grid point of the kit's tables of the same corner and prints the median relative error, the worst entry
and a line for each table. A kit point outside our grid is an error. The kit's Liberty is read where it lies and is
never copied.

signoff simulates neither the in/out pads' three-state and pad to p2c arcs nor their pad's logic. The inout bench,
`python3 -m opxtalk.inout --corner CORNER`, runs each such arc afresh at one point between grid points and compares
every table there within 5% or 2 ps, and checks the pad's eight states of c2p_en, c2p and a weak pull at DC. Two
rows of `signoff/opxtalk.toml`, which are the project's own, judge its figures.

CI runs `.ci/run`, which installs the package, runs the tests, characterises the CI sample afresh, compares it
with its committed per-cell files and runs signoff whole. It then reads signoff's report and fails when an accuracy
row of the locked limits file is open for any reason other than a bench that is not built yet
(`python3 -m opxtalk.accuracy build/signoff/opxtalk/report.json`).

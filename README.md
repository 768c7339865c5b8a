# opxtalk

opxtalk characterises the output, in/out and input pads of the IHP sg13g2_io library with ngspice, for crosstalk
sign-off of an I/O ring. It repairs the kit's pad netlist so that ngspice 45 can run it, measures each pad at the three
kit corners on the grids of the architecture, and writes Liberty that OpenSTA and Yosys read. From the same runs it
fits a linear driver model to each driver pad and measures the receiver model of each receiving pad. The XSIM
crosstalk solver solves the coupled aggressor and victim lines between those models in closed form, and the
transistor playback runs the same lines in ngspice with the pads themselves at both ends. The crosstalk tables and
SPEF follow in later parts, and what is not built yet stands in `signoff/pending`.

## Set-up

The machine needs Python 3.11, ngspice 45, Yosys, OpenSTA and the ihp-sg13g2 kit under `PDK_ROOT` (default
`/opt/pdk`). The machine's default `PDK` is another kit, so every ngspice run of opxtalk sets `PDK=ihp-sg13g2` for
itself.

| purpose | command |
| --- | --- |
| main job: characterise every cell at every corner and write `lib/` and `models/` | `pip install -e . && opxtalk all` |
| tests | `pip install -e ".[test]" && python3 -m pytest` |

`opxtalk all` uses every core that the process may run on, or `OPXTALK_WORKERS` of them, and its bulk results stay
in `build/`. doc/results.md gives the run count and time of the runs that wrote `lib/` and `models/`. Each phase
prints one line on stderr with its count of runs, the rate and the time left.

Each point keeps its results in its run folder with the hash of the decks that made them, so a later start reuses
every point that finished. SIGINT or SIGTERM, to the process or to its whole process group, cancels the queued
points, ends the running ngspice processes within a second and exits with 130 or 143, and a bench ends the same way
with one line on stderr. Each pool worker leads a process group of its own with the ngspice runs that it starts,
and that group ends when the main process dies, also by SIGKILL. Note that Ctrl-Z therefore stops the main process
alone, and its workers finish the runs they hold. A run narrowed with `--cell` writes only the per-cell files of its cells in `build/lib/`,
and `opxtalk merge` or `opxtalk drivers` narrowed the same way refuses to replace a library or model file that holds
other cells.

| command | what it does |
| --- | --- |
| `opxtalk netlist` | writes the characterisation netlist, `build/netlist/sg13g2_io.spi` |
| `opxtalk characterise` | characterises cells into `build/lib/CORNER/CELL.json`, `.lib` and `.crossings.csv`; with `--arc c2p_pad` it runs that arc alone and writes only the crossings |
| `opxtalk drivers` | fits the driver model from the crossings, plays it back at every midpoint and writes `models/drivers_CORNER.csv`, `.sp` and `models/characteristics_CORNER.csv` |
| `opxtalk receivers` | measures the receiver model into `models/receivers_CORNER.csv` |
| `opxtalk merge` | merges the characterised cells of a corner into `lib/opxtalk_CORNER.lib` |
| `opxtalk solve` | solves the five crosstalk cases of one pad pair on a workload's line with the committed models, and prints each case's delay or glitch with its C_eff and R_hold |
| `opxtalk playback` | plays the same five cases back in ngspice with the transistor pads on both ends of the line, and prints each figure beside the solver's; `--kind` puts the solver's driver models or the receivers' pis in place of the pads |
| `opxtalk sample` | characterises the CI sample (sg13g2_IOPadOut16mA and sg13g2_IOPadIn at the typical corner) into `build/ci`, and fits the driver rows of the one and the receiver row of the other from those runs |

`opxtalk all` leaves out of `lib/` a cell whose tables still miss the arc bound between grid points after the
refinement, and prints it with its error. It also writes the sample's per-cell Liberty to `lib/sample/`. CI compares
those files and the ones in `models/sample/` with the sample written afresh, and a test requires each of them to
equal its cell's part of the merged files.

`opxtalk solve` and `opxtalk playback` refuse a number that is not finite or lies outside its range as they read it,
and name the argument. `--scale` must be above zero, `--k` and `--w` at least zero, `--slew` within the driver
tables' 0.02 to 2.5 ns, `--step` above zero and `--segments` 1 or more. The xtalk bench refuses the same `--step` and
a `--points` number outside the CI sample. `opxtalk playback` prints every figure that it could compare and exits
with 1 when a case was refused or could not be compared.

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

## Driver and receiver models

Each driver pad, edge and corner has a Thevenin model at every grid point of its c2p to pad arc: a ramp from rail to
rail that starts t_0 after c2p crosses vdd/2 and lasts t_r, through a resistance R_sw into the load. R_sw is the
chord of the switching device's DC output characteristic from its rail to a depth of V_IL of the receiving pads, and
t_0 and t_r are fitted with it held, so that the model keeps the Liberty run's 50% crossing and 10 to 90% time into
the lumped load. Where the chord is too slow for the edge, all three parameters are solved from the run's 10%, 50%
and 90% crossings instead. A short line's effective capacitance falls below the Liberty's 0.1 pF, so the tables also
hold loads of 0.01, 0.02 and 0.05 pF, which `opxtalk drivers` runs with the Liberty's own deck and which the Liberty
does not hold. Between grid points the parameters are interpolated bilinearly, and every user of R_sw reads it
through `opxtalk.pads.driver.r_sw`.

The receiver model gives each receiving pad's pin capacitance C_L, its thresholds and a pi of C_near, R_in and C_far
with C_L as its total, fitted to the pin's AC admittance from 10 MHz to 10 GHz. doc/results.md gives the fitted
figures of both models.

| file | holds |
| --- | --- |
| `models/drivers_CORNER.csv` | t_0, t_r and R_sw of each cell, edge and grid point, with the source of R_sw and the fit's largest miss of the three crossings |
| `models/drivers_CORNER.sp` | the subcircuit `opxtalk_thevenin` and one subcircuit a cell, edge and grid point, for ngspice |
| `models/characteristics_CORNER.csv` | each driver pad's output characteristic held low and held high, from which `opxtalk.pads.characteristic` gives R_sw and the chord R_hold at a glitch's depth |
| `models/receivers_CORNER.csv` | C_L, V_IL, V_M and V_IH of the input pad and of each in/out pad with c2p_en low, and the pi with the fit's worst capacitance error up to 3 GHz |
| `models/sample/` | the driver rows of sg13g2_IOPadOut16mA and the receiver row of sg13g2_IOPadIn at the typical corner, as `opxtalk sample` writes them into `build/ci/models/sample/` |

## Crosstalk solver

The package `opxtalk.xtalk.solver` implements the method of the XSIM paper (XSIM: An Efficient Simulator for Crosstalk
Analysis between On-Chip Interconnects, Section 2). The two identical lines are split into an even and an odd mode,
each mode's chain matrix is summed as a power series in s and truncated at fourth order, and the Thevenin drivers
and the receivers' pis close the chain. The far-end voltages then follow in closed form from the poles of an
eighth-order denominator, for sources that start at their DC point and ramp with any skew. Newton-Raphson finds the
last 50% crossing of a victim and the peak of a glitch on that closed form.

On a very short line, such as the local line at `--scale 0.001`, the line's own poles are faster than one step of
the 4,000-point search grid, and a waveform can turn between two grid points. The solver then refuses the case as
too short for its time grid and gives it no figure.

| module | holds |
| --- | --- |
| `opxtalk/xtalk/solver/abcd.py` | the line pair `Line`, the receiver's pi `Receiver`, the modal series, the terminations and the per-mode determinant |
| `opxtalk/xtalk/solver/laplace.py` | the Thevenin `Source`, poles, partial fractions and the closed-form waveform with its derivatives |
| `opxtalk/xtalk/solver/newton.py` | crossings and extremes, bracketed on a 4,000-point grid and refined by Newton-Raphson |
| `opxtalk/xtalk/solver/cases.py` | a pad pair's case: each switching pad's parameters at its effective capacitance and each quiet pad's R_hold at the depth of its own excursion |
| `opxtalk/xtalk/workloads.py`, `data/workloads.toml` | the long and local workload lines and the CI sample |
| `opxtalk/xtalk/sweep.py` | the five cases of one point on the committed models, which `opxtalk solve` prints |
| `opxtalk/xtalk/ladder.py` | the same pair as a ladder of segments for ngspice |
| `opxtalk/xtalk/playback.py`, `decks/xtalk_playback.sp` | the pair as a 64-segment ladder between the transistor driver pads and the receiving pads, and the measurement of the victim's far end |

`data/workloads.toml` is written by `python3 data/extract_workloads.py` from the text copy of Modeling and Analysis
of Crosstalk for Distributed RLC Interconnects using Difference Model Approach, which only that script reads.
`python3 -m opxtalk.benches.benchmark` solves the CI sample's cases and runs the same linear network in ngspice
side by side, and doc/results.md gives its figures.

## Package layout

The package has a folder for each stage of the data flow, and its imports run one way. The pad models know nothing
of the crosstalk solver or of the benches, the solver reads the pad models, and the benches judge both. A folder's
row holds its subfolders too, and a row that names a file holds that file alone. A module may import from its own
row and from the rows that it names under "may import". `tests/test_layout.py` reads this table and fails on an
import that the table does not allow and on a module that no row holds. The SPEF writer will add `opxtalk/views/`
with a row of its own.

| folder | holds | may import |
| --- | --- | --- |
| `opxtalk/*.py` | kit.py (the kit's paths and corners, the netlist transform), spice.py (ngspice runs), reader.py (the strict Liberty reader) and liberty.py (the Liberty arcs, their decks and the writer) | none |
| `opxtalk/pads/` | the pad models: driver.py (the driver fit, its tables and SPICE library, and their playback against the transistor pad), characteristic.py, receiver.py and capacitance.py | `opxtalk/*.py` |
| `opxtalk/xtalk/` | the XSIM solver in solver/, the workloads, the sweep of one point, the ladder for ngspice and the transistor playback | `opxtalk/*.py`, `opxtalk/pads/` |
| `opxtalk/benches/` | a module for each signoff bench (kitref, inout, drivers, receivers, xtalk), the arguments that they share, the accuracy gate on signoff's report and the solver benchmark | `opxtalk/*.py`, `opxtalk/pads/`, `opxtalk/xtalk/` |
| `opxtalk/cli.py` | the `opxtalk` command | `opxtalk/*.py`, `opxtalk/pads/`, `opxtalk/xtalk/`, `opxtalk/benches/` |

## Sign-off

The project is signed off by the `signoff` command, a tool that the project needs on the machine. It reads
`signoff/opxtalk.toml`, which includes the locked specification `signoff/opxtalk.limits.toml`, simulates the Liberty
again with ngspice and prints its verdict on its last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure stands in `signoff/pending`, which also lists each part of the specification not built yet.

    signoff run signoff/opxtalk.toml

signoff compares no sg13g2_io cell with the kit's own Liberty, so the kitref bench of `signoff/opxtalk.toml` does
it for the locked row kit_median. `python3 -m opxtalk.benches.kitref --corner CORNER` interpolates our delay and
slew tables at every grid point of the kit's tables of the same corner and prints the median relative error, the
worst entry and a line for each table. A kit point outside our grid is an error. The kit's Liberty is read where
it lies and is never copied.

signoff simulates neither the in/out pads' three-state and pad to p2c arcs nor their pad's logic. The inout bench,
`python3 -m opxtalk.benches.inout --corner CORNER`, runs each such arc afresh at one point between grid points and
compares every table there within 5% or 2 ps, and checks the pad's eight states of c2p_en, c2p and a weak pull at
DC. Two rows of `signoff/opxtalk.toml`, which are the project's own, judge its figures.

The drivers bench, `python3 -m opxtalk.benches.drivers --corner CORNER`, plays the written library
`models/drivers_CORNER.sp` against the transistor pad, with the same playback by which `opxtalk drivers` chose the
pads and edges that it wrote. Its `opxtalk_thevenin` takes the interpolated parameters at
midpoints between grid points, which the fit never saw, and the library's own subcircuit of one grid point of each
pad is played too. The bench prints the worst 50% delay error as a share of max(5%, 2 ps) and the number of
midpoints, for the locked rows driver_delay and driver_points. It fails when the library is not the one that its
table gives, or when a pad of its sample is missing from the model without a row of `signoff/pending` that names
it. In CI it runs a fixed sample on three pads of different strength, mostly at their largest loads, and with
`--every` it runs every midpoint of every pad in the model.

The receivers bench, `python3 -m opxtalk.benches.receivers --corner CORNER`, is the second simulation of the
receiver's pi. It compares the pi's capacitance at 1 GHz with an AC run of the pad pin, and the far-end delay of a
1 mm line driven by a transistor pad into the pi with that into the transistor receiving pad. Three rows of
`signoff/opxtalk.toml`, which are the project's own, judge its figures.

The xtalk bench, `python3 -m opxtalk.benches.xtalk --corner CORNER`, solves the eight points of the CI sample on
the committed models and plays each point's five cases back with the transistor pads on the same lines. It prints
the worst victim delay error and push-out error as shares of their bounds, the worst glitch error in mV and the
number of points compared, for the locked rows xtalk_delay, xtalk_push_out, xtalk_glitch and xtalk_points. A point
that misses a bound drops its pad pair's table on that workload at that corner. Such a table stands in
`signoff/pending` as `opxtalk-spec:xtalk:PAD/WORKLOAD/CORNER` with the point's errors, and the bench leaves the point
out of its figures and says so. A missed point that the list does not name stays in the figures, so that its row
fails, and a listed point that meets every bound is an error. Where the solver refuses a case of a point that the
list does not name, the bench prints no value for the figures that the case would give, so their rows fail and the
others are still judged. The bench also prints the glitch's half-height
crossings and, on the long lines, its peak time beside the playback's. Each playback run is kept in `build/cache/`
under a hash of its deck, every file that ngspice reads for it and the ngspice version, so a planted fault in the
solver reruns the bench on the clean transistor runs. An entry holds every figure that its reader expects, with
"no transition" and "no peak" as null, and the SHA-256 digest of its figures. An entry whose digest or names do not
match is an error that names its file. A run goes into a folder named after its key, and it is cached only when it
reached the end time of its own transient, where a run cut short by ngspice's step budget is an error. The window
of a run covers the whole c2p ramp, the later pad's edge and eight Elmore constants of the line, and a far end still
moving over the window's last tenth is run again with the window doubled, at most twice, before it fails.

CI runs `.ci/run`, which installs the package, runs the tests, characterises the CI sample afresh, compares it
with its committed per-cell files and runs signoff whole. It then reads signoff's report and fails when an accuracy
row of the locked limits file is open for any reason other than a bench that is not built yet
(`python3 -m opxtalk.benches.accuracy build/signoff/opxtalk/report.json`).

# recoverfit

recoverfit characterises the IHP SG13G2 sequential cells with ngspice and writes a complete Liberty file: recovery and removal, minimum pulse width, setup and hold, the clock-to-output and clear arcs, pin capacitance, the ff group, functions and supply pins. Every number in a written file comes from the project's own ngspice runs on the kit's transistor netlists. The flip-flops sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, the latches sg13g2_dlhrq_1 and sg13g2_dllrq_1, and the scan flip-flop sg13g2_sdfbbp_1 are built at tt. The trans-regional fit of Xie, Wang and Pedram, which predicts the constraints between simulated supplies, follows in later steps (doc/method.rst).

## Setting up a machine

The machine needs ngspice 45, the IHP SG13G2 kit, Python 3.11 as `python3.11`, GNU make, and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` names the folder that holds `ihp-sg13g2` (`/opt/pdk` here), not the kit folder itself. `signoff` is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off.

`PDK_ROOT` must be exported before either command:

    export PDK_ROOT=/opt/pdk

Two commands then set up a fresh machine and use it:

    make library    # main job: every built cell at tt, 1.20 V, 25 C, written to build/liberty/tt/recoverfit_sg13g2_tt.lib
    make test       # unit tests and the ngspice hand checks

Both create the Python environment in `.venv` from `pyproject.toml` on first use (NumPy, SciPy, liberty-parser, pytest and pytest-xdist from PyPI), with the package installed in editable mode so that the command always runs the sources as they stand. `WORKERS=N` sets the number of ngspice workers of either command (one per core by default).

`recoverfit all --corner tt`, the command that `make library` runs, took 49 minutes with an empty cache on six workers of an eight-core machine that ran CI beside it (runs tt-20261221T192650Z to tt-20261221T200951Z, in a build folder of their own): 5.5, 5.5 and 4.4 minutes for the flip-flops, 3.0 and 3.3 minutes for the latches and 26.8 minutes for the scan flip-flop, 16,570 ngspice runs in all (7,364 for the scan flip-flop) at 0.59 to 1.28 CPU seconds each, 4.61 CPU hours. Its library equals the committed one table for table. The committed library was written by runs tt-20261221T191720Z to tt-20261221T191739Z, which took every record from the cache of earlier runs of the same decks. Times grow on a loaded machine. It prints each cell's time unit tau (its clock-to-output delay), then a line for each finished table, and at least one a minute, with the searches and tables done, the ngspice runs so far and the minutes, and last the cell's runs and ngspice processes, cache hits, CPU seconds per run and the mean runs of a constraint entry by kind. Results are cached, so a second run takes seconds. `make sample`, the part that CI runs afresh, is sg13g2_dfrbp_1 alone, written to build/liberty/tt/sample/recoverfit_sg13g2_tt_sample.lib beside the library of every cell.

The configuration (`configs/sg13g2.toml` and `configs/cells.toml`) is checked whole before any stage runs, and every bad key is named in one error line.

## Sign-off

`signoff run signoff/recoverfit.toml` judges the sample that `make sample` writes (sg13g2_dfrbp_1, the cells that CI characterises afresh), with the deliberate bugs of tests/faults/. `signoff run signoff/recoverfit.toml -D library=committed` judges the committed library of every built cell. signoff takes every core unless `-j N` gives it N. After the second run, `make kit-report` prints the median error of each arc class against the kit's tables. `.ci/run` does all of this as CI does.

## Use in OpenSTA

The library is read into OpenSTA alone, with transitions given for every clock and input:

    read_liberty liberty/recoverfit_sg13g2_tt.lib
    read_verilog DESIGN.v
    link_design DESIGN
    create_clock -name clk -period 2 [get_ports clk]
    set_clock_transition 0.0186 [get_clocks clk]
    set_input_transition 0.0186 [all_inputs]

The figures of this section were taken with OpenSTA 3.1.0 on the committed library of runs tt-20261221T191720Z to tt-20261221T191739Z. `sta/checks.tcl` makes them on `sta/cells.v`, one instance of each cell on shared ports (q0 is sg13g2_dfrbp_1 and q5 sg13g2_sdfbbp_1), at a 2 ns clock. `LIBERTY` lists the files that it reads, in order:

    sta -no_init -exit sta/checks.tcl
    LIBERTY="liberty/recoverfit_sg13g2_tt.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" sta -no_init -exit sta/checks.tcl

### Other libraries

OpenSTA times an arc from the last file read that has the same arc (the same pins, timing type and when condition), and an arc without a pair in the other file keeps the tables of the file read first. The kit's Liberty must therefore not be read beside this library. It is read alone until the support cells of step 7 (signoff/pending) are written. With both files read, OpenSTA gives 70 warnings for pins and arcs that one file lacks, and the checks mix the two:

| files read, in order | recovery, sg13g2_dfrbp_1 RESET_B | recovery, sg13g2_sdfbbp_1 RESET_B | setup, sg13g2_sdfbbp_1 SCE | arrival, sg13g2_sdfbbp_1 Q |
|---|---|---|---|---|
| this library | 1.8654 | 1.9232 | 1.7807 | 0.2777 |
| this library, then the kit's | 1.8802 | 1.9232 | 1.8337 | 0.3005 |
| the kit's, then this library | 1.8654 | 1.9315 | 1.7807 | 0.3005 |
| the kit's | 1.8802 | 1.9315 | 1.8337 | 0.3005 |

The first three columns are required times and the last the arrival time at q5, all in ns. The recovery of sg13g2_dfrbp_1 follows the file read last. The scan flip-flop mixes both files in either order, because its recovery, removal, setup and hold groups of D and SCD carry the scan mode as a when condition, and the kit's clock-to-output groups carry SCE as one.

### Transitions

An ideal clock has no slew unless one is given. OpenSTA reads a constraint at the clock's `set_clock_transition`, but a minimum pulse width at the slew of the pin as the netlist drives it, which for a clock port is its `set_input_transition`. `set_clock_transition` and `set_propagated_clock` alone leave the pulse widths at slew 0. There every table is extrapolated below its first entry, and the clock and gate pulse widths come out up to 8% short (sg13g2_dfrbpq_1 CLK high, 0.0747 ns against 0.0813 ns at 0.0186 ns). With the kit's four points the shortfall reached 39% (the library of runs tt-20261221T131544Z to tt-20261221T142022Z), and with the first points added to the pulse width index 20% (runs tt-20261221T185112Z to tt-20261221T185338Z), because the first interval then spanned the slews where a pulse becomes slew-limited. Both transitions must therefore be given, as above.

### Asynchronous pins

OpenSTA checks the release of SET_B against RESET_B on sg13g2_sdfbbp_1 (non_seq_setup_rising and non_seq_hold_rising) and the minimum pulse widths of RESET_B and SET_B only on nets that carry a clock. Without one, the only checks on these pins are recovery and removal against CLK. A clock is created on each net to see them:

    create_clock -name reset -period 4 [get_ports rst_n]
    create_clock -name set -period 4 -waveform {1 3} [get_ports set_n]
    set_clock_transition 0.0186 [get_clocks {reset set}]

The release of SET_B is then checked in path group reset, and the low pulses of RESET_B and SET_B are listed with those of the clocks (0.1474 ns for RESET_B and 0.0930 ns for SET_B of sg13g2_sdfbbp_1).

## Stages

The command line is `recoverfit STAGE` (or `python -m recoverfit STAGE` from the repository), and each stage reads what the one before wrote.

| stage | reads | writes |
|---|---|---|
| kit | kit CDL, cornerMOSlv.lib, typ 1.20 V Liberty header and each cell's load index, LEF | build/netlist/CELL.sp, build/kit.json |
| characterise | netlists, kit.json, configs/ | build/results/CORNER/CELL.json |
| liberty | results of one corner | build/liberty/CORNER/recoverfit_sg13g2_CORNER.lib, and each cell alone as a library of its own in build/liberty/CORNER/cells/; with `--sample`, the same under build/liberty/CORNER/sample/ with the name recoverfit_sg13g2_CORNER_sample |
| report | results of one corner | build/reports/criteria_CELL_CORNER.md |
| grid | results of one corner | build/reports/grid_CELL_CORNER.md |
| pulse-grid | results of one corner | build/reports/pulse_grid_CELL_CORNER.md, the pulse widths searched between the points of their index against the linear lookup |
| kit-report | signoff's pairing of the entries with the kit's | build/reports/kit_CORNER.md |
| check-entry | a written Liberty | a direct search of one entry against its tables |
| compare | two written Liberty files | build/reports/compare_CORNER.md, every timing entry of the new one against the old in tenths of its accuracy bound |

`recoverfit all` runs kit, characterise, liberty and report, for the configuration's characterised cells or, with `--sample`, its sample. Results are cached in build/cache by a hash of each deck and every file it reads, so an interrupted run resumes where it stopped. A characterisation locks its build folder, and a second one started on the same folder is refused with the process that holds it; give it another `--build`.

`recoverfit characterise --corner NAME --seed-corner SEED` characterises a corner from the finished results of another corner or supply of the same cells in the same build folder: each search starts from the seed's value, and a side state that the seed shows cannot bind is checked with one run of each criterion (doc/method.rst, Run cost). Seed results that are missing, damaged or of another cell or grid are refused before the first run. The `[cost]` table of configs/sg13g2.toml turns the run-cost measures on and off for a measurement.

### A cluster

`--scheduler ADDRESS` runs the ngspice tasks of `characterise` or `all` on a dask.distributed cluster instead of the local workers. Install the extra on every machine (`.venv/bin/python -m pip install -e '.[cluster]'`), give every machine the same kit, ngspice and repository at the same paths, and put the build folder on a file system that they all mount. Then start a scheduler and workers, and point the characterisation at the scheduler:

    .venv/bin/dask scheduler --port 8786                                   # on one machine
    PDK_ROOT=/opt/pdk .venv/bin/dask worker tcp://HOST:8786 --nthreads 8   # on each machine, in the repository
    .venv/bin/python -m recoverfit characterise --scheduler tcp://HOST:8786

A worker whose ngspice version, OSDI files or `.spiceinit` differ from the client's is refused, because its records would be cached under the client's keys.

`make check-entry` searches one entry afresh with no cache and compares it with the written tables. It takes `CELL`, `KIND` (recovery, removal, setup, hold or min_pulse_width; default recovery and removal), `ROW` and `COLUMN` (default 0), for example `make check-entry KIND=min_pulse_width ROW=1`, and `SAMPLE=1` to compare with the sample's library. `SLEW=NS` searches the pulse widths of the clock (or of `PIN`) at a slew between the points of the pulse width index and compares the widest side state with the written table interpolated linearly there, as a timing tool reads it, for example `make check-entry SLEW=0.1 PIN=RESET_B`. A slew outside the index is refused before any run.

## Repository

| path | contents |
|---|---|
| recoverfit/ | the package; deck templates in recoverfit/decks/ |
| configs/ | sg13g2.toml (corners, the cells built and CI's sample, criteria, grid, simulator options), cells.toml (pin roles, storage groups, functions) |
| signoff/ | recoverfit.toml with sample.toml and committed.toml, the locked recoverfit.limits.toml, and pending, the list of what is not built or not met |
| sta/ | cells.v and checks.tcl, the design and script of the section on OpenSTA |
| liberty/ | the generated Liberty of the nominal corner, and each cell alone in liberty/cells/ as a library of one cell, committed as samples |
| reports/ | short generated reports, each naming its run |
| doc/ | method.rst, design_review.rst |
| tests/ | unit tests; cases/ for inputs the project writes, fixtures/ for files taken from elsewhere, faults/ for the deliberate bugs |

What is not built yet stands in signoff/pending, a row for each step, cell and fault.

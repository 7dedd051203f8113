# recoverfit

recoverfit characterises the IHP SG13G2 sequential cells with ngspice and writes a complete Liberty file: recovery and removal, minimum pulse width, setup and hold, the clock-to-output and clear arcs, pin capacitance, the ff group, functions and supply pins. Every number in a written file comes from the project's own ngspice runs on the kit's transistor netlists. The flip-flops sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1, the latches sg13g2_dlhrq_1 and sg13g2_dllrq_1, and the scan flip-flop sg13g2_sdfbbp_1 are built at tt. The trans-regional fit of Xie, Wang and Pedram, which predicts the constraints between simulated supplies, follows in later steps (doc/method.rst).

## Setting up a machine

The machine needs ngspice 45, the IHP SG13G2 kit, Python 3.11 as `python3.11`, GNU make, and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` names the folder that holds `ihp-sg13g2` (`/opt/pdk` here), not the kit folder itself. `signoff` is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off.

`PDK_ROOT` must be exported before either command:

    export PDK_ROOT=/opt/pdk

Two commands then set up a fresh machine and use it, from the repository's root:

    make library    # main job: every built cell at tt, 1.20 V, 25 C, written to build/liberty/tt/recoverfit_sg13g2_tt.lib
    make test       # unit tests and the ngspice hand checks

Each first runs `make setup`, which creates the Python environment in `.venv` with `python3.11 -m venv` and installs the package into it in editable mode, so that the command always runs the sources as they stand. From PyPI it installs NumPy, SciPy and liberty-parser, and the test extra of `pyproject.toml`: pytest, pytest-xdist and dask's `distributed`, which the cluster and its test use. `make setup` prints only the three commands that it runs, took 25 s on a fresh clone of commit 1a014b6 with an empty HOME, and runs again only when `pyproject.toml` or the Makefile changes. `WORKERS=N` sets the number of ngspice workers of either command (one per core by default).

`make test` prints pytest's summary, with every listed miss (xfail) and its reason. It has 1,286 tests (1,283 that pass and the 3 listed misses); All of them took 9.7 minutes on the two cores of the CI run of commit 88cc8d1. The 1,209 tests that need no ngspice run alone with `.venv/bin/python -m pytest -q -m "not spice"` in about 30 s on one core, and the other 77 run ngspice.

`make library` runs `recoverfit all --corner tt`. Each constraint table is on a grid of its own (doc/method.rst, Constraint grid), 3,460 entries over the six cells. The committed library uses the records of 59,382 ngspice runs, 11.79 CPU hours at 0.72 CPU seconds a run, all made with an empty cache on seven workers of an eight-core machine (runs tt-20261222T225047Z to tt-20261222T233338Z, in a build folder of their own): 8.7 minutes for sg13g2_dfrbpq_1, 5.9 minutes for each latch and 73.5 minutes for the scan flip-flop, whose 27,844 runs shared the machine with a study on two more workers. The first history of sg13g2_dfrbp_1, and of part of sg13g2_dfrbp_2, came from a run of the same decks that was stopped when the other history of setup and hold was added (doc/method.rst, Recovery, removal, setup and hold). It prints each cell's time unit tau (its clock-to-output delay), then a line for each finished table, and at least one a minute, with the searches and tables done, the ngspice runs so far and the minutes, and last the cell's own runs and ngspice processes, cache hits, CPU seconds per run, the runs that measured the records it used, and the mean runs of a constraint entry by kind. The count of searches shows the progress, not the count of tables, because every table fills at once and most of them finish near the end. `make sample`, the part that CI runs afresh, is sg13g2_dfrbp_1 alone, written to build/liberty/tt/sample/recoverfit_sg13g2_tt_sample.lib beside the library of every cell. It took 36.0 minutes on the two workers of the CI run of commit 88cc8d1, 6,196 ngspice runs and 1.18 CPU hours (run tt-20261223T010718Z).

Each cache record keeps the id of the run that measured it, so a run that takes records from the cache names the runs that measured them: the results (`measured_by`, and each entry), the criteria report and the Liberty header give them with their ngspice runs, beside the run's own figures. The committed library was written by the cold runs above, which its header names.

The records are cached in build/cache, one file for each ngspice run, which takes one block of 4 kB on this machine: 243 MB for the 59,382 runs of the committed library's six cells, 25 to 27 MB for each flip-flop or latch and 114 MB for the scan flip-flop. A second run therefore takes seconds, and an interrupted run resumes where it stopped. A characterisation is refused before its first run when the build folder's device has less free space than it may need (115 MB of cache for each cell and 305 kB for each raw file that a worker can hold at once), and a write that fails for want of space says "no space left on the device of" the folder.

One Ctrl-C (SIGINT), SIGTERM or SIGHUP stops a run: the workers and their ngspice processes are killed, the build lock is released, every record written so far stays in the cache, and the command prints `recoverfit: stopped by SIGINT (the runs finished so far stay in build/cache)` and exits with 130 (143 for SIGTERM, 129 for SIGHUP). A run started with SIGINT ignored, as a background job of a script is, is stopped with `kill`. Rerunning the same command resumes from the cache.

The configuration (`configs/sg13g2.toml` and `configs/cells.toml`) is checked whole before any stage runs, and every bad key is named in one error line.

## Sign-off

`signoff run signoff/recoverfit.toml` judges the sample that `make sample` writes (sg13g2_dfrbp_1, the cells that CI characterises afresh), with the deliberate bugs of tests/faults/. `signoff run signoff/recoverfit.toml -D library=committed` judges the committed library of every built cell. signoff takes every core unless `-j N` gives it N. On the two cores of the CI run of commit 88cc8d1 it took 3.2 minutes on the sample and 1.4 minutes on the committed library, and the whole of `.ci/run` 50 minutes (the run of the sample was tt-20261223T010718Z). After the second run, `make kit-report` prints the median error of each arc class against the kit's tables. `.ci/run` does all of this as CI does.

## Use in OpenSTA

The library is read into OpenSTA alone, with transitions given for every clock and input:

    read_liberty liberty/recoverfit_sg13g2_tt.lib
    read_verilog DESIGN.v
    link_design DESIGN
    create_clock -name clk -period 2 [get_ports clk]
    set_clock_transition 0.0186 [get_clocks clk]
    set_input_transition 0.0186 [all_inputs]

The figures of this section were taken with OpenSTA 3.1.0 on the committed library of runs tt-20261222T225047Z to tt-20261222T233338Z. `sta/checks.tcl` makes them on `sta/cells.v`, one instance of each cell on shared ports (q0 is sg13g2_dfrbp_1 and q5 sg13g2_sdfbbp_1), at a 2 ns clock. `LIBERTY` lists the files that it reads, in order:

    sta -no_init -exit sta/checks.tcl
    LIBERTY="liberty/recoverfit_sg13g2_tt.lib $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib" sta -no_init -exit sta/checks.tcl

### Other libraries

OpenSTA times an arc from the last file read that has the same arc (the same pins, timing type and when condition), and an arc without a pair in the other file keeps the tables of the file read first. The kit's Liberty must therefore not be read beside this library. It is read alone until the support cells of step 7 (signoff/pending) are written. With both files read, OpenSTA gives 70 warnings for pins and arcs that one file lacks, and the checks mix the two:

| files read, in order | recovery, sg13g2_dfrbp_1 RESET_B | recovery, sg13g2_sdfbbp_1 RESET_B | setup, sg13g2_sdfbbp_1 SCE | arrival, sg13g2_sdfbbp_1 Q |
|---|---|---|---|---|
| this library | 1.8654 | 1.9232 | 1.7788 | 0.2777 |
| this library, then the kit's | 1.8802 | 1.9232 | 1.8337 | 0.3005 |
| the kit's, then this library | 1.8654 | 1.9315 | 1.7788 | 0.3005 |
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

The command is `.venv/bin/recoverfit STAGE` (or `.venv/bin/python -m recoverfit STAGE`), run from the repository's root, because the configuration (`--config`, default configs/sg13g2.toml) and the build folder (`--build`, default build) are paths from there. Each stage reads what the one before wrote.

| stage | reads | writes |
|---|---|---|
| kit | kit CDL, cornerMOSlv.lib, typ 1.20 V Liberty header and each cell's load index, LEF | build/netlist/CELL.sp, build/kit.json |
| characterise | netlists, kit.json, configs/ | build/results/CORNER/CELL.json |
| liberty | results of one corner | build/liberty/CORNER/recoverfit_sg13g2_CORNER.lib, and each cell alone as a library of its own in build/liberty/CORNER/cells/; with `--sample`, the same under build/liberty/CORNER/sample/ with the name recoverfit_sg13g2_CORNER_sample; with `--cell`, the chosen cells under build/liberty/CORNER/partial/ with the name recoverfit_sg13g2_CORNER_partial |
| report | results of one corner | build/reports/criteria_CELL_CORNER.md |
| grid | results of one corner | build/reports/grid_CELL_CORNER.md |
| pulse-grid | results of one corner | build/reports/pulse_grid_CELL_CORNER.md, the pulse widths searched between the points of their index against the linear lookup |
| constraint-grid | results of one corner | build/reports/constraint_grid_CELL_CORNER.md, every constraint table searched at the centre of every cell of its grid against the bilinear lookup |
| kit-report | signoff's pairing of the entries with the kit's | build/reports/kit_CORNER.md |
| check-entry | a written Liberty, the cell's results | a direct search of one entry against its tables |
| compare | two written Liberty files | build/reports/compare_CORNER.md, every timing entry of the new one against the old in tenths of its accuracy bound, an entry that is not a finite number in either file counted beyond every limit |

`recoverfit all` runs kit, characterise, liberty and report, for the configuration's characterised cells, its sample with `--sample`, or the cells given with `--cell` (each once). The kit stage fails with status 2, and `all` stops there, when a chosen cell's ports differ from the kit's. Every stage reads kit.json and the results whole before it runs or writes anything, and refuses a file with a missing part, a value that is not a finite number of its sign, a table or pin beyond or short of the cell's configuration, or the cell or corner of another path, in one line that names the file and key and the command that writes it again. Each ngspice run's record is cached in build/cache under a hash of its deck and every file the deck reads, so an interrupted run resumes where it stopped. A characterisation locks its build folder, and a second one started on the same folder is refused with the process that holds it; give it another `--build`.

`recoverfit characterise --corner NAME --seed-corner SEED` characterises a corner from the finished results of another corner or supply of the same cells in the same build folder: each search starts from the seed's value, and a side state that the seed shows cannot bind is checked with one run of each criterion (doc/method.rst, Run cost). The seed corner must be one of the configuration's. Seed results that are missing, damaged or of another cell, corner or grid are refused before the first run. The `[cost]` table of configs/sg13g2.toml turns the run-cost measures on and off for a measurement.

### A cluster

`--scheduler ADDRESS` runs the ngspice tasks of `characterise` or `all` on a dask.distributed cluster instead of the local workers. `make setup` installs dask's `distributed` on this machine. Install it on every other machine of the cluster in the same way, give every machine the same kit, ngspice and repository at the same paths, and put the build folder on a file system that they all mount. Then start a scheduler and workers, and point the characterisation at the scheduler:

    .venv/bin/dask scheduler --port 8786                                   # on one machine
    PDK_ROOT=/opt/pdk .venv/bin/dask worker tcp://HOST:8786 --nthreads 8   # on each machine, in the repository
    .venv/bin/python -m recoverfit characterise --scheduler tcp://HOST:8786

If any worker's ngspice version, OSDI files or `.spiceinit` differ from the client's, the whole run is refused before its first task and the differing workers are named, because their records would be cached under the client's keys. An address that is not of the form SCHEME://HOST:PORT is refused before anything runs, and one that does not answer as a dask scheduler after three tries of 10 s each is refused with the last reason. A stopped cluster run cancels the tasks not yet started, but a task that a dask worker has started (one search) runs to its end there. The summary gives the cluster's threads as its workers.

`make check-entry` searches one entry afresh with no cache and compares it with the written tables. It reads the written Liberty, kit.json, the cell's netlist and the corner's results of the cell, for its time unit tau, which places the edges of the testbench, so `make library` (or `make sample` for `SAMPLE=1`) must have run first. It takes `CELL`, `KIND` (recovery, removal, setup, hold or min_pulse_width; default recovery and removal), `ROW` and `COLUMN` (default 0), for example `make check-entry KIND=min_pulse_width ROW=1`, and `SAMPLE=1` to compare with the sample's library. `SLEW=NS` searches the pulse widths of the clock (or of `PIN`) at a slew between the points of the pulse width index and compares the widest side state with the written table interpolated linearly there, as a timing tool reads it, for example `make check-entry SLEW=0.1 PIN=RESET_B`. `SLEWS="NS NS"` searches the constraints of `KIND` at a constrained and a related pin slew between the points of the constraint index and compares them with the written tables interpolated bilinearly there, for example `make check-entry SLEWS="0.0186 0.2" KIND=removal`. A slew outside its index, and a `COLUMN` other than 0 where a pulse width is compared, are refused before any run. A library of chosen cells is compared by giving its path with `--liberty`.

`recoverfit compare --old OLD.lib --new NEW.lib` is a report, not a check: it exits 0 whatever it finds, and the count of entries more than a tenth of their bound apart is the figure to read. It refuses tables that stand in one file only, on another index or twice in one file.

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

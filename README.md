# recoverfit

recoverfit characterises the asynchronous constraints of the IHP SG13G2 sequential cells (recovery, removal and, in a later step, minimum pulse width) with ngspice, and writes them into a complete Liberty file together with the clock-to-output and clear arcs, pin capacitance, the ff group, functions and supply pins. Every number in a written file comes from the project's own ngspice runs on the kit's transistor netlists. The trans-regional fit of Xie, Wang and Pedram, which predicts the constraints between simulated supplies, follows in later steps (doc/method.rst).

## Setting up a machine

The machine needs ngspice 45, the IHP SG13G2 kit, Python 3.11 as `python3.11`, GNU make, and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` names the folder that holds `ihp-sg13g2` (`/opt/pdk` here), not the kit folder itself. `signoff` is the project's sign-off, and only its last line `SIGNOFF PASS` means signed off.

Two commands set up a fresh machine and use it:

    make library    # main job: sg13g2_dfrbp_1 at tt, 1.20 V, 25 C, written to build/liberty/tt/recoverfit_sg13g2_tt.lib
    make test       # unit tests and the ngspice hand checks

Both create the Python environment in `.venv` from `pyproject.toml` on first use (NumPy, SciPy, liberty-parser and pytest from PyPI), with the package installed in editable mode so that the command always runs the sources as they stand. `make library WORKERS=N` sets the number of ngspice workers (one per core by default).

The configuration (`configs/sg13g2.toml` and `configs/cells.toml`) is checked whole before any stage runs, and every bad key is named in one error line. `signoff run signoff/recoverfit.toml` judges the library once it is written, and `-j N` gives it N cores (it takes every core by default). `.ci/run` does all of this as CI does.

## Stages

The command line is `recoverfit STAGE` (or `python -m recoverfit STAGE` from the repository), and each stage reads what the one before wrote.

| stage | reads | writes |
|---|---|---|
| kit | kit CDL, cornerMOSlv.lib, typ 1.20 V Liberty header, LEF | build/netlist/CELL.sp, build/kit.json |
| characterise | netlists, kit.json, configs/ | build/results/CORNER/CELL.json |
| liberty | results of one corner | build/liberty/CORNER/recoverfit_sg13g2_CORNER.lib |
| report | results of one corner | build/reports/criteria_CELL_CORNER.md |
| grid | results of one corner | build/reports/grid_CELL_CORNER.md |
| check-entry | a written Liberty | a direct search of one constraint entry against its tables (`make check-entry CELL=... ROW=... COLUMN=... KIND=recovery`) |

`recoverfit all` runs kit, characterise, liberty and report. Results are cached in build/cache by a hash of each deck and every file it reads, so an interrupted run resumes where it stopped.

## Repository

| path | contents |
|---|---|
| recoverfit/ | the package; deck templates in recoverfit/decks/ |
| configs/ | sg13g2.toml (corners, criteria, grid, simulator options), cells.toml (pin roles, storage groups, functions) |
| signoff/ | recoverfit.toml, the locked recoverfit.limits.toml, and pending, the list of what is not built or not met |
| liberty/ | the generated Liberty of the nominal corner, committed as a sample |
| reports/ | short generated reports, each naming its run |
| doc/ | method.rst, design_review.rst |
| tests/ | unit tests; cases/ for inputs the project writes, fixtures/ for files taken from elsewhere, faults/ for the deliberate bugs |

What is not built yet stands in signoff/pending, a row for each step, cell and fault.

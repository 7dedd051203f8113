Method
======

recoverfit measures each arc of a cell on the kit's transistor netlist with ngspice and writes the result
into Liberty with the kit's own thresholds, units and index grids. This page describes the measurements as
they are built. The fit across supplies and the generator come in later steps and are described with them.

Netlists and decks
------------------

The kit stage reads each cell's subcircuit from the kit CDL and confirms its ports and PININFO directions
against ``configs/cells.toml``. Every MOS line becomes a call of the kit's PSP subcircuit of the same name
(``sg13_lv_nmos``, ``sg13_lv_pmos``) with its w, l, ng and m, in ``build/netlist/CELL.sp``. signoff simulates
the same file, so both sides see the same devices.

Every run uses one template, ``recoverfit/decks/transient.sp``. It calls the corner from ``cornerMOSlv.lib``
(``mos_tt`` for tt), includes the netlist, sets the temperature and the options, drives the supplies and
pins, loads the outputs and runs ``.tran``. The options are ``method=gear reltol=1e-4 trtol=1 chgtol=1e-16``.
The gear method avoids a "timestep too small" stop at the largest clock slew, and the tighter reltol and trtol
place enough points on each edge for crossings within about 1 ps at the smallest slew. The deck
``tests/cases/method/timestep.sp`` gave a clock-to-Q of 181.0 ps and a Q slew of 19.5 ps at tt, 1.2 V,
against 181.2 ps and 18.6 ps with a fixed 1 ps step and the gear method alone. The
largest step is a two-hundredth of the run unless a bench sets it. signoff's configuration gives the same options
in its ``[spice]`` table.

ngspice's own chgtol of 1e-14 C is larger than the charge of a cell's inner nodes (about 1 fF at 1.2 V holds
1.2e-15 C), so its truncation error test does not act on them, and on a slow clock ramp the step grows to its
largest value, tstop / 200 (72 ps for a setup trial at a clock slew of 2.5074 ns), while the master latch
resolves. The delay of Q then carries an integration error that changes whenever the pattern of steps shifts
with the edges. In setup of D falling of sg13g2_dfrbpq_1 at (1, 3) the delay of Q jumped by 0.74 ps between
offsets of 6.20 ps and 6.25 ps and by up to 1.97 ps between consecutive steps of 0.05 ps, where the stop width of
the search is 0.2 ps, and the relaxed delay came out 3.3 ps short (446.59 ps against 449.93 ps with a largest
step of 10 ps). With chgtol at 1e-16 C the measure falls monotonically over 81 offsets from 3.5 ps to 7.5 ps, no
two consecutive steps differ by more than 0.055 ps, and the delays lie within 0.019 ps of a parabola
(``reports/pushout_scan_sg13g2_dfrbpq_1.md``, run pushout-scan-20261221T174130Z, made by
``tests/cases/method/pushout_scan.py``). A run then costs about 0.8 CPU s against 0.5 CPU s on that deck. A
largest step of 10 ps mends the jump as well, at 1.07 CPU s a run. The earlier explanation of this entry's move
between two runs, as two searches that each end within a tenth of the boundary, was wrong: a search on a
monotone measure returns a passing end that lies less than a stop width above the boundary, so two such
searches can differ by at most one stop width, and the move of 2.42 tenths came from the jumps of the measure.
Against the library of runs tt-20261221T131544Z to tt-20261221T142022Z, the library of runs tt-20261221T191720Z to
tt-20261221T191739Z, made with chgtol at 1e-16 C, moved no recovery, removal or non-sequential entry by more than
its accuracy bound, 8 of the 256 setup entries (at most 1.99 bounds, SCD falling of sg13g2_sdfbbp_1 in mode SCE at
(0, 3), -60.2 ps to -66.2 ps), 11 of the 256 hold entries (at most 1.55 bounds) and 4 of 3,654 delay and slew
entries (at most 1.07 bounds), compared entry by entry on the tables of the same size (sg13g2_dfrbp_2's output
tables and the pulse widths now lie on other grids).

The ``.control`` block sets ``num_threads=1``, because ngspice starts two OpenMP threads whatever
``OMP_NUM_THREADS`` says. Each worker owns a folder ``build/runs/wNN`` with the kit's ``.spiceinit``, and
every run has ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` in its environment. ngspice runs as
``ngspice -b -r run.raw deck.sp``. A non-zero exit, a raw file that is cut or garbled, a missing vector or a
run that stops before its end raises an error that names the deck, and no value is kept.

ngspice exits 0 with a cut raw file when its device fills up. A deck, log, run folder or cache entry whose
write fails with ENOSPC or EDQUOT, and a raw file that is short or unreadable while less than 305 kB or no
inode is free on its device, therefore raise ``no space left on the device of FOLDER``, which names no deck.
Before its first run, ``characterise`` refuses a build folder whose device has less free space than 115.1 MB of
cache for each cell and, in every worker's folder, a raw file of 305 kB for each trial of a merged deck and one
for a single run (four with the configured three trials). The largest raw file, 296,967 bytes for
sg13g2_sdfbbp_1, was measured with ``tests/cases/method/raw_size.py`` (run raw-size-20261221T220227Z), and 2.6%
is added because the whole grid of sg13g2_dfrbp_1 reached that much above its corners in run
tt-20261221T215410Z. Every cache entry of that run took one 4 kB block, and a cell is charged as the 27,844 runs
whose records the committed library's sg13g2_sdfbbp_1 uses (run tt-20261222T233338Z) plus 257 folders.

A characterisation holds an exclusive lock on its build folder (``build/lock``, which names the process and
its command line), because two of them would share the worker folders and read each other's raw files. A
second one on the same folder is refused at once.

Records and cache
-----------------

The binary raw file is read with NumPy. Crossings are bracketed on the samples and solved with SciPy on the
linear interpolant. A run leaves a measurement record: the rising and falling crossings of every saved pin at
20%, 50% and 80% of VDD, the final levels, the levels at marked times, and the extremes and source charges
inside marked windows. Records are cached under the SHA-256 of the deck text expanded with every file that
it reads through ``.lib`` and ``.include`` (so ``cornerMOSlv.lib`` and the netlist), the CDL, the OSDI files,
``.spiceinit``, ngspice's version line, the record schema and the list of what the record keeps. An entry is
written to a temporary name and renamed. Decks hold no path of a worker, run id or date, so their keys stay
stable between runs. An entry that cannot be read, or that is not a whole record of the present schema with
every node, level, mark, window and current that its run probes, is counted, run again and overwritten. A
damaged entry counts once in a characterisation, however many trials or tasks read it.

Beside the record, an entry keeps the id of the run that measured it and that run's CPU seconds for it. The
trials of a merged deck share their process's CPU time evenly. A characterisation chooses its run id
(``CORNER-YYYYmmddTHHMMSSZ``, UTC) when it starts and gives it to every worker, local or on a cluster. Its
results keep that id as ``run_id`` and add ``measured_by``, the ngspice runs and CPU seconds of each run whose
records they use, with a record read twice counted once. Every constraint, pulse width and output edge entry
names its own measuring runs in the same way, and ``stats`` holds this run's own figures with their sum over
the measuring runs under ``measured``. A run that reads every record from the cache therefore makes no runs of
its own and names the runs that made them. The Liberty header comment and the criteria report name the
measuring runs with their runs. A study or check outside a characterisation names its records
``unnamed-YYYYmmddTHHMMSSZ``.

Stimulus
--------

An input edge is a straight ramp, centred on its 50% crossing. A slew s of the index becomes a full ramp of
s times the derate over the share of the swing between the slew thresholds of the edge's own direction, so
with the kit's header (20% and 80% both ways, ``slew_derate_from_library`` 1) a full ramp of s / 0.6. Delays
are measured between 50% crossings. An output slew is the time between the slew thresholds of its direction,
divided by the derate. The kit stage refuses a header whose input thresholds are not 50%, because every
stimulus edge is timed by its 50% crossing. PWL times are printed with seven significant digits, and with
more where a run is so long that seven would move an interval by more than 1% of its length (an 18.6 ps
edge near 1 ms).

The time unit tau is measured first for each cell at each corner: the clock-to-output delay (for a latch, the
gate-to-output delay) of the stored state rising, at the smallest slew and load. Leads, settling times and the
first brackets of searches are set in tau. At tt it ranges from 146.6 ps (sg13g2_dfrbpq_1) to 281.7 ps
(sg13g2_sdfbbp_1) in run tt-20261221T064746Z to tt-20261221T073851Z.

A corner's supply must lie within 0.35 V to 1.65 V and its temperature within -40 C to 125 C. The kit ships
Liberty from -40 C to 125 C and up to 1.65 V (``sg13g2_stdcell_fast_1p65V_m40C``), and 0.35 V is the lowest
supply of the sweep, where the flip-flops still capture. The model file itself states a largest drain-source
voltage of 1.5 V, which the kit's own 1.65 V corner passes.

Recovery, removal, setup and hold
---------------------------------

Each of these constraints is a constrained edge against the clock edge, and one bench builds all four. It
first stores a known state with a fast clock pulse, then prepares the pins, and then moves the constrained pin
with its slew and raises the clock with its slew, at an offset given by the constraint value in Liberty's
sign. The deck measures every output just before the first of the two edges, and a state other than the one
prepared is a stimulus error that reports the measured voltages.

============ ============================== =================================== =================================
constraint   value                          prepared state                      passes when every output ends at
============ ============================== =================================== =================================
recovery     t(CLK) minus t(RESET_B)        RESET_B asserted from time zero, or the stored 1 (Q at 1, Q_N at 0)
                                            D = 1 stored and RESET_B asserted
removal      t(RESET_B) minus t(CLK)        as for recovery                     the reset level (Q at 0, Q_N at 1)
setup        t(CLK) minus t(D)              the old level of D stored           the new level of D
hold         t(D) minus t(CLK)              the new level stored, D at the old  the old level of D
============ ============================== =================================== =================================

All times are taken at 50% of the swing. Hold stores the new level first, so that taking the old one at the
clock edge switches the outputs and gives a clock-to-output delay to judge. Setup and hold have a
rise_constraint (D rising) and a fall_constraint (D falling) each. Larger values pass for every constraint,
so one bisection serves all of them.

Every output of the constraint and pulse benches drives the smallest load of the delay template, read from
the kit's header (0.001 pF), because an output always drives one and the margin criterion depends on it.
Unloaded, the relaxed release-to-Q delay of sg13g2_dllrq_1 at entry (0, 0) was 72.0 ps, and loaded it is
77.7 ps in run tt-20261221T070910Z.

The relaxed release-to-Q delay of sg13g2_dllrq_1 at recovery entry (0, 0) also depends on how long the latch
has been open under reset, because net116, between XMN7 (gate qint) and XMN8 (gate RESET_B), floats while
RESET_B is low and charges only slowly. The bench opens GATE_N 995 ps before the release, which leaves net116 at
0.790 V and gives 77.82 ps, while a deck written from the CDL with the latch open from time zero starts it at
1.031 V and gives 79.35 ps. The simulator options, the data pin's history before the gate opens, the load, the
time of the release and the thresholds move that difference by at most 0.15 ps, and the deck from the CDL started
with net116 alone at the bench's 0.790 V gives 77.68 ps. The bench with GATE_N low from time zero gives 79.35 ps
and a margin of -20.54 ps instead of -0.45 ps, because near the boundary a second floating node, net92, also sets
the delay (93.50 ps in the bench against 87.06 ps in the other deck at -20.5 ps). Both figures are from
``tests/cases/review/relaxed_delay_latch.py`` (131 runs). The bench's history gives the larger, stricter value
here.

The state before a release depends on its history, so recovery, removal and the release of both asynchronous
pins are searched from two starting states, and each entry takes the worse of the two.

===================== ==========================================================================================
starting state        history before the release
===================== ==========================================================================================
from operating point  the pin asserted from time zero, the clock idle, no clock pulse before the release
from capture          a clock pulse stores the state opposite to the forced one, then the pin is asserted
===================== ==========================================================================================

Both starts place the edges under test at the same times, and the criteria report names the start that bound
each entry. The pulse width of an asynchronous pin keeps the capture, because a pulse must find the other
state to change.

The charge that differs sits on internal nodes that the reset leaves floating. In sg13g2_sdfbbp_1 these are
net7, between XMP9 (gate resetbb) and XMP10 (gate DbbTG) above the master node DbLatchM, which is pulled low
only through the PMOS XMP10 and so stops near its threshold, and net15 and net13, between the NMOS transistors
gated by CLKbb and DbLatchM below DbbTG and DbbLatch2, which are off at both ends while the clock is low and
the reset holds DbLatchM low. Just before the release of RESET_B (recovery in mode !SCE at the smallest
slews), net7 sits at 0.383 V after a capture and 0.189 V from the operating point, and net15 at -0.184 V and
0.000 V, the falling CLKbb having pumped it below ground. At an offset of 41.0 ps the deck from the operating
point fails and the one after a capture passes; started with net7 or net15 alone at its level after a capture,
the deck from the operating point passes too (``tests/cases/review/start_state_nodes.py``, 16 runs).

Neither start binds everywhere. In run tt-20261221T073851Z, RESET_B recovery of sg13g2_sdfbbp_1 at (0, 0) in mode
!SCE is 42.1 ps from the operating point and 37.0 ps after a capture under pass-fail, while its removal is
-41.8 ps and -36.7 ps, so the capture binds there. Over the 320 entries of recovery, removal and the release of
both pins in runs tt-20261221T064746Z to tt-20261221T073851Z, the operating point bound 161 under pass-fail and
147 under the margin criterion, and the two starts differ by up to 14.7 ps.

Setup and hold depend on the history of the cell as well, because nodes inside the latch that the related edge
closes float while it is open and keep a level set before it opened. In sg13g2_dlhrq_1 one is net89, between XMN5
(gate GATE_B) and XMN6 (gate qint_b), and in sg13g2_sdfbbp_1 net2, between XMP4 (gate SCD) and XMP5 (gate SCEb),
floats while SCD is high and SCE low. Each setup and hold entry is therefore taken from two histories, which place
the edges under test at the same times and store the same state.

============== ============================================= ==================================================
cell           first history                                 other history
============== ============================================= ==================================================
latch          the old level stored and held on D            the new level stored, and D back at the old level
               (old level stored)                            before the gate opens (new level stored)
flip-flop      D at the stored level as CLK falls after the  D at the other level as CLK falls, and at its
               store (master opened on the stored level)     level before the edge 10 tau later (master opened
                                                             on the other level)
scan flip-flop the store taken through the data pin under    the store taken through the other data pin, with
               test, or for SCE the one that it selects      SCE selecting it until 10 tau after the store
               before its edge (stored through D, for D)     pulse (stored through SCD, for D)
============== ============================================= ==================================================

The first history is searched in full. The other gets one run of each criterion at the larger values of the first
(for the tables of SCE, the larger over both selected levels), and is searched in full only where one of those
runs fails, so the table takes the worse of the two either way. The criteria report names the history that bound
each entry and counts the entries where the other was searched.

In runs tt-20261222T225047Z to tt-20261222T233338Z, which the committed library names, the other history passed
its two runs at every setup and hold entry of the three flip-flops (907 entries) and at every setup entry of the
latches. It was searched in full at 342 of the 348 hold entries of the latches and bound 336 of them, by up to
7.1 ps (hold of D falling of sg13g2_dlhrq_1 at (2.5074, 0.0186) ns, -270.6 ps against -277.7 ps). On
sg13g2_sdfbbp_1 it was searched at 158 of 787 entries, 139 of them of SCE rising, and bound 149, by up to 11.1 ps
(setup of SCE rising selecting 1 at (2.5074, 0.16) ns, 584.2 ps against 573.0 ps). ``tests/test_histories.py``
searches five hold entries of the latches and of SCE from the other history and compares them with the written
tables.

The margin criterion is stricter and is also judged on every output. For recovery, setup and hold each output's
clock-to-output delay may be at most 10% above its own delay at a relaxed offset (8 tau plus both ramps), and for
removal no output may leave its reset level by more than 10% of VDD. For a latch, recovery and setup take the delay
from the constrained edge, and hold takes the glitch limit of removal. The outputs differ: at tt, 1.2 V and the
smallest slews the relaxed delay of recovery was 176.0 ps on Q and 127.9 ps on Q_N in run tt-20261221T005954Z, and
Q_N reached its limit at the larger offset. The outputs that fail at the failing end of the final bracket are the
ones whose own boundary lies inside it, and the results file and the criteria report name them as the outputs that
bound the entry. The Liberty tables carry the margin values, the report prints pass-fail beside them, and the
header states both limits as the user attributes ``recoverfit_pushout_pct`` and ``recoverfit_glitch_pct``.

A margin boundary is only as good as the slope of its measure there. Every margin entry records the slope of
its measure across its final bracket (the delay of the output that fails at the failing end, in ps of delay a
ps of offset, or its excursion in mV a ps for the glitch criterion) and the move of its boundary for a 1% move
of the limit, estimated as 1% of the limit over that slope. For a pushout that is the move for a 1% change of
the relaxed delay. An entry whose estimate comes within half its accuracy bound is searched again with the
limit moved by 1%, which gives the move directly, and an entry whose move exceeds its accuracy bound is marked
ill-conditioned. The criterion and the written value are not changed. The criteria report prints the slope and
the move of every entry and counts the ill-conditioned entries of each table. Where the failing end has no
output edge the boundary lies where the output stops switching, and the estimate is zero. On sg13g2_dllrq_1
recovery at (0, 0) from the operating point, which binds that entry at -0.4 ps, the slope is 0.176 ps a ps, the
estimate 4.9 ps and the search with the moved limit 4.6 ps, within the 5 ps bound (run tt-20261221T191730Z,
``reports/criteria_sg13g2_dllrq_1_tt.md``). ``tests/test_latch.py::test_latch_recovery_move_for_a_moved_limit``
compares the estimate with the moved search on that entry and confirms the moved boundary with a run just inside
and one just outside it.

In runs tt-20261221T191720Z to tt-20261221T191739Z, 53 of the 800 margin entries are ill-conditioned. No
removal entry is, and of recovery only 18 of the 32 entries of SET_B of sg13g2_sdfbbp_1 (in both scan modes).
The others are entries of setup and hold on every cell, most of them at the largest slew of one pin. The worst three are setup of D falling of
sg13g2_sdfbbp_1 in mode !SCE at (1, 3) (15.2 ps for a 1% move against a bound of 2.5 ps), of SCD falling in mode SCE
at (0, 3) (15.5 ps against 3.3 ps) and of D falling in mode !SCE at (0, 2) (9.3 ps against 2.0 ps).

=============== ======== ======== ======== ======== ======== ========
kind            dfrbp_1  dfrbp_2  dfrbpq_1 dlhrq_1  dllrq_1  sdfbbp_1
=============== ======== ======== ======== ======== ======== ========
recovery        0 of 16  0 of 16  0 of 16  0 of 16  0 of 16  18 of 64
removal         0 of 16  0 of 16  0 of 16  0 of 16  0 of 16  0 of 64
setup           1 of 32  1 of 32  1 of 32  2 of 32  2 of 32  13 of 96
hold            6 of 32  6 of 32  3 of 32  0 of 32  0 of 32  0 of 96
=============== ======== ======== ======== ======== ======== ========

A search keeps a bracket with one passing and one failing end, and halves it until it is below a tenth of the
accuracy bound at its passing end (the larger of 5% of the value and 5 ps for recovery and removal, 2 ps for
setup and hold), never below 0.2 ps and never more than 24 times, and returns the passing end. A bracket that
24 halvings leave at or above that width ends the search with an error naming the entry, never with a result.
How the first bracket is found and how the margin search steps are described under Run cost. Both criteria
read the same runs where their offsets coincide. A direct search of one entry with no cache
(``recoverfit check-entry``) compares the written tables with a fresh run.

The entries of a table are searched as a wavefront from the smallest slews, each as soon as the entries above
and to the left of it are finished. An entry is predicted only from those entries and from the errors of
their own predictions, so the result does not depend on the number of workers or on the order in which their
tasks finish (``tests/test_predict.py::test_wavefront_does_not_depend_on_the_order_tasks_finish``).

The rise and fall capacitance of an input is the charge delivered by its source over the edge, divided by
VDD, with a ramp of 0.0966 ns and the other inputs held so that the outputs do not switch (D = 0 for CLK,
CLK = 0 for D, CLK = 0 and D = 0 for RESET_B). The capacitance attribute is the mean of the two.

Delay grid
----------

The output arcs (clock-to-output, clear, preset, and for a latch data-to-output) are tabled over the slews of the
kit's delay template and over the cell's own load index. The kit stage reads that index from the index_2 of the
cell's output timing tables in the kit's Liberty, reading no table value, and records it in ``build/kit.json``. A
cell whose tables disagree, or one of whose tables has no index_2, is refused in one line that names the cell and
the file. The kit indexes sg13g2_dfrbp_2 from 0.001 pF to 0.6 pF and the other five cells from 0.001 pF to 0.3 pF.
While one output's tables are measured, the cell's other output is left unloaded.
``[grid.added_loads]`` in ``configs/sg13g2.toml`` adds points to a cell's index where ``recoverfit grid`` finds
the table lookup at the centre of a grid cell more than 5% or 2 ps from an ngspice run there.

================= ============================================================= ==========================================
cell              loads (pF)                                                    study
================= ============================================================= ==========================================
sg13g2_dfrbp_1    0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18,    run tt-20261221T191720Z, 0 of 576 centres
                  0.3                                                           beyond the bound, worst 0.59 of it
sg13g2_dfrbp_2    0.001, 0.0122, 0.0234, 0.0468, 0.078, 0.1296, 0.216, 0.36,    run tt-20261221T191723Z, 0 of 576 centres
                  0.6                                                           beyond the bound, worst 0.65 of it
================= ============================================================= ==========================================

On the kit's points alone, 7 of the 432 centres of sg13g2_dfrbp_2 lay beyond the bound, all between 0.001 pF and
0.0468 pF, the worst the falling transition of Q_N at 8.0% (run tt-20261221T174344Z). With 0.0234 pF added, 5 of
504 did, by up to 5.5% between 0.001 pF and 0.0234 pF (run tt-20261221T174542Z). sg13g2_dfrbpq_1, sg13g2_sdfbbp_1
and the two latches carry the points of sg13g2_dfrbp_1 on the same kit index, and no study of their own was run.

The Liberty writer gives every distinct grid a template of its own (``recoverfit_delay_7x9``, with a number added
where two grids have the same size), and every table carries its own indices. Each output has max_capacitance at
its cell's largest load and max_transition at the largest slew, which is also the library's
default_max_transition. OpenSTA then reports a max slew violation where an output is loaded past its table, 6.02 ns
against 2.51 ns on Q of sg13g2_dfrbp_1 at 1.5 pF with the library of run tt-20261221T173605Z, and none without
these attributes (``tests/test_max_slew.py`` checks the same on a library of its own).

Constraint grid
---------------

A timing tool reads a constraint table bilinearly between its points. Against the constrained and the related
pin's slew the constraints are far from linear below about 0.5 ns, and where a constraint crosses zero its bound
is the absolute floor, so every constraint table has a grid of its own. ``[grid.constraint_index]`` of
``configs/sg13g2.toml`` gives each table its constrained pin's slews and its related pin's, each keeping the kit's
four points (0.0186, 0.51636, 1.263 and 2.5074 ns); a configured cell must name every table of its own and no
other, or it is refused before the first run in one line that names the key, and a cell not named there keeps the
kit's grid. The writer gives every distinct grid a template (``recoverfit_constraint_NxM``, numbered where two
grids share a size).

The grids were chosen by ``tests/cases/method/constraint_sweep.py`` (``reports/constraint_sweep.md``) from run
constraint-sweep-20261222T064758Z (19,394 runs), which searched each axis of every table at 13 slews with the
other axis at 0.0186 ns. From the smallest slew, each point is the furthest swept slew at which every swept margin
since the point before lies within 0.7 of its bound of the straight line between them. The bound at a swept slew
is the least that the table reaches along the other axis, where the margin is estimated as the sum of the two
sweeps less their shared point, so that an axis is held to the absolute floor wherever its table crosses zero
along the other. Where ``recoverfit constraint-grid`` then found the lookup beyond the bound, the interval took
every swept slew inside it, or its centre where none was swept inside: the constrained axis of recovery of
sg13g2_dllrq_1 from 0.0186 to 0.42 ns, and of sg13g2_sdfbbp_1 recovery of SET_B above 0.51636 ns in both modes
and hold of SCE rising up to 0.23 ns. The six cells have 3,460 entries, against 832 on the kit's points.

``recoverfit check-entry --slews CONSTRAINED RELATED`` searches a constraint between the points and compares it with
the written tables read bilinearly. At (0.0186, 0.2) ns the committed library reads -67.8 ps for removal of RESET_B
of sg13g2_dfrbp_1 against -65.1 ps searched, and 21.9 ps for hold of D falling of sg13g2_dlhrq_1 against 22.3 ps,
which the other history binds (``tests/test_constraint_between.py``). ``recoverfit constraint-grid`` searches every
table at the centre of every cell of its own grid, with the bench, starting states, histories and search of the
characterisation, and compares the margin with the bilinear lookup. On the committed library none of the 2,669 centres is beyond the bound: the
worst are 0.99 of it for recovery of SET_B of sg13g2_sdfbbp_1 at (0.9158, 0.29) ns, in both modes, and 0.98 for its
setup of D falling (``reports/constraint_grid_CELL_tt.md``). The latches and the scan flip-flop were studied from
both histories on the tables of runs tt-20261222T232150Z, tt-20261222T232742Z and tt-20261222T233338Z (4,776, 5,141
and 21,460 runs of the study). The reports of the three flip-flops are those of the study of the tables before the
other history (15,084 runs), whose setup and hold entries it left unchanged, and were not run again from both.
The study searches only the centres, not every point between the entries.

Minimum pulse width
-------------------

A pulse is a full-swing trapezoid, two ramps of the index slew joined by a flat top at the rail, and its width
is taken between its 50% crossings. The clock or gate is pulsed from either stored state with the data at the
other level, and an asynchronous pin after a capture of the state that it does not force, with the clock low
and high. The search bisects the flat top from zero upwards until the stored state no longer changes, and the
table takes the widest side state. Where a pulse with no flat top still changes the state, the entry is its full
ramp s / 0.6, marked slew-limited, because a narrower pulse would not reach the rail and the index would not
describe it.

A table is therefore the larger of the width that the cell needs and s / 0.6, with a kink where the two meet.
Between two points that straddle the kink, the linear lookup of a timing tool lies above both. With the kit's
points (0.0186, 0.51636, 1.263 and 2.5074 ns) every entry of sg13g2_dfrbp_1 at tt but the first was
slew-limited (run tt-20261221T173449Z), and the lookup at 0.1 ns lay 57 to 81 ps above a direct search there.

The index of every pulse width table is given in ``[grid] pulse_index_1`` of ``configs/sg13g2.toml``: the kit's
points with 0.05, 0.06, 0.075, 0.085, 0.105, 0.125 and 0.175 ns added, used for every cell at every corner. The
Liberty writer declares it as a template of its own (``recoverfit_mpw_11``, with the kit's variable), and a seed
corner whose pulse tables lie on another index is refused before the first run. The points were chosen by
``tests/cases/method/pulse_sweep.py`` (``reports/pulse_sweep.md``, run pulse-sweep-20261221T184245Z, 3,194
ngspice runs beside 2,818 records of run pulse-sweep-20261221T173638Z) from the widths of the six cells at tt and
of sg13g2_dfrbp_1 at ss_1p08, searched every 5 ps of slew from 0.025 to 0.25 ns and at 0.0186, 0.3, 0.4 and
0.51636 ns. At tt the pulses become slew-limited between 0.05 ns (the gate of sg13g2_dlhrq_1) and 0.105 ns
(RESET_B of sg13g2_sdfbbp_1), and at ss_1p08 those of sg13g2_dfrbp_1 between 0.115 and 0.16 ns. Each added point
is the largest swept slew after the one before at which the lookup of every table stays within 0.7 of the bound
(5% or 2 ps, whichever is larger), because each of the three widths that it compares is itself searched only to a
tenth of the bound. The points first chosen from sg13g2_dfrbp_1 alone (0.07, 0.08, 0.105, 0.125 and 0.175 ns)
left the first interval too wide for the faster cells. At 0.0443 ns the lookup lay 2.11 bounds above the search
for the high pulse of sg13g2_dfrbpq_1 (run tt-20261221T183450Z), 3.26 for the gate of sg13g2_dlhrq_1 (run
tt-20261221T183738Z) and 2.30 for the gate of sg13g2_dllrq_1 (run tt-20261221T183638Z). Only sg13g2_dfrbp_1 was
swept at ss_1p08, and the slew where a pulse becomes slew-limited grows with tau at a slower corner.

``recoverfit check-entry --slew NS`` (``make check-entry SLEW=NS``, with ``PIN`` for an asynchronous pin)
searches every side state at a slew between the points with no cache and compares the widest with the written
table interpolated linearly there. At 0.1 ns, against the library of run tt-20261221T173449Z on the kit's points
and of run tt-20261221T191720Z on the index above:

================== ========== ============= ============ ============= ============
table              direct run table before  error before table after   error after
                   (ps)       (ps)          (ps)         (ps)          (ps)
================== ========== ============= ============ ============= ============
CLK high           166.7      231.4         +64.7        166.7         0.0
CLK low            166.7      247.4         +80.7        166.7         0.0
RESET_B low        166.7      223.5         +56.8        169.1         +2.4
================== ========== ============= ============ ============= ============

Every direct run at 0.1 ns was slew-limited, and the bound there is 8.3 ps. ``recoverfit pulse-grid`` searches
every side state of each pulse at the midpoint of every interval of the index and compares the widest with the
lookup (``build/reports/pulse_grid_CELL_CORNER.md``). On the kit's points 3 of the 9 midpoints of sg13g2_dfrbp_1
at tt lay beyond the bound in run tt-20261221T173449Z, all at 0.2675 ns (up to 2.17 bounds, CLK low). On the
index above none lies beyond it (``reports/pulse_grid_CELL_tt.md`` and
``reports/pulse_grid_sg13g2_dfrbp_1_ss_1p08.md``):

================= ======== ========================= ========= ============ ===============
cell              corner   run                       midpoints beyond bound worst, in bounds
================= ======== ========================= ========= ============ ===============
sg13g2_dfrbp_1    tt       tt-20261221T191720Z       30        0            0.42
sg13g2_dfrbp_2    tt       tt-20261221T191723Z       30        0            0.42
sg13g2_dfrbpq_1   tt       tt-20261221T191725Z       30        0            0.51
sg13g2_sdfbbp_1   tt       tt-20261221T191739Z       40        0            0.43
sg13g2_dlhrq_1    tt       tt-20261221T191728Z       20        0            0.35
sg13g2_dllrq_1    tt       tt-20261221T191730Z       20        0            0.34
sg13g2_dfrbp_1    ss_1p08  ss_1p08-20261221T192601Z  30        0            0.50
================= ======== ========================= ========= ============ ===============

The run at ss_1p08 was seeded from tt results of the same index. The pulse searches of the six cells at tt took 1,300 runs on
this index (runs tt-20261221T191720Z to tt-20261221T191739Z) against 824 on the points first chosen (runs
tt-20261221T185112Z to tt-20261221T185338Z), and those of sg13g2_dfrbp_1 241 against 85 on the kit's points.

Run cost
--------

A characterisation is paid for in ngspice runs, and most of them are spent in the searches of the constraint
tables. Four measures cut that cost, and each can be turned off in the ``[cost]`` table of
``configs/sg13g2.toml`` for a measurement. None changes the stop rule of a search.

============================= =================================================================================
measure                       what it does
============================= =================================================================================
predicted first trials        a search starts with one trial at a predicted value and one a step beyond it on
                              the side that its outcome points to, the step doubling until the outcome changes
secant step                   the margin search of the pushout criterion steps by regula falsi (Illinois) on a
                              continuous measure instead of halving
trials to one process         up to three trials of one entry run in one ngspice process
pruned side states            at a seeded corner, a side state that the seed shows cannot bind gets one run of
                              each criterion instead of a search
============================= =================================================================================

Predictions. The first entry of a cold table starts from plus and minus 8 tau plus both ramps around zero.
Every other entry, and at a seeded corner the first too, is predicted as below. A second side state of an
entry is predicted from the first one, searched just before it.

======================= =========================================================================================
method                  prediction
======================= =========================================================================================
side                    the first side state's value plus the difference between the two at the nearest finished
                        entry, or with no difference where none is finished
neighbours              v(r, c-1) + v(r-1, c) - v(r-1, c-1), once the three entries towards the smallest slews are
                        finished
row, column             extrapolated along one slew axis through the last two finished entries, linear in the
                        square root of the slew
row, column, one point  the one finished entry before it on that axis
seed                    the entry at the smallest slews: the seed's v0 times the ratio of the two corners' tau
seed, neighbours        as neighbours, plus the seed's own v(r, c) - v(r, c-1) - v(r-1, c) + v(r-1, c-1)
seed, row, column       the entry before it on the first row or column plus the seed's step to this entry, scaled
                        by this corner's step over the seed's between the two entries before
seed, row, column, one  the same with the step scaled by the ratio of tau, where only one entry is before it
point
======================= =========================================================================================

The seed's slew part was first carried unscaled, as the plan gave it (v0 scaled by tau plus the seed's v - v0).
At ss_1p08 seeded from tt it missed the entries of sg13g2_dfrbp_1 by 54 ps at the median and by up to 180 ps
(run ss_1p08-20261221T140123Z, 16.49 runs an entry), because the slew part grew by about a third with tau there.
Over the 120 side-state entries of that run other than v0, the seed's mixed difference added to the neighbours
missed by 1.6 ps at the median (3.2 ps without it), the seed's step scaled by this corner's own by 1.9 ps, and
the step scaled by tau by 11 ps where only one entry is known (34 ps unscaled).

The step of the first bracket is twice the median error of the earlier predictions of the same method and side
state in the table, never less than the stop width, and the larger of the accuracy bound and tau / 4 before any
error is known. The step doubles until the bracket straddles, at most four times beyond the cold margin. The
square root of the slew was chosen on the tables of sg13g2_dfrbp_1 in run tt-20261221T123140Z: extrapolated from
the two entries before it along the first row or column of each of its six tables, an entry was missed by 21 ps to
122 ps linear in the slew and by 2 ps to 29 ps linear in its square root. The margin search starts from a trial at
the pass-fail value plus the predicted distance between the two criteria, a fifth of that distance a step and
never below the pass-fail value. Without a prediction it steps upwards from the pass-fail result.

Secant step. The pushout measure of a trial is the largest logarithm of an output's delay over its limit,
which is negative where every output meets the criterion and has the same root as the delay minus the limit.
The logarithm keeps the large delay of a trial near the metastable pass-fail boundary from holding the secant
step at the far end of the bracket. Each step aims a third of a stop width past the regula falsi estimate,
towards the end that did not move last, so that a good estimate closes the bracket from both sides. An end
kept twice in a row has its measure halved (Illinois), a trial whose outputs do not all switch has no measure
and the step halves, and so does a step after two that have not halved the bracket. A measure whose sign
contradicts its own pass or fail, or a passing trial below a failing one, ends the search with an error. A
measure that is flat near its root (a cubic, or a pushout that hardly moves on the passing side) can hold each
step to a third of a stop width, so a bracket that 24 secant steps leave open is closed by plain halving, which
has its own limit of 24 halvings. The glitch criterion of removal keeps halving, because the excursion is flat
on both sides of a narrow step.

Several trials in one process. The relaxed run of an entry and its first trial (or the two ends of a cold
bracket) run in one ngspice process, and so do the runs of a pruned side state at the binding values. The one-trial
decks are merged when they differ only in their title, their PWL sources and their ``.tran`` line. The merged
deck's control block sets, for each trial, every source that any trial alters (``alter @vname[pwl]``), runs
``tran``, writes the trial's raw file and echoes a marker. A trial is read and cached under the key of its
own one-trial deck as soon as its marker appears, and a trial without its marker or whose raw file stops
before its own tstop is run again alone, where its own exit status decides.

Pruning. A seeded characterisation reads the seed's results of every side state of an entry. Where one side
state binds the entry under both criteria and lies above every other by more than one accuracy bound, only
that side state is searched, and each other one gets one run at the found pass-fail value and one at the found
margin value (with its relaxed run, all in one process), which must pass. A side state that fails is searched
in full and marked as fallen back. A pruned side state carries its lead over the binding one forward in the
results, so that the next seeded corner can prune it again. The criteria report counts pruned and fallen back
side states.

A cluster. ``--scheduler ADDRESS`` runs the same tasks on a dask.distributed scheduler through its client's
concurrent.futures executor. Every run there gets a folder of its own, named by its cache key and removed
once its record is written, because a dask worker runs several tasks at once in threads. For the same
reason the CPU time of a run is that of its own ngspice process, taken when it is reaped (``os.wait4``), and
not the process's total of its children, which on a worker counts the runs of the other threads as well. Each
worker computes the tool part of the cache key (ngspice's version line, the digests of the kit's OSDI files,
``.spiceinit`` and CDL) itself, and the client refuses a worker whose part differs from its own.

Measurements. Every figure below counts the runs of a constraint entry as the criteria reports do, both
criteria summed over the side states, with the relaxed run in the margin criterion. CPU hours are the CPU time
of the ngspice processes of a characterisation, measured while other characterisations and tests ran on the
same eight-core machine, so they run high. The run before this step is tt-20261221T064746Z to
tt-20261221T073851Z.

========================================== ========================= ========================= ===============
figure                                     before this step          with the four measures    goal
========================================== ========================= ========================= ===============
runs per constraint entry, cold at tt,     24.65                     16.40                     at most 13
all six cells
runs per constraint entry, seeded from tt  not built                 13.71 (five cells)        at most 7
at ss_1p08, all six cells
CPU hours, six cells at tt, cold           5.05 (21,608 runs)        3.75 (14,780 runs)        at most 2.4
CPU hours, six cells at ss_1p08, seeded    not built                 1.50 (five cells)         at most 1.2
entries of the tt library beyond a tenth                             14 of 5,310               none
of their bound from the new run
========================================== ========================= ========================= ===============

The cold run with all four measures is tt-20261221T131544Z to tt-20261221T142022Z, four workers, 74 minutes of
characterisation. The 14 entries that moved by more than a tenth of their bound moved by at most 2.42 tenths
(setup of D falling of sg13g2_dfrbpq_1 at (1, 3), 7.0 ps against 6.6 ps), which two searches that each end within
a tenth of the boundary can do (``reports/compare_tt.md``, made by ``recoverfit compare``). Every delay,
transition and pulse width is unchanged, because their decks and searches are.

The seeded run is ss_1p08-20261221T141235Z to ss_1p08-20261221T143310Z, seeded from that cold run: 7,358 runs in
6,940 processes for the flip-flops sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dfrbpq_1 and the two latches, against
15.20 runs an entry and 1.67 CPU hours for the same five cells cold. Pruning acted on two side states (recovery of
sg13g2_dlhrq_1 at (3, 1) and (3, 3), from capture), and none fell back. The scan flip-flop's seeded run finished
all 384 of its searches and then stopped, because its clock-to-output deck in mode SCE at a clock slew of 2.5074
ns ended with "timestep too small" at ss_1p08, so it has no figure here.

Each measure alone was run on sg13g2_dfrbp_1 and sg13g2_dllrq_1, a flip-flop and a latch with both starting
states, and trials and pruning alone on sg13g2_dfrbp_1 only, for want of machine time. The other measures
were off in each run.

=========================================== ================== ======================================================
run                                         runs per entry     run ids
=========================================== ================== ======================================================
before this step, the two cells             22.98              tt-20261221T064746Z, tt-20261221T070910Z
predicted first trials alone                15.96              tt-20261221T132815Z, tt-20261221T134035Z
secant step alone                           22.91              tt-20261221T133216Z, tt-20261221T134542Z
all four (cold, so pruning does not act)    15.24              tt-20261221T131544Z, tt-20261221T134520Z
trials alone, sg13g2_dfrbp_1                21.35              tt-20261221T140233Z (2,259 runs in 2,161 processes)
pruning alone, seeded at ss_1p08,           21.94              ss_1p08-20261221T140252Z (no side state pruned)
sg13g2_dfrbp_1
=========================================== ================== ======================================================

The predicted first trials give most of the gain. The secant step gains nothing alone, and 0.7 runs an entry on
top of the predictions (15.24 against 15.96). Without a predicted margin its bracket starts at the pass-fail
boundary, where a nearly metastable trial has a delay far beyond the limit, and the step then lands near the other
end. Trials to one process group only the relaxed run with the first trial, so they save the start-up of about one
run in twenty: 2,259 runs in 2,161 processes alone on sg13g2_dfrbp_1, and 14,780 runs in 13,965 processes with all
four on the six cells. Pruning did not act on sg13g2_dfrbp_1, whose two starting states lie within one accuracy
bound of each other at the seed. All four measures are kept, because none makes a result worse and each saves some
runs or start-ups.

With chgtol at 1e-16 C, the searches with the limit moved that check the conditioning of a margin and the pulse
width index of 11 points, a run of the six cells at tt with an empty cache (runs tt-20261221T192650Z to
tt-20261221T200951Z, six workers, while CI ran on the other two cores) made 16,570 runs in 15,755 processes, 17.54
runs a constraint entry, at 1.00 CPU s a run, 4.61 CPU hours in all. Its library equals table for table the
one of runs tt-20261221T191720Z to tt-20261221T191739Z, which took every record from the cache of earlier runs of
the same decks.

Once each record named the run that measured it (record schema 3), the six cells were run again with an empty cache
(runs tt-20261221T220205Z to tt-20261221T221941Z, five workers beside the tests of other work). They made the same
16,570 runs in 15,755 processes in 38.4 minutes, at 0.67 CPU s a run, 3.06 CPU hours in all, and their library
equals that of runs tt-20261221T191720Z to tt-20261221T191739Z at every one of its 5,429 timing entries
(``recoverfit compare``). CPU time depends on the machine's load, so the two cold runs differ by a third. These
runs were all on the kit's constraint grid, 832 entries.

On each table's own constraint grid (Constraint grid above), 3,460 entries, and with the other history of setup and
hold, the committed library uses the records of 59,382 runs, 16.60 runs a constraint entry, at 0.72 CPU s a run,
11.79 CPU hours in all (runs tt-20261222T225047Z to tt-20261222T233338Z, which its header names, on seven workers
with an empty cache). The first history of sg13g2_dfrbp_1 and part of sg13g2_dfrbp_2 came from a run of the same
decks that was stopped when the other history was added. The other history's two runs add about 3 runs to every
setup and hold entry, and a full search where they fail. sg13g2_sdfbbp_1 took 73.5 minutes and 7.23 CPU hours, at
0.93 CPU s a run, beside a study on two more workers. Before the other history, the same grids took 47,950 runs,
13.29 runs a constraint entry and 8.58 CPU hours (runs tt-20261222T155926Z to tt-20261222T185603Z). An entry took
fewer runs than the 17.54 on the kit's grid, where the neighbours from which its first trials are predicted lay
further apart; no run separated that cause from others.

The cost of one run was measured with ``tests/cases/method/run_cost.py`` (``reports/run_cost_sg13g2_dfrbp_1.md``,
run run-cost-20261221T142730Z, taken while other characterisations ran). Start-up, a bare operating point of
the netlist and models, costs 0.39 CPU s of the 0.80 to 0.84 CPU s of one recovery trial at 1.2 V. Three
trials cost 1.95 CPU s in one process against 2.47 CPU s in three. One recovery entry of sg13g2_dfrbp_1,
searched at 1.2 V and then at 0.6 V and 0.35 V each seeded from the supply above, cost 0.87, 0.84 and 0.71
CPU s a run (39, 33 and 35 runs with the tau search, start-up 0.43, 0.38 and 0.39 CPU s), so the cost of a
run stays about flat down the supplies, where every deck is laid out in units of tau.

Listed misses
-------------

A test case that fails stays in the suite as an expected failure that carries its measured values, and
``make test`` lists it on every run (pytest ``-rxX``). Each also stands in ``signoff/pending`` as a
``recoverfit-miss`` row, which CI prints. The values below are the ones the test measures, which its runs
repeat exactly.

============================================= ============================================ ============================
test                                          case                                         measured
============================================= ============================================ ============================
``tests/test_latch.py::test_latch_signs``     sg13g2_dlhrq_1 hold of D rising, entry       kit +4.6 ps, search -10.6 ps
                                              (0, 3): the kit's entry lies within a few    (pass-fail) and -7.2 ps
                                              ps of zero, and the search on the other side (glitch)
``tests/test_search.py``                      ``test_secant_on_a_steep_measure``: a        9 secant trials against 8
                                              measure that steepens sharply towards the    halvings, and 8 against 7
                                              failing end, 2 ps / (v - 50 ps) - 0.2 on 51
                                              to 150 ps and an exponential of 20 ps scale
                                              on 90 to 150 ps
============================================= ============================================ ============================

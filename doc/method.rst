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
pins, loads the outputs and runs ``.tran``. The options are ``method=gear reltol=1e-4 trtol=1``. The gear
method avoids a "timestep too small" stop at the largest clock slew, and the tighter reltol and trtol place
enough points on each edge for crossings within about 1 ps at the smallest slew. The deck
``tests/cases/method/timestep.sp`` gave a clock-to-Q of 181.0 ps and a Q slew of 19.5 ps at tt, 1.2 V,
against 181.2 ps and 18.6 ps with a fixed 1 ps step and the gear method alone. The
largest step is a two-hundredth of the run unless a bench sets it. signoff's configuration gives the same options
in its ``[spice]`` table.

The ``.control`` block sets ``num_threads=1``, because ngspice starts two OpenMP threads whatever
``OMP_NUM_THREADS`` says. Each worker owns a folder ``build/runs/wNN`` with the kit's ``.spiceinit``, and
every run has ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` in its environment. ngspice runs as
``ngspice -b -r run.raw deck.sp``. A non-zero exit, a raw file that is cut or garbled, a missing vector or a
run that stops before its end raises an error that names the deck, and no value is kept.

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
stable between runs. An entry that cannot be read, or that is not a whole record of the present schema, is
counted, run again and overwritten.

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

The margin criterion is stricter and is also judged on every output. For recovery, setup and hold each
output's clock-to-output delay may be at most 10% above its own delay at a relaxed offset (8 tau plus both
ramps), and for removal no output may leave its reset level by more than 10% of VDD. The outputs differ: at
tt, 1.2 V and the smallest slews the relaxed delay of recovery was 176.0 ps on Q and 127.9 ps on Q_N in run
tt-20261221T005954Z, and Q_N reached its limit at the larger offset. The outputs that fail at the failing end
of the final bracket are the ones whose own boundary lies inside it, and the results file and the criteria
report name them as the outputs that bound the entry. The Liberty tables carry the margin values, the report
prints pass-fail beside them, and the header states both limits as the user attributes
``recoverfit_pushout_pct`` and ``recoverfit_glitch_pct``.

A search keeps a bracket with one passing and one failing end. The first entry of a table starts from plus
and minus 8 tau plus both ramps. Every other entry starts from the finished entry before it, plus and minus
the larger of its accuracy bound and tau / 4, and the margin doubles until the bracket straddles, at most four
times. The search then halves until the bracket is below a tenth of the accuracy bound at its passing end
(the larger of 5% of the value and 5 ps for recovery and removal, 2 ps for setup and hold), and returns the
passing end. The margin search starts from the pass-fail bracket and steps upwards, because its boundary lies
on the passing side of the pass-fail one. Both criteria read the same runs where their offsets coincide. A
direct search of one entry with no cache (``recoverfit check-entry``) compares the written tables with a
fresh run.

The entries are searched column by column in a fixed order, so the result does not depend on the number of
workers.

Minimum pulse width
-------------------

A pulse is a full-swing trapezoid: two ramps of the index slew, each by the thresholds of its own direction,
joined by a flat top at the rail. Its width is taken between its 50% crossings, and the search bisects that
width from the pulse with no flat top upwards, until the stored state changes on every output. A pulse with no
flat top that still changes the state is written as slew-limited, and its width is then the full ramp
(s / 0.6 with the kit's thresholds). A pulse that never reaches the rail is never tried, because its result
would follow the input switching threshold rather than time.

============ =========== ========================================================== =======================
pin          pulse       side states                                                Liberty
============ =========== ========================================================== =======================
CLK          high        0 stored and D at 1, 1 stored and D at 0                   rise_constraint
CLK          low         as for high, with the clock high before the pulse          fall_constraint
RESET_B      low         1 stored, D at 1, with CLK low and with CLK high           fall_constraint
============ =========== ========================================================== =======================

The written width is the widest of the side states, and the report prints every side. The clock level matters
for RESET_B: at tt, 1.2 V and 0.0186 ns the pulse that clears sg13g2_dfrbp_1 was 89.3 ps wide with CLK low and
98.1 ps with CLK high in run tt-20261221T024654Z. Each table is a min_pulse_width group on the pin itself, on the kit's
one-axis ``mpw_CONSTRAINT_4x4`` template.

Latches
-------

A latch's constraints are related to the edge that closes its gate: GATE falling for sg13g2_dlhrq_1
(recovery_falling, removal_falling, setup_falling and hold_falling) and GATE_N rising for sg13g2_dllrq_1
(the same kinds, rising). The bench is the one of the flip-flops with the gate in place of the clock. A fast
pulse of the gate stores the data, and the gate is opened again before the two edges under test.

============ ========================================================== ===================================
constraint   stimulus                                                   margin criterion
============ ========================================================== ===================================
recovery     gate open, D = 1, RESET_B asserted, then released before   release-to-Q at most 10% above its
             the gate closes                                            delay at the relaxed offset
removal      as for recovery, released after the gate closes            Q never 10% of VDD from the reset
                                                                        level
setup        gate open with D at the old level, D moves before the      D-to-Q at most 10% above its
             gate closes                                                relaxed delay
hold         as for setup, D moves after the gate closes                Q never 10% of VDD from the old
                                                                        level
============ ========================================================== ===================================

The output of an open latch follows the constrained edge itself, so the pushout of recovery and setup is
measured from that edge and not from the closing one. Hold takes the glitch criterion, because the open latch
already shows the old level when the gate closes and no output edge follows it. Pass-fail is the output's
final level, as for the flip-flops.

The gate's minimum pulse width is its open pulse (high on GATE, low on GATE_N) from either stored value, with D
at the other level. The pulse width of RESET_B is taken with the gate closed after storing a 1.

The output arcs are the opening edge of the gate (rising_edge for GATE, falling_edge for GATE_N), D to Q
through the open latch (combinational, positive_unate), the clear from RESET_B, and Q rising when RESET_B is
released with the latch open and D high. The clear is measured with the gate closed after storing a 1 and with
the gate open and D = 1, and the slower of the two is written. The release is the path that the recovery of a
latch measures, and a timed path through an open latch needs it. It is written as the kit's sg13g2_dllrq_1
writes it, timing_type preset with a positive_unate sense, because Liberty has no timing type for the release
of a clear. Compared by arc name only, the kit's sg13g2_dlhrq_1 lacks this arc (signoff notes it as left out
of a library without it), and no other arc of either latch differs from the kit's.

The scan flip-flop
------------------

sg13g2_sdfbbp_1 takes D while SCE is low and SCD while SCE is high, and has a clear (RESET_B) and a preset
(SET_B). Each of its constraints is searched in the scan mode that the table names, with SCE held at that
mode's level and the data pin of the other mode held opposite to the one that matters, so that taking the
wrong pin would fail the entry.

================================== ============== ===================================================== ==========================
constraint                         when           data                                                  Liberty
================================== ============== ===================================================== ==========================
recovery and removal of RESET_B    !SCE and SCE   the active pin at 1, the other at 0                   one group per mode, with
                                                                                                         when and sdf_cond
recovery and removal of SET_B      !SCE and SCE   the active pin at 0, the other at 1                   as above
setup and hold of D                !SCE           SCD opposite to the level that a pass stores          when "!SCE"
setup and hold of SCD              SCE            D opposite to the level that a pass stores            when "SCE"
setup and hold of SCE              both sides     the pin that SCE selects at the level under test,     no when
                                                  the other at its opposite
non_seq_setup and non_seq_hold of  (clock idle)   held                                                  related_pin RESET_B
SET_B to RESET_B
================================== ============== ===================================================== ==========================

An edge of SCE changes which pin is stored, so its setup and hold are searched with the newly selected pin at 1
and at 0, and the larger value of each entry is written. The release of SET_B and RESET_B together starts from
both asserted, where Q is 1 and Q_N is 0 as clear_preset_var1 (H) and clear_preset_var2 (L) of the ff group
state (a run in that state confirms it, ``tests/test_scan.py``). The pin released last decides the stored
state. non_seq_setup is the time by which SET_B must be released before RESET_B for the clear to win (every
output ends at Q = 0, Q_N = 1), and non_seq_hold the time by which it must be released after RESET_B for the
preset to win (Q = 1, Q_N = 0). Pass-fail is the only criterion of these two tables.

The minimum pulse widths of SET_B are taken like those of RESET_B, after storing a 0 with D at 0, with CLK low
and with CLK high. Clock-to-output is measured in both modes, with SCD in place of D when SCE is high. Where
the two differ by more than the accuracy bound anywhere, each mode gets its own rising_edge group with when and
sdf_cond; otherwise one group holds the slower of the two at every entry, and the report gives the largest
difference. The clear and preset arcs of both outputs are the slower of CLK high and CLK low, and of the two
modes.

Clock-to-output and clear arcs
------------------------------

One run per grid point and output holds every edge that the output needs. After a reset and its release, two
clock edges capture 1 and then 0 (Q rising and falling, the rising_edge arc), RESET_B is asserted with CLK
high, and, after a further capture of 1, with CLK low. The clear arc of Q and the preset arc of Q_N take the
slower of the two clock levels at each point, delay and slew each. Only the measured output is loaded. The
edges are spaced by the ramp, 20 tau and three times the estimated output time, and a missing crossing within
its window is an error.

The delay grid is the kit's 7 by 7 grid with 0.0066 and 0.0122 pF added to the load index. ``recoverfit grid``
runs the centre of every grid cell and compares it with the table lookup. On the kit's points alone (run
tt-20261220T183508Z), the falling transition of Q_N missed the bound of 5% or 2 ps between 0.001 and
0.0234 pF by up to 7.6%.
``reports/grid_sg13g2_dfrbp_1_tt.md`` gives the result on the present grid.

Pin capacitance
---------------

The rise and fall capacitance of an input is the charge delivered by its source over the edge, divided by
VDD, with a ramp of 0.0966 ns and the other inputs held so that the outputs do not switch (D = 0 for CLK,
CLK = 0 for D, CLK = 0 and D = 0 for RESET_B). The capacitance attribute is the mean of the two.

Listed misses
-------------

A test case that fails stays in the suite as an expected failure that carries its measured values, and
``make test`` lists it on every run (pytest ``-rxX``). Each also stands in ``signoff/pending`` as a
``recoverfit-miss`` row, which CI prints. The values below are the ones the test measures, which its runs
repeat exactly.

============================================= ============================================ ============================
test                                          case                                         measured
============================================= ============================================ ============================
``tests/test_latch.py::test_latch_signs``     sg13g2_dlhrq_1 hold of D rising, entry       kit +4.6 ps, search -10.2 ps
                                              (0, 3): the kit's entry lies within a few    (pass-fail) and -7.1 ps
                                              ps of zero, and the search on the other side (glitch)
============================================= ============================================ ============================

Characterisation
================

clock-wear characterises each cell of the release in ngspice, from a netlist that Magic extracts from
the kit's layout, with the kit's combined device models. The tables are written into one Liberty file
per corner, whose header is read from the kit's Liberty of the same corner or, at 125 C, of the nearest
shipped corner. The six cells of release 1 (nor2_1, a21oi_2, o211ai_1, mux2i_1, xnor2_1 and clkinv_8,
all with the prefix sky130_fd_sc_hd\_\_) are built fresh at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Grid indices and header
     - Judged by
   * - tt_025C_1v80
     - 25 C
     - kit tt_025C_1v80
     - signoff's reference and arcs checks
   * - tt_100C_1v80
     - 100 C
     - kit tt_100C_1v80
     - signoff's reference and arcs checks
   * - tt_125C_1v80
     - 125 C
     - kit tt_100C_1v80, with the operating conditions and nom_temperature of 125 C
     - signoff's arcs check only, because the kit ships no 125 C library

A corner's name states its process, temperature and supply (tt_025C_1v80 is tt, 25 C and 1.80 V), and a
corner whose keys give other values is refused. An aged corner's name must agree with its base corner in
the same way. Every states, tables and aged tables file records the corner name, process, supply and
temperature that it was made at. A step that reads such a file refuses it when the configuration of that
corner differs, because a library would otherwise carry a ``nom_temperature`` that its tables were not
simulated at. The values are compared as numbers, so 25 and 25.0 are the same temperature.

Steps
-----

Every step reads files under ``build/`` and writes files there, so that any step can be run again alone
with ``python -m clockwear STEP``. The Makefile holds the order. Every TOML file that the tool reads
(clockwear.toml, the use profiles and the ageing cards) refuses an unknown key at any level, a missing
key, a value of the wrong type and a value outside its range, with an error that names the file, the
table and the key. A misspelt key would otherwise fall back to a default and give wrong numbers with
exit code 0. In a probe of the tool at the review of issues 9, 14 and 17, ``card`` for ``cards`` in
``[ageing]`` left every shift at 0 mV.

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
   * - extract
     - kit ``.mag`` layout, kit magicrc, kit SPICE netlist
     - ``netlists/CORNER/CELL.spice`` for every corner
   * - models
     - extracted netlists, kit model library
     - ``models/``: the model subset that every deck loads, and ``subset.json``
   * - states
     - extracted netlist
     - ``states/CORNER/CELL.json``: node voltages, Vgs and threshold of every device, and leakage, for every
       input vector
   * - arcs
     - states, kit Verilog models and primitives
     - ``arcs/CELL.json``: function, timing groups with their side states, and the quiet states of each
       input
   * - equivalence
     - netlists, arcs, kit table indices, kit model library and the subset
     - ``reports/model_subset.csv`` and ``model_subset_summary.csv``
   * - characterise
     - netlist, arcs, kit table indices
     - ``tables/CORNER/CELL.json``: delay, slew, energy, pin capacitance, leakage and the probe log, with
       the tables of each side state beside the slowest
   * - write
     - tables, kit Liberty header, kit LEF
     - ``lib/CORNER/sky130_fd_sc_hd__CORNER.lib``
   * - verilog
     - kit Verilog models and primitives, tables of tt_025C_1v80
     - ``verilog/sky130_fd_sc_hd.v``
   * - report
     - signoff's ``report.json`` and ``reference.CORNER.csv``, tables
     - ``reports/kit_medians.csv``, ``kit_classes.csv``, ``kit_histograms.csv`` and
       ``kit_errors_CORNER.png``
   * - difference, calculate, validate
     - tables, states, shifts, ``tests/cases/unseen_shifts.toml``
     - shift runs, aged tables and the unseen-shift reports (doc/calculator.rst)

Extraction
----------

Magic reads the kit's ``.mag`` view with the kit's magicrc and extracts it with ``ext2spice lvs`` and then
``ext2spice cthresh 0``, so that every coupling capacitance is kept and no resistance is extracted. The
port order of the ``.subckt`` line is set to that of the kit's SPICE subcircuit. The devices of the
extracted netlist are compared with the kit's netlist by model, width, length, gate net, channel nets and
bulk net. Any difference is an error, and the cell is not written. Device names keep Magic's numbering,
which differs from the kit's. Magic writes the capacitors in another order on every run, so they are
sorted by their nets and numbered afresh, and the same layout always gives the same netlist and the same
cache keys.

The extracted netlist is the one that signoff simulates, because ``signoff/sky130hd.toml`` names it with
``netlist = "build/netlists/{corner}/{cell}.spice"``.

States and arcs
---------------

One deck per corner runs an operating point for every input vector of every cell. Inputs are the ports
that drive only gates, and outputs are the ports on a channel. An output must lie within 10% of a rail in
every vector, or the step fails. The leakage of a vector is the power delivered by the VPWR and VPB
sources at the operating point.

The truth table gives each output's function as a minimal sum of products. For each input and each side
state that makes the output depend on it, an arc is formed with its sense, and arcs of one related pin
and one sense form one timing group. A pin whose output follows it in some side states and opposes it in
others (xnor2_1 A and B, mux2i_1 S) gets a positive_unate and a negative_unate group. The side states in
which an input toggles and the output holds are the input's quiet states. The truth table is compared
with the kit's functional Verilog model, compiled by Icarus Verilog together with the kit's
``primitives.v`` and simulated over every vector, and the senses with the paths of the model's specify
blocks. A mismatch is an error.

.. list-table::
   :header-rows: 1

   * - Cell
     - Timing groups
     - Side states of the groups
     - Quiet states
   * - nor2_1
     - A, B negative
     - one each
     - A and B, one each
   * - a21oi_2
     - A1, A2, B1 negative
     - 1, 1, 3
     - A1 3, A2 3, B1 1
   * - o211ai_1
     - A1, A2, B1, C1 negative
     - 1, 1, 3, 3
     - A1 7, A2 7, B1 5, C1 5
   * - mux2i_1
     - A0, A1 negative, S negative and positive
     - 2, 2, 1, 1
     - A0 2, A1 2, S 2
   * - xnor2_1
     - A, B negative and positive
     - one each
     - none
   * - clkinv_8
     - A negative
     - one
     - none

Leakage
-------

The leakage of an input state is the power that the VPWR and VPB sources deliver at its operating point.
Every deck sets the junction conductance gmin to 1e-18 S (``[measure] gmin``), and
``signoff/sky130hd.toml`` gives signoff's simulations the same value in ``[spice] options``, so that
signoff's leakage runs measure the same quantity. The operating points run with ngspice's Sparse solver
(``[measure] op_options``) and the transients with KLU.

ngspice places gmin across every junction. Its default of 1e-12 S draws a few picowatts per junction at
1.8 V, the size of a whole cell's leakage, so before this choice the written leakage was mostly gmin.
``scripts/gmin_sweep.py``, run on the build of commit afdd965, ran the states deck of the six cells at
tt_025C_1v80, the corner with the least leakage, at four values of gmin, and judged each against the
next with the bound of the leakage check (``reports/models/gmin_leakage.csv``).

.. list-table::
   :header-rows: 1

   * - gmin against
     - States that miss 1% or 0.002 pW
     - Furthest state
   * - 1e-12 S against 1e-15 S
     - 42 of 42
     - clkinv_8 ``!A``, 26.358 pW against 0.4637 pW
   * - 1e-15 S against 1e-18 S
     - 23 of 42
     - clkinv_8 ``!A``, 0.4637 pW against 0.43769 pW (+5.94%)
   * - 1e-18 S against 1e-21 S
     - 0 of 42
     - a21oi_2 ``!A1&!A2&!B1``, 0.44172 pW against 0.44139 pW (+0.075%)

A gmin of 1e-15 S still leaves up to 6% of a state's leakage in the junctions, and 27% of o211ai_1's with
every input low (0.01684 pW against 0.01323 pW), so the decks use 1e-18 S. gmin also moves the
transients a little. Over nor2_1's 224 first-grid transients at tt_025C_1v80 the default moved the delay
by up to 0.62% and the slew by up to 0.80% against 1e-18 S, while 1e-15 S and 1e-18 S agreed within
0.0075% and 0.019% (``reports/models/gmin_delays.csv``).

KLU must not be used for the operating points. At gmin=1e-18 S its source currents missed Kirchhoff's
current law by up to hundreds of picowatts, on the aged netlists with their gate sources in particular
(the year10 o211ai_1 at 125 C gave -238 pW from the supplies where Sparse gives 70.6 pW), and a run at a
smaller gmin repeats the wrong value (doc/design_review.rst, case 32). So the states step records the
current of every source of a cell and fails a state whose currents do not sum to zero within 1% of its
leakage or 0.002 pW, whichever is larger.

Every states run (the fresh corners in the states step and the aged corners in the age step) runs each
corner's deck a second time at 1e-21 S and keeps both values. ``python -m clockwear leakage`` then
requires them to agree within 1% or 0.002 pW, whichever is larger (``[leakage]``), at every corner, and
writes the comparison to ``build/reports/leakage_convergence.csv``. ``make publish`` copies it to
``reports/models/leakage_gmin.csv``. In the ``.ci/run`` of commit afdd965, of the 252 states of the six
cells at the six corners, the furthest was a21oi_2 with every input low at tt_025C_1v80, 0.44172 pW
against 0.44139 pW, 8% of its limit of 0.00441 pW.

Transient measurement
---------------------

A transient deck is the template ``clockwear/decks/cell.sp`` with the corner's model section, the cell
instance, a source for every input and a capacitor on the output. Its ``.control`` block holds one
``alter``, ``tran``, ``meas``, ``echo`` and ``destroy all`` sequence per point, so that one model load
serves up to 1200 points. ngspice runs with one thread. Each ``tran`` keeps its plot until it is destroyed,
and without ``destroy all`` a deck of 1200 a21oi_2 shift points ran 3.6 times slower (232 s against 64 s of CPU,
on one core, in a one-off measurement not kept in the repository), with the same printed values.
The points, their decks and the reading of their measures are in ``clockwear/points.py``, which the
fresh grid, the shift runs and the unseen points share.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Measurement
   * - Input
     - straight ramp whose full swing takes slew / 0.6, so that its 20% to 80% time is the slew
   * - Delay
     - input crossing 50% of vdd to output crossing 50% of vdd
   * - Slew
     - output 20% to 80% time, divided by the kit's ``slew_derate_from_library`` (1.0)
   * - Internal energy
     - charge from VPWR and VPB times vdd, less leakage over the window, less C vdd^2 on an output rise
   * - Input pin energy
     - the same, from a transient in a quiet state, at the first load index, where the output holds
   * - Pin capacitance
     - charge from the input source over the whole transient divided by vdd, the median over the points
       of one side state and edge, the largest over the side states
   * - Settling
     - the output at the stop time must lie within 2% of vdd of its final rail, or of its held level in a
       quiet state
   * - Start
     - the DC operating point of the input state before the edge. An edge that follows the opposite
       edge of the same input by a few nanoseconds misses the bound of 5% or 2 ps while an internal node
       still holds that edge's charge (a21oi_2 A1 and mux2i_1 S, rising output, worst at 25 C). The
       tables do not cover such an edge.

The thresholds are read from the kit's Liberty header, not typed in. The transient options are
``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` with a print step of a 250th of the stop time,
which ngspice also takes as its largest time step. The stop time allows the ramp and then five time
constants of a 20 kOhm drive on the load plus 5 fF. A point that does not settle is an error, never a
default. A point whose measure fails is run once more in a deck whose step is ten times smaller, and a
second failure is an error.

Each point's input sources and load are set with ``alter`` on the source's PWL vector and the
capacitor's value. ``alterparam`` and ``reset`` were used before, and ``reset`` evaluates the parameters
of every model card of the kit's library again at each point. In a one-off comparison of 30 a21oi_2
points run both ways (not kept in the repository), the two forms gave the same values to every printed
digit, and ``alter`` took 0.073 s a point against 0.121 s, beside a model load of 6.3 s.

The print step was chosen by ``scripts/print_step.py``, which runs the full a21oi_2 grid at
tt_025C_1v80 (560 delay and slew points, two decks) at a thousandth of the stop time and at a coarser
step, and writes ``reports/print_step/a21oi_2_250.csv`` and ``a21oi_2_500.csv``.

.. list-table::
   :header-rows: 1

   * - Print step
     - ngspice CPU
     - Largest delay change
     - Largest slew change
     - Delays that moved by more than 0.5%
   * - 1/1000 against 1/250
     - 83.9 s against 39.7 s
     - 1.01% (0.052 ps on a delay of -5.18 ps)
     - 0.46% (0.123 ps)
     - -5.18 ps and -6.17 ps, both at 1.075 ns and 0.5 fF
   * - 1/1000 against 1/500
     - 81.4 s against 66.5 s
     - 3.52% (0.077 ps on a delay of -2.18 ps)
     - 0.28% (0.054 ps)
     - -16.71 ps, -2.18 ps and 10.97 ps, at 1.075 ns and 1.5 ns

No delay or slew moved by more than 0.123 ps. The two delays that moved by more than 0.5% at a 250th
lie within 6.2 ps of zero, and at a 500th a delay of -2.18 ps moved by more (3.5%), so the change is the
solver's own scatter on delays near zero and not a trend of the step. Against the specification's
bound of 2 ps at such delays, 0.052 ps is 2.6% of it. The 250th is used, although the rule of taking it
only where no delay moves by more than 0.5% is not met at those two points.

Model subset
------------

Every deck of the project loads the kit's device models through a subset that ``python -m clockwear
models`` writes into ``build/models/`` on every build, after extraction. The subset is the kit's
``.lib`` section of every process in use (tt) with each include as the kit has it, its path made
absolute, except that ``continuous/models_fet.spice`` is replaced by a file holding only the ``.subckt``
to ``.ends`` blocks of the devices that the extracted netlists name (``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8_hvt``) and of any subcircuit that such a block calls, copied byte for byte. The
rest of the section is kept, so that a parameter override in a corner file of a later kit still applies.
Both files say in their first line that they are generated, from which kit files and by which command.
They are never committed or edited. ``subset.json`` beside them records the SHA-256 of the kit's library,
of its ``models_fet.spice`` and of the two written files. Every step that builds a deck checks these, so
a kit that has changed since, or an edited subset, stops the step.

The writer fails on a device that no models file of the section holds, on a called subcircuit that no
file holds, on a section that is missing or has no ``.endl``, on an include whose file does not exist,
and on a section that sets ``MC_MM_SWITCH`` or ``MC_PR_SWITCH`` to anything but 0. Mismatch and Monte
Carlo sections are refused, because the subset would draw other random samples than the whole library.

The subset loads in about a thirtieth of the time of the kit's whole tt section, almost all of the
difference being the 2 MB ``models_fet.spice`` with every FET of the kit. In two one-off measurements
not kept in the repository, an operating point of nor2_1 at tt_025C_1v80 on one core took 6.4 s of CPU
on the whole library and 0.30 s on the subset (three runs each, while other ngspice runs used six other
cores), and later 11.2 s to 11.7 s against 0.39 s to 0.42 s (two runs each, with the other cores idle).
The machine's speed changed by nearly a factor of 2 between the two. In the second measurement, 98
transients of nor2_1 A fall added 2.4 s to the subset's deck and 2.9 s to the whole library's, so the
saving is the load and not the transients. The equivalence decks show the difference again in every
build (below).

``python -m clockwear equivalence`` shows on every build, before the fresh grid is run, that the subset
gives the numbers of the whole library. For each corner one deck holds every cell as an instance of its
own, with its own supplies, sources and load. The sample is the first timing group of each cell in its
first side state, both input edges, and the first and last slew and load index of the kit's table, with
one operating point for the leakage of each cell with every input low. At tt_125C_1v80 a seventh instance,
nor2_1 with a gate source on every device, adds one aged point for each edge at the first slew and the
last load, with 0.08 V on every nFET and 0.16 V on every pFET (``[subset]`` in clockwear.toml). The deck
is written twice, on the kit's whole library and on the subset, and the two texts differ only in the
``.lib`` line. Both run without the cache. Their values are printed by ``print`` with 16 digits, because
``echo`` gives six, and every measure of every point must agree within 1e-6 relative, else the step fails.
Every measure is listed in ``build/reports/model_subset.csv``, and the largest difference of each corner
in ``model_subset_summary.csv``, of which ``reports/models/equivalence.csv`` is the committed copy.

In both ``.ci/run`` of commit 2883fa6 (below) every one of the 914 measures of the 165 points at the
three corners was the same on both libraries to all 16 digits. At each corner the deck on the whole
library took 12.7 s to 14.3 s more ngspice CPU than the deck on the subset while a second ``.ci/run``
shared the machine, and 11.1 s to 26.2 s more in the run alone. The difference is mostly the model load,
and its spread follows the machine's changing speed. The tables, shift differences, shifts, aged tables
and Liberty files of both runs were byte for byte those of the ``.ci/run`` of commit 1118756, which
loaded the whole library in every deck.

The two ``.ci/run`` were started together on clean clones with an empty HOME, 1118756 under ``taskset -c
0,1`` and 2883fa6 under ``taskset -c 2,3``, with nothing else running. Both ended in ``SIGNOFF PASS``.
A third ``.ci/run`` of 2883fa6, alone on the machine under ``taskset -c 0,1``, took 1,519 s and gives
the last column.

.. list-table::
   :header-rows: 1

   * - Stage
     - Decks
     - Whole library in every deck (1118756)
     - Subset (2883fa6)
     - Subset (2883fa6), alone
   * - states
     - 3
     - 58 s CPU, 37 s wall
     - 23 s CPU, 15 s wall
     - 22 s CPU, 14 s wall
   * - equivalence
     - 6
     - not run
     - 167 s CPU, 92 s wall
     - 147 s CPU, 75 s wall
   * - characterise
     - 21
     - 775 s CPU, 398 s wall
     - 520 s CPU, 267 s wall
     - 438 s CPU, 224 s wall
   * - probes
     - 43
     - 611 s CPU, 320 s wall
     - 176 s CPU, 93 s wall
     - 156 s CPU, 82 s wall
   * - shift runs
     - 37
     - 2,013 s CPU, 1,015 s wall
     - 1,724 s CPU, 875 s wall
     - 1,595 s CPU, 808 s wall
   * - aged operating points
     - 3
     - 44 s CPU, 29 s wall
     - 18 s CPU, 11 s wall
     - 18 s CPU, 12 s wall
   * - unseen points
     - 6
     - 44 s CPU, 22 s wall
     - 12 s CPU, 7 s wall
     - 7 s CPU, 4 s wall
   * - whole ``.ci/run``
     - 113 and 119
     - 2,086 s wall
     - 1,680 s wall
     - 1,519 s wall

The 113 decks of the other stages took 3,545 s of ngspice CPU on the whole library and 2,473 s on the
subset, 9.5 s less for each deck. The model loads were therefore about 30% of the ngspice CPU of the
1118756 run (1,072 s saved, and 113 subset loads of about 0.4 s left), and they are about 3% of the
2,383 s of the run of 2883fa6 alone (113 subset loads and the three loads of the whole library in the
equivalence decks). The 2883fa6 run of the pair finished first, and the 1118756 run had the machine to
itself for its last 406 s, which favours it.

signoff keeps the kit's whole library, so its direct runs judge the tables independently of the subset.
The hand-written deck of the test of the pbti_on_pfet fault loads the whole library as well.

Job pool and cache
------------------

The pool runs decks with a fixed number of workers, by default the CPUs that the process may use
(``[pool] workers``), each in its own run folder under ``build/run/``, with ngspice on one thread. A deck
that ngspice fails is kept under ``build/run/failed/`` and never cached, and neither is a deck with a
failed point.

The cache key of a deck is the SHA-256 of its text and of every model file that it loads through ``.lib``
and ``.include``, followed through the section that is read. Each path in an include line is replaced by
the SHA-256 of the file that it names, so the key depends on every byte that ngspice reads and on no
absolute path. A second clone, or a checkout moved to another folder, reuses the cache. Each file is read
and hashed in full whenever a key is made. The kit's files all carry the same date, so a digest kept by
size and modification time would survive an edit of a parameter that keeps the file's size (design
review, finding 31).

A cache entry holds the parsed result lines of its deck and the SHA-256 of that content, which is checked
on every read. An entry that cannot be parsed, fails its digest or lacks a point of its deck is named on
stderr, deleted and run again, and the step's summary line counts it under "cache entries dropped". In
the same probe an entry changed in one digit of one delay was read silently, before entries carried a
digest.

One run of the tool at a time may use a build folder. Each run holds ``build/lock`` by ``flock`` and
writes its process id and command line into it. A second run is refused with a message that names the
holder, because two runs share the workers' run folders. In the same probe a 100 C run started beside a
125 C run took 26 grid values of the 125 C run and exited with code 0. The kernel releases the lock of a process that dies, even by SIGKILL, and the
next run takes it over with a line that names the process that ended.

An interrupt (SIGINT or SIGTERM) starts no further deck, kills the running ngspice processes and ends the
step with exit code 130 and one line that names the step and the decks left, for example ``clockwear
characterise: interrupted with 12 of 40 decks left; their ngspice runs were stopped``. Each ngspice runs in
its own process group with a parent-death signal, so it also ends when the tool is killed by SIGKILL.
Entries are written to a temporary file and renamed, so an interrupted run leaves no partial entry.

Grid, screen and probes
-----------------------

The slew and load indices of each timing group are the kit's for the same cell, arc and corner (at
125 C those of tt_100C_1v80). The index values are the only numbers read from the kit's tables. A group
with several side states takes, at every table entry, the side state with the largest delay, and that
side state's slew and energy go with it, because Liberty's unconditioned arcs stand for the slowest state.

OpenSTA interpolates linearly between indices, so every interval of both axes is checked against the
specification's bound of 5% or 2 ps, whichever is larger. At tt_125C_1v80, the corner that the aged
corners are built on, the check uses 3% or 1.2 ps, so that the rest of the bound is left to the shift
difference (doc/calculator.rst, Interpolation and range). A missing or garbled bound in clockwear.toml is
an error, as is a base bound that is not tighter than the other in both terms. The grid, its screen and
the probes are in ``clockwear/characterise.py``.

1. Planned row. Every group is also simulated at a slew of 1.075 ns, in the last slew interval (0.65 ns
   to 1.5 ns). The row is kept where linear interpolation between its neighbours misses it at any load.
2. Screen. For each cell of each table (delay and slew, both edges) the error at its centre is estimated
   from the grid itself. Along each axis, the estimate of an interval is the distance at its middle
   between the chord and the parabola through three neighbouring points that contain the interval. Of
   the two such parabolas of an inner interval the smaller distance is used, because a bend at one
   neighbouring point shows in one parabola only. The estimate of a cell is the slew part plus the load
   part, each the larger of the two edges of the cell. A cell whose estimate times 2 passes the bound
   cannot be ruled out.
3. Probe. The centre of every such cell is simulated in every side state and edge. A centre that misses
   the bilinear value of the table adds the slew or the load of the centre to the group's axis,
   whichever part of the estimate is larger, and the new row or column is simulated.
4. The new grid is screened again, for up to three rounds (``[grid] probe_rounds``, at least 1). A cell
   that is still flagged after the last round stays in the probe log as open, and the write step refuses
   the cell's tables, because the open centre may hide a miss of the bound.

The tables of each cell keep the probe log, with each probe's place, the tables that missed and what was
added, and the bound of their screen. The rows of tt_025C_1v80 and tt_100C_1v80 below come from the
``.ci/run`` of commit ad68f25 on a clean clone with 2 cores, and the ``.ci/run`` of commit 968bf1d gave the
same. The row of tt_125C_1v80, screened at 3% or 1.2 ps, comes from the run of 968bf1d.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.075 ns rows kept
     - Centres probed
     - Centres missed
     - Slews added by the screen
     - Loads added
     - Probe transients
   * - tt_025C_1v80
     - 8 of 18 groups
     - 165
     - 16
     - 3 (a21oi_2 B1, clkinv_8 A, nor2_1 B, all at 0.4665 ns)
     - 3 (a21oi_2 B1, clkinv_8 A twice)
     - 660
   * - tt_100C_1v80
     - 4 of 18
     - 152
     - 9
     - 2 (a21oi_2 B1 at 0.4665 ns, clkinv_8 A at 1.0754 ns)
     - 2 (clkinv_8 A at 59.59 fF and 220.6 fF)
     - 560
   * - tt_125C_1v80
     - 11 of 18
     - 319
     - 89
     - 27 (in every cell)
     - 14 (nor2_1 6, a21oi_2 4, clkinv_8 4)
     - 2,028

The probes per cell are in ``reports/kit/probes.csv``. No cell was left open after three rounds. At
25 C and 100 C o211ai_1 needed no point, and mux2i_1 and xnor2_1 only the planned row at some corners.
clkinv_8 gained the most there (a 9 x 9 table at 25 C), because its delay bends along both axes where the
load starts to dominate. At 125 C the tighter bound grew the tables of every cell, most of all nor2_1
(10 x 9 and 13 x 11), a21oi_2 B1 (12 x 11) and clkinv_8 (11 x 11). Over the three corners the screen took
3,248 transients in 43 model loads, 315 s of ngspice CPU and 166 s wall on 2 cores, against 1,766
transients, 227 s and 122 s in the run of 8c8e301. The grids, planned rows and input pin energy took
10,374 transients, 379 s and 193 s.

Input pin energy
----------------

An input that toggles in a quiet state draws energy without moving the output. It is measured as the
output's internal energy is, at every slew index of the pin's groups, and written as one internal_power
group of the input pin for each quiet state, with that state as its ``when``. clkinv_8 and xnor2_1 have
no quiet state, so their inputs carry none. On the output, a related pin with two timing groups (xnor2_1
A and B, mux2i_1 S) gets one internal_power group per timing group, whose ``when`` is the side states of
that group. The timing groups themselves carry no ``when``.

Verilog model
-------------

signoff's logic and liberty checks read one Verilog file, ``build/verilog/sky130_fd_sc_hd.v``, which
``python -m clockwear verilog`` writes from the kit's ``primitives.v`` and ``sky130_fd_sc_hd.v``, so that
the UDPs of mux2i_1 are defined. The kit's specify paths carry zero delays, which signoff judges as
missing once the file is the project's. The generated file therefore gives each specify path of the
characterised cells the rise and fall delay of its timing group at tt_025C_1v80, read at the middle
index of both axes of the table. These delays are typical values for a simulation without SDF. Every
other line is the kit's.

Comparison with the kit
-----------------------

signoff's reference check compares every delay and slew entry with the kit's table of the same corner,
interpolated by signoff at the project's indices where the project added points. signoff judges the
pooled median against the specification's bound of 10% for extracted netlists. ``python -m clockwear
report`` reads signoff's ``reference.CORNER.csv`` and gives the medians per edge, per table and per cell,
and per cell by edge and by table. A written cell whose own median passes 10% fails the report, and
such a cell is left out of that corner's library (the corner's ``left_out`` list in clockwear.toml) and
stands in ``signoff/pending`` as ``sky130hd:liberty:CELL/CORNER/present`` with its median. In this
build no cell is left out.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt_025C_1v80
     - rise edge
     - fall edge
     - tt_100C_1v80
     - rise edge
     - fall edge
   * - nor2_1
     - 9.14%
     - 22.17%
     - 1.06%
     - 9.78%
     - 20.46%
     - 1.03%
   * - a21oi_2
     - 3.46%
     - 1.20%
     - 6.20%
     - 3.11%
     - 2.13%
     - 6.20%
   * - o211ai_1
     - 8.12%
     - 6.07%
     - 8.61%
     - 7.49%
     - 6.50%
     - 8.04%
   * - mux2i_1
     - 5.02%
     - 6.93%
     - 4.70%
     - 4.89%
     - 5.90%
     - 4.70%
   * - xnor2_1
     - 1.75%
     - 2.11%
     - 1.55%
     - 1.79%
     - 1.79%
     - 1.82%
   * - clkinv_8
     - 7.70%
     - 7.98%
     - 7.11%
     - 8.58%
     - 9.55%
     - 7.67%
   * - pooled
     - 4.28%
     - 4.48%
     - 4.16%
     - 4.37%
     - 4.61%
     - 4.13%

By table, the pooled medians are 4.21% (cell_rise), 5.13% (cell_fall), 4.72% (rise_transition) and
3.58% (fall_transition) at 25 C, and 4.98%, 5.04%, 4.50% and 3.39% at 100 C, over 3,944 and 3,760
entries. The medians per cell and table are in ``reports/kit/medians.csv``. The figures come from the
``.ci/run`` of commit afdd965, the first with gmin at 1e-18 S (Leakage). Against the last build at
ngspice's default gmin (commit bbe5a6e) the pooled medians moved by at most 0.01 points, those per edge
by 0.07 and those per cell by 0.27, and the largest move per cell and table was 0.49 points (a21oi_2
cell_rise at 25 C, 1.65% to 1.16%).

The rising output of nor2_1 lies about 20% above the kit's tables at both corners while its falling
output lies within about 1%, so its median falls between the two edges and leaves little margin. The
cause was measured by ``scripts/pfet_vt.py`` on the build of commit afdd965. It runs nor2_1 A and B
rise on the kit's own 7 x 7 grid at tt_025C_1v80 on the extracted netlist as it is, with
sky130_fd_pr__pfet_01v8_hvt pull-up devices, and on a copy with sky130_fd_pr__pfet_01v8 in their place
(``reports/kit/nor2_1_pfet_vt.csv``). The load slope
is the least-squares slope of the delay over the seven loads, as a median over the seven slews.

.. list-table::
   :header-rows: 1

   * - cell_rise
     - Median ratio to the kit
     - Load slope (ps/fF)
   * - A, kit
     - 1
     - 12.16
   * - A, pfet_01v8_hvt (extracted)
     - 1.205
     - 15.20
   * - A, pfet_01v8
     - 0.914
     - 11.59
   * - B, kit
     - 1
     - 12.27
   * - B, pfet_01v8_hvt (extracted)
     - 1.230
     - 15.21
   * - B, pfet_01v8
     - 0.932
     - 11.58

The kit's table lies between the two pull-up devices, and its load slope, which the pull-up's drive
sets, lies close to the standard-Vt one. So the threshold of the pull-up moves nor2_1's rise delays by
as much as the 20% in question, and the kit's tables behave more like standard-Vt pull-ups than like the
hvt devices that the layout draws. The project keeps the extracted device. The other cells, whose
pull-ups are hvt devices as well, have medians within 10% of the kit on both edges.

Leakage and pin capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m clockwear compare`` compares the leakage of every ``when`` state and the capacitance,
rise_capacitance and fall_capacitance of every input pin with the kit's library at tt_025C_1v80 and
tt_100C_1v80, after converting both files to watts and farads by their own units, and matches states by
their pin literals rather than their text. It is a report with no bound, because the specification gives
none for either. ``make publish`` copies its tables to ``reports/kit/leakage.csv``,
``reports/kit/pin_capacitance.csv`` and ``reports/kit/power_medians.csv``. The median ratio of the
project's value to the kit's, before (commit bbe5a6e, ngspice's default gmin) and after (the ``.ci/run``
of commit afdd965, gmin at 1e-18 S):

.. list-table::
   :header-rows: 1

   * - Cell
     - Leakage 25 C, before
     - after
     - Leakage 100 C, before
     - after
     - Pin capacitance 25 C
     - 100 C
   * - nor2_1
     - 7.68
     - 0.687
     - 0.038
     - 0.025
     - 1.048
     - 1.051
   * - a21oi_2
     - 7.54
     - 1.405
     - 0.065
     - 0.044
     - 1.052
     - 1.055
   * - o211ai_1
     - 22.1
     - 0.437
     - 0.877
     - 0.595
     - 1.070
     - 1.075
   * - mux2i_1
     - 3.97
     - 0.811
     - 0.039
     - 0.029
     - 1.107
     - 1.112
   * - xnor2_1
     - 7.88
     - 1.619
     - 0.056
     - 0.041
     - 1.001
     - 0.998
   * - clkinv_8
     - 6.82
     - 1.768
     - 0.275
     - 0.183
     - 1.096
     - 1.093
   * - pooled
     - 7.81
     - 0.487
     - 0.296
     - 0.195
     - 1.063
     - 1.065

At 25 C the leakage was mostly gmin before (1.35 to 112 times the kit's) and lies around the kit's after
(0.045 to 19.6 times, 42 states). At 100 C the project's leakage lies well below the kit's (0.012 to 0.93
times). From 25 C to 100 C the kit's leakage grows by a median factor of 209 (34 to 923) and the
project's by 81 (2.8 to 500). The extracted devices carry their junction areas and perimeters, so the
difference is not a missing junction. Its cause is not measured, and the specification bounds neither
figure. The pin capacitance is unchanged by gmin. Its rise values lie near the kit's (pooled 1.024 at
25 C) and its fall values about 10% above them (1.106).

The error histograms per arc class (table and timing sense, in 2.5% bins, with errors beyond 50% drawn
in the outer bins) are written by the report step, and ``make publish`` copies them to
``doc/kit_errors_tt_025C_1v80.png``, ``doc/kit_errors_tt_100C_1v80.png`` and
``reports/kit/classes.csv``. signoff's reference rows do not name the timing sense, so the report finds
each row's group by its value. Where both groups of a pin hold the same value at an entry (mux2i_1 S
rise_transition at one entry at 100 C), the row takes the sense of the rest of its run of increasing
indices, which signoff lists group by group.

Comparison with ngspice
-----------------------

signoff's arcs check runs its own ngspice decks on the extracted netlists, at one grid point and one
point between grid points of every table, at every corner, with the library's driver waveform.
In the ``.ci/run`` of commit afdd965 it passed all 1,189 items at the six corners, fresh and aged. The
worst delay or slew item was the clkinv_8 A to Y fall slew between grid points at tt_125C_1v80_year1,
26.58 ps in the table against 25.48 ps in ngspice (+4.34%, 1.10 ps against the 2 ps floor). Where
signoff gives a range over side states, the report judges a delay against the slowest, the greatest
entry, because the table holds the slowest side state. A slew in such a range belongs to a side state
that the report does not name, so the 120 such slew items are counted and not ranked; signoff passed all
of them. signoff's leakage items run at the gmin of ``[spice] options`` and at 1e-15 S. For nor2_1
``A&!B`` at tt_025C_1v80, for example, the library gives 0.1254 pW, signoff's own run 0.1255 pW, and
0.1328 pW at 1e-15 S.

What is not written
-------------------

Constraints are not characterised, since none of the release's cells is sequential. The output pin
carries max_capacitance (the largest load index) and no max_transition. The delays of the Verilog model
are those of one table entry at one corner.

Characterisation
================

clock-wear characterises each cell of the release in ngspice, from a netlist that Magic extracts from
the kit's layout, with the kit's combined device models. The tables are written into one Liberty file
per corner, whose header is read from the kit's Liberty of the same corner. This page describes the
fresh corners tt_025C_1v80 and tt_100C_1v80, which are built for sky130_fd_sc_hd__nor2_1 and
sky130_fd_sc_hd__clkinv_8.

Steps
-----

Every step reads files under ``build/`` and writes files there, so that any step can be run again alone
with ``python -m clockwear STEP``. The Makefile holds the order.

.. list-table::
   :header-rows: 1

   * - Step
     - Reads
     - Writes
   * - extract
     - kit ``.mag`` layout, kit magicrc, kit SPICE netlist
     - ``netlists/CORNER/CELL.spice`` for every corner
   * - states
     - extracted netlist
     - ``states/CORNER/CELL.json``: node voltages, Vgs of every device and leakage for every input vector
   * - arcs
     - states, kit Verilog model
     - ``arcs/CELL.json``: function, timing groups and side states
   * - characterise
     - netlist, arcs, kit table indices
     - ``tables/CORNER/CELL.json``: delay, slew, energy, pin capacitance and leakage
   * - write
     - tables, kit Liberty header, kit LEF
     - ``lib/CORNER/sky130_fd_sc_hd__CORNER.lib``

Extraction
----------

Magic reads the kit's ``.mag`` view with the kit's magicrc and extracts it with ``ext2spice lvs`` and then
``ext2spice cthresh 0``, so that every coupling capacitance is kept and no resistance is extracted. The
port order of the ``.subckt`` line is set to that of the kit's SPICE subcircuit. The devices of the
extracted netlist are compared with the kit's netlist by model, width, length, gate net, channel nets and
bulk net. Any difference is an error, and the cell is not written. Device names keep Magic's numbering,
which differs from the kit's.

The extracted netlist is the one that signoff simulates, because ``signoff/sky130hd.toml`` names it with
``netlist = "build/netlists/{corner}/{cell}.spice"``.

States and arcs
---------------

One deck per cell and corner runs an operating point for every input vector. Inputs are the ports that
drive only gates, and outputs are the ports on a channel. An output must lie within 10% of a rail in
every vector, or the step fails. The leakage of a vector is the power delivered by the VPWR and VPB
sources at the operating point.

The truth table gives each output's function as a minimal sum of products. For each input and each side
state that makes the output depend on it, an arc is formed with its sense, and arcs of one related pin
and one sense form one timing group. The truth table is compared with the kit's functional Verilog model,
simulated in Icarus Verilog over every vector, and the senses with the paths of the model's specify
blocks. A mismatch is an error.

Transient measurement
---------------------

A transient deck is the template ``clockwear/decks/cell.sp`` with the corner's model section, the cell
instance, a source for every input and a capacitor on the output. Its ``.control`` block holds one
``alterparam``, ``reset``, ``tran``, ``meas`` and ``echo`` sequence per point, so that one model load
serves up to 200 points. ngspice runs with one thread.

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
   * - Pin capacitance
     - charge from the input source over the whole transient divided by vdd, the median over the points
       of one side state and edge, the largest over the side states
   * - Settling
     - the output at the stop time must lie within 2% of vdd of its final rail

The thresholds are read from the kit's Liberty header, not typed in. The transient options are
``klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`` with a print step of one thousandth of the
stop time. The stop time allows the ramp and then five time constants of a 20 kOhm drive on the load
plus 5 fF. A point that does not settle within 2% of its rail is an error, never a default. A point whose
measure fails is run once more in a deck whose step is ten times smaller, and a second failure is an error.

Grid and probe
--------------

The slew and load indices of each timing group are the kit's for the same cell, arc and corner. The
index values are the only numbers read from the kit's tables. Every group is also simulated at a slew
of 1.075 ns, which lies in the last slew interval (0.65 ns to 1.5 ns). The 1.075 ns row is kept in a
group where linear interpolation between 0.65 ns and 1.5 ns misses the simulated delay or slew by more
than 5% or 2 ps, whichever is larger, at any load. In the run below it was kept in both nor2_1 groups at
both corners and in the clkinv_8 group at 25 C, each time for the fall delay at loads up to 2.8 fF. A
group with several side states takes, at every table entry, the side state with the largest delay, and
that side state's slew and energy go with it, because Liberty's unconditioned arcs stand for the
slowest state.

Job pool and cache
------------------

Decks run in a fixed number of workers (default: the number of cores), each with its own run folder.
A deck's cache key is the SHA-256 of its text and of every file that it loads through ``.lib`` and
``.include``, within the named ``.lib`` section. The netlist is loaded by ``.include``, so it is part of
the key. A file's digest is kept with its size and modification time in ``build/run/model_digests.json``,
so that the kit is read once. The cache holds only the parsed ``echo`` lines, and a deck with a failed
point is not cached. A deck that ngspice fails, or that reports an error other than a failed measure, is
an error. CI starts with an empty ``build/`` folder and so reads nothing from a cache.

Comparison with the kit
-----------------------

signoff's reference check compares every delay and slew entry with the kit's table of the same corner.
The median error is judged by signoff against the specification's bound of 10% for extracted netlists.
``python -m clockwear report`` reads signoff's ``reference.CORNER.csv`` and gives the medians per edge,
per table and per cell beside the pooled one. The figures below come from ``signoff run
signoff/sky130hd.toml`` (signoff 1.6c) on the build of ``make check``, as run by ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pooled
     - Rise edge
     - Fall edge
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
     - Entries
   * - tt_025C_1v80
     - 8.35%
     - 17.54%
     - 1.89%
     - 17.70%
     - 2.48%
     - 16.94%
     - 1.26%
     - 672
   * - tt_100C_1v80
     - 9.54%
     - 17.64%
     - 1.83%
     - 17.69%
     - 3.21%
     - 17.28%
     - 1.21%
     - 644

Per cell, nor2_1 gives 9.12% at 25 C and 9.69% at 100 C, and clkinv_8 gives 7.91% and 9.30%. The
rising output is about 17% slower than the kit's tables at both corners, while the falling output lies
within about 3%. The pooled median therefore falls in the gap between the two edges, and 9.69% for
nor2_1 at 100 C leaves little margin. A cell whose median misses the bound is left out of that corner's
library and listed in ``signoff/pending`` with its error.

Against ngspice, signoff's arcs check passed all 95 items. Its worst delay or slew item was the nor2_1
A to Y fall delay between grid points at 100 C, 87.24 ps in the table against 90.36 ps in ngspice
(3.45%, within the specification's 5%).

What is not written
-------------------

Input pins carry no internal_power group, so the energy of an input edge that does not switch the output
is not in the library. Constraints are not characterised, since none of the release's cells is
sequential. The output pin carries max_capacitance (the largest load index) and no max_transition.

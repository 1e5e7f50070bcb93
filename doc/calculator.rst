Delay calculator
================

The calculator turns the threshold shift of every transistor of a cell into aged delay, slew, internal
energy and input charge on the Liberty grid of tt_125C_1v80. It adds to the fresh table of each side state
a shift difference, read from a table over slew, load and one shift of each device type, and a correction
for each transistor group whose shift differs from the mean of its type:

.. code-block:: text

   value = fresh(s, c) + D(s, c, m_n, m_p)
           + sum over g of [E_g(s, c, dV_g) - E_g(s, c, m_g) + K_g(s, c) m_o (dV_g - m_g)]

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
   * - s, c
     - input slew (ns) and output load (pF)
   * - fresh
     - the fresh table of the side state at tt_125C_1v80, bilinear over its full axes
   * - D
     - the shift difference d(dVn, dVp) - d(0, 0) with dVn on every nFET and dVp on every pFET, bilinear
       over the sub-grid and quadratic along each shift axis
   * - m_n, m_p
     - the plain mean of the group shifts of each type over the groups that take part in the side state
   * - dV_g
     - the mean shift of the devices of group g
   * - m_g, m_o
     - the mean of the type of group g, and of the other type
   * - E_g
     - the own difference of group g, d(g alone at x) - d(0, 0) with the other type at 0, a quadratic through
       0, 0.08 and 0.16 V and bilinear over the sub-grid
   * - K_g
     - the change of E_g(0.16 V) when the other type is at 0.16 V as well, divided by (0.16 V)^2

Every side state of a timing group is evaluated on its own tables, and the slowest (largest delay) is kept
in each entry, with its slew and energy, as in the fresh tables. Where every group of a type carries the
same shift the correction vanishes. Where the groups of a type act additively it is exact at the shift
levels, and K_g carries the dependence of a group's own difference on the other type's shift to first order
in each. The correction is taken only for the groups of a type that has two or more groups taking part in
the side state.

Shift runs
----------

``python -m clockwear difference`` runs the shift points of every cell at tt_125C_1v80, the fresh corner
that the aged corners are based on. The netlist is the extracted one with a gate source in series with
every device (doc/ageing.rst, Gate sources), written at 0 V to ``build/sources/CORNER/CELL.spice``. Each
point sets its sources with ``alter @v.xdut.vbti_xN[dc]``, next to the input ramps and the load, so that
one deck of up to 1200 points and one model load serve many shift points. Stop time, print step, measures
and the settle check are those of the fresh points (doc/characterisation.rst, Transient measurement), and
the decks come from the same module, ``clockwear/points.py``.

.. list-table::
   :header-rows: 1

   * - Runs
     - Shifts
     - Points of every side state and input edge
   * - shift difference
     - dVn and dVp in 0, 0.08 and 0.16 V, (0, 0) included
     - sub-grid x 9
   * - own difference
     - one group at 0.08 V and at 0.16 V with the rest at 0 V, and at 0.16 V with the other type at 0.16 V
     - sub-grid x 3 for each group of a type with two or more groups taking part

The sub-grid holds every slew index and every other load index of the kit's table of the same arc at
tt_100C_1v80, both ends kept (indices 0, 2, 4 and 6 of seven). It is taken from the kit's indices, never
from the fresh axes with their added rows, so its ends are the table's ends. The loads listed under
``[shift.added_loads]`` in clockwear.toml join a pin's sub-grid. Each was found by a run at every skipped
load at the 0.16 V corners, where the shift difference interpolated across it missed 5% or 2 ps (design
review, case 24).

.. list-table::
   :header-rows: 1

   * - Cell and pin
     - Added loads (pF)
   * - nor2_1 A and B
     - 0.0377818
   * - a21oi_2 B1
     - 0.00820343, 0.0529678
   * - o211ai_1 B1 and C1
     - 0.0338856
   * - clkinv_8 A
     - 0.0253516, 0.2205625 (a load that the probes added to the fresh table), 0.347293

The points of one shift setting follow each other in a deck, and a source is altered only when its value
changes, because each ``alter`` of a source costs about a millisecond. In a one-off measurement on one
core, not kept in the repository, 300 a21oi_2 points took 36.3 s of CPU when every source was set at every
point and 31.6 s when none was.

D and E_g are formed from points of one deck at the same slew and load, so D(0, 0) is zero. E_g with the
other type at 0.16 V is taken from the point with its own type at 0 and the other type at 0.16 V. The zero-shift
run of each point must repeat the fresh table's value within 0.5% or 0.5 ps (``zero_limit_pct`` and
``zero_limit_ps``), and the step fails otherwise. The furthest point is printed for every cell. Delay, slew,
internal energy and input charge are kept, so that the aged corners' internal power and pin capacitance can
be read like delay. The result is ``build/differences/CORNER/CELL.json``.

Taking part and groups
----------------------

Whether a device takes part in a side state is read from the two DC states of the states step, with the
related pin low and high, by logic level (a net above vdd/2 is high). Devices are named as Magic extracts
them.

.. list-table::
   :header-rows: 1

   * - Term
     - Rule
   * - active device
     - its gate changes level between the two states, or it conducts in both (nFET gate high, pFET gate low)
   * - switching node
     - the output, or an internal net that drives a gate, whose level changes
   * - taking part
     - an active device reached from a switching node through active devices, stopping at rails, ports and
       other stage nodes

Conduction is judged by the gate level and not by Vgs, because a device in a floating stack has almost no
Vgs in the DC state (xnor2_1 X4 with A and B low) and conducts as soon as its partner turns on. A reached
device whose far end is blocked by an off device takes part as well, because it carries that node's charge
(mux2i_1 X3, with A0 rising, A1 high and S low, joins Y to a node whose path to ground is off). A device whose
gate toggles but which is reached from no switching node takes no part (xnor2_1 X5 and X6 when A toggles
with B low).

A group is one logical transistor: the devices of one type whose gate, source and drain nets are the same.
Two internal nets count as the same where they connect alike. The nets are labelled by refinement: ports
keep their names, and an internal net's label is formed from the type, gate label and far-end label of
every device whose channel touches it and the type and channel labels of every device it gates, until the
number of labels stops changing. The two A1 nFETs of a21oi_2 end on ``a_114_47#`` and ``a_285_47#``, both
the middle of an A1-A2 stack, so X2 and X10 form one group. The B-gated nFETs of xnor2_1, X3 in the output
stage and X2 in the first stage, form two.

A group's shift is the mean of its devices' shifts. The fingers of one transistor see the same stress, and
the age step gives them the same shift. A group whose devices' shifts lie more than 0.01 V apart
(``finger_spread_v``) is refused, because the mean then misses (four clkinv_8 nFETs at 0.15 V and four at
0.01 V gave -10.4%).

Interpolation and range
-----------------------

The fresh value is bilinear over the full fresh axes of the side state, as OpenSTA interpolates. D and E_g
are bilinear over the sub-grid. D is quadratic along each shift axis, through 0, 0.08 and 0.16 V, and the
two axes form a tensor product over the nine points. Nothing is extrapolated. A shift outside 0 to 0.16 V,
or a slew or load outside the table, is an error that names the cell, the arc with its side state, and the
value.

An aged value carries two interpolation errors, that of the fresh table between its indices and that of the
shift difference over its sub-grid and shift levels, and the specification's bound of 5% or 2 ps holds for
their sum. The fresh tables of tt_125C_1v80, the corner that every aged corner is built on, are therefore
refined to 3% or 1.2 ps, whichever is larger (``base_limit_pct`` and ``base_limit_ps`` under ``[grid]`` in
clockwear.toml), and 2% or 0.8 ps is left to the shift difference. Both bounds pass from the floor to the
percentage at 40 ps, so the share of the shift difference is 2% or 0.8 ps at every value. The planned
1.075 ns row, the screen and the centre probes of that corner use the tighter bound (doc/characterisation.rst,
Grid, screen and probes), and the other fresh corners keep the specification's. The split guides the
refinement only. The screen estimates rather than bounds the fresh error between probed points, and the two
errors can add or cancel, so the unseen points still judge the sum against 5% or 2 ps.

Command
-------

``python -m clockwear calculate`` reads, for every aged corner, the shifts that the age step wrote for its
use (``build/shifts/CORNER/CELL.json``), and writes the aged tables on the fresh grid of its base corner to
``build/aged/CORNER/CELL.json``. A shifts file must name exactly the devices of the cell, each with a number
of volts. A missing, unread or garbled file is an error.

Aged libraries
--------------

``python -m clockwear write`` writes one Liberty file per aged corner of clockwear.toml next to the fresh
ones, named after its use.

.. list-table::
   :header-rows: 1

   * - Corner
     - Use
     - Library and file
   * - tt_125C_1v80_day1
     - ``uses/day1.toml``, 86,400 s
     - ``build/lib/tt_125C_1v80_day1/sky130_fd_sc_hd__tt_125C_1v80_day1.lib``
   * - tt_125C_1v80_year1
     - ``uses/year1.toml``, 31,557,600 s
     - ``build/lib/tt_125C_1v80_year1/sky130_fd_sc_hd__tt_125C_1v80_year1.lib``
   * - tt_125C_1v80_year10
     - ``uses/year10.toml``, 315,576,000 s
     - ``build/lib/tt_125C_1v80_year10/sky130_fd_sc_hd__tt_125C_1v80_year10.lib``

The header is that of the tt_125C_1v80 library: the kit's tt_100C_1v80 header with the operating
conditions and nom values of 125 C and 1.8 V, and the aged corner's name as the default operating
conditions. Every figure of an aged cell comes from the aged netlists or the shift runs, and none is taken
over from the fresh library.

.. list-table::
   :header-rows: 1

   * - Liberty entry
     - Source
   * - cell_rise, cell_fall, rise_transition, fall_transition, output internal_power
     - the calculator at every entry of the fresh grid, the slowest side state kept (energy goes with the
       delay)
   * - rise_capacitance, fall_capacitance
     - the input charge from the calculator, by the rule of the fresh tables: the median over the table of
       each timing group and side state of the pin, the largest of those medians, divided by vdd
   * - input pin internal_power
     - the fresh quiet energy plus its shift difference, linear in slew and quadratic in shift, read at the
       plain mean shift of all nFETs and of all pFETs of the cell
   * - leakage_power, cell_leakage_power
     - an operating point of the aged netlist in every input state, and their mean

The quiet states, in which an input toggles and the output holds, have no side state to take part in, so
their difference is read at the cell's mean shifts. For the shift runs every quiet state of every pin is
run at the nine shift points, at each kit slew and the table's first load, in decks of their own, so that
the timing decks keep their cache keys. ``clockwear age`` runs the operating points of every aged netlist
in one deck an aged corner, right after writing the netlists, and the states file keeps the SHA-256 of the
netlist it ran.

The write step refuses an aged cell whose parts do not belong together. Each gate source of the aged
netlist must equal its own device's shift in the shifts file (-dVth on nFETs, +dVth on pFETs, to nine
significant digits). The shifts file must name the corner's use, its age and frequency and the base
corner. The aged tables must have been calculated at exactly those shifts, and the leakage taken on
exactly that netlist. A netlist written for another use therefore fails on its source values, and a
netlist and shifts file of another use fail together on the use they name.

signoff's own decks judge every aged corner on the aged netlists with the same gate sources, as they judge
the fresh corners: delay and slew within 5% or 2 ps on and between grid points, and pin capacitance,
leakage and energy within a factor of 1.35. No kit library is shipped at 125 C, so the aged corners have no
kit reference. At the library uses the shifts move delays by less than 1.2%, well inside the 5% bound, so
these runs show that the aged tables match their own netlists but cannot tell an aged table from a fresh
one. The calculator's own accuracy is shown at shifts up to 0.16 V by the unseen-shift gate and by the
pbti_on_pfet fault (doc/ageing.rst, Planted faults).

Unseen shifts
-------------

``python -m clockwear validate`` runs every point of ``tests/cases/unseen_shifts.toml`` in ngspice with
every device's own gate source, and compares delay and slew with the calculator for the same side state.
A point passes when the error is at most 5% of the ngspice value or 2 ps, whichever is larger. The worst
point of every arc class (output edge, quantity and timing sense) is written, and the step fails when any
point misses. This gate is never put on signoff's pending list.

The list was written once by ``scripts/draw_unseen.py`` with seed 20261220 and is committed with it. Each
cell has 20 drawn points, spread over its arcs, with a slew and a load between 15% and 85% of a random
sub-grid interval. Every group gets a shift from 0.005 to 0.155 V (none within 4 mV of 0.08 V), the
fingers of a group within 8 mV of it, and no two devices of a point share a value. The named cases hold the
shifts of the design review:

.. list-table::
   :header-rows: 1

   * - Named case
     - Shifts
     - Design review case
   * - a21oi_2 A1 rise (A2 high, B1 low), 1.5 ns
     - switching pair X2, X10 and held pair X0, X3 at (0.03, 0.13) V and (0.13, 0.03) V
     - 8
   * - xnor2_1 B rise, 1.5 ns, 2.8 fF, A low and A high
     - the kit's X3, X4, X5, X8, X9 (X5, X3, X2, X9, X4 extracted) at 0.06, 0.13, 0.03, 0.11, 0.09 V
     - 17
   * - xnor2_1 A rise with B low and B high, mux2i_1 A0 rise, mux2i_1 S fall
     - drawn
     - 7
   * - xnor2_1 B rise with A high, B fall with A low
     - the two pFET groups at 0.02 V and 0.15 V
     - 15
   * - nor2_1 B rise (A low), 1.5 ns, 0.5 fF
     - drawn; the fresh fall delay is near zero
     - 13
   * - a21oi_2 A1 fall and rise, mux2i_1 S fall, 1.5 ns, lightest load
     - one group at 0.16 V, every other device at 0
     - 22
   * - mux2i_1 A0 rise (A1 high, S low), 1.2 ns, 0.8 fF
     - X3 at 0.15 V, every other device at 0.01 V
     - 20
   * - a21oi_2 A1 rise and B1 fall, o211ai_1 B1 rise, at 1.5 ns or 1.372 ns and light loads
     - one type split between its groups, the other type near 0.16 V
     - 23
   * - clkinv_8 A fall and rise, 0.59 ns, 0.3 pF
     - nFETs near 0.15 V, pFETs near 0.14 V or near 0.01 V
     - 24

Results
-------

The figures come from the ``.ci/run`` of commit 968bf1d on a clean clone with an empty HOME on 2 cores
(``taskset -c 0,1``, 1,149 s wall). Every one of the 142 points passed. The worst point of each class:

.. list-table::
   :header-rows: 1

   * - Class (output edge, quantity, sense)
     - Points
     - Worst point
     - Error
     - Bound
   * - fall delay negative_unate
     - 65
     - clkinv_8 drawn 20
     - -2.93% (-3.26 ps)
     - 5.56 ps
   * - fall delay positive_unate
     - 9
     - xnor2_1 drawn 12
     - -1.70% (-3.78 ps)
     - 11.10 ps
   * - fall slew negative_unate
     - 65
     - o211ai_1 drawn 19
     - +2.46% (+2.55 ps)
     - 5.17 ps
   * - fall slew positive_unate
     - 9
     - xnor2_1 drawn 19
     - -1.74% (-0.97 ps)
     - 2.79 ps
   * - rise delay negative_unate
     - 59
     - clkinv_8 drawn 13
     - -2.73% (-8.21 ps)
     - 15.03 ps
   * - rise delay positive_unate
     - 9
     - xnor2_1 B rise A=1 kit nFETs
     - -1.22% (-3.26 ps)
     - 13.40 ps
   * - rise slew negative_unate
     - 59
     - clkinv_8 drawn 13
     - -2.49% (-6.04 ps)
     - 12.15 ps
   * - rise slew positive_unate
     - 9
     - xnor2_1 B rise A=1 pFET spread
     - +0.35% (+0.38 ps)
     - 5.33 ps

The worst point of each cell, as a share of its bound:

.. list-table::
   :header-rows: 1

   * - Cell
     - Points
     - Worst point
     - Error
     - Share of the bound
   * - nor2_1
     - 21
     - nor2_1 drawn 16, delay
     - -2.92% (-5.53 ps)
     - 0.58
   * - a21oi_2
     - 28
     - a21oi_2 drawn 9, delay
     - -2.44% (-8.51 ps)
     - 0.49
   * - o211ai_1
     - 21
     - o211ai_1 drawn 19, slew
     - +2.46% (+2.55 ps)
     - 0.49
   * - mux2i_1
     - 24
     - mux2i_1 drawn 4, delay
     - -2.17% (-6.60 ps)
     - 0.43
   * - xnor2_1
     - 26
     - xnor2_1 A rise B=0 internal gate, slew
     - +1.87% (+2.19 ps)
     - 0.37
   * - clkinv_8
     - 22
     - clkinv_8 drawn 20, delay
     - -2.93% (-3.26 ps)
     - 0.59

Part of every error is the fresh table's own interpolation at the point, which the drawn points, lying
between grid points, include. Before the tighter screen of tt_125C_1v80 (the ``.ci/run`` of commit
8c8e301) the worst share was 0.97, on the mux2i_1 case of design review case 20 (-4.83%, -3.43 ps), which
now gives -2.04% (-1.45 ps), and nor2_1 drawn 16 gave -4.04%. The histograms per class are
``doc/unseen_errors_tt_125C_1v80.png``, and the counts in 0.5% bins are in
``reports/unseen/histograms.csv`` beside the class summary ``reports/unseen/classes.csv``. Both are copies
of that build made by ``make publish``.

.. image:: unseen_errors_tt_125C_1v80.png

The shift runs do not depend on the fresh grid, because the sub-grid comes from the kit's indices. In the
same run they took 40,572 transients in 37 model loads, the quiet states included, 1,171 s of ngspice CPU
and 588 s wall on 2 cores. The zero-shift runs stayed within 24% of their bound of the fresh tables
(a21oi_2, 0.121 ps).

.. list-table::
   :header-rows: 1

   * - Cell
     - Transients
     - Group edges run alone
   * - nor2_1
     - 2,352
     - 8
   * - a21oi_2
     - 7,770
     - 34
   * - o211ai_1
     - 14,532
     - 68
   * - mux2i_1
     - 9,156
     - 64
   * - xnor2_1
     - 5,880
     - 46
   * - clkinv_8
     - 882
     - 0

The shifts that the three library uses give are far smaller than the grid. In the same build the age step
gives every nFET of nor2_1 at most 4.83 mV after ten years and every pFET none. At the middle index of
each nor2_1 table the calculator then moves the fall delay by +1.24 ps (A, 0.282 ns, 15.9 fF) and
+1.21 ps (B, 0.282 ns, 11.3 fF), and the rise delay by -0.01 ps and -0.11 ps.

Review draws
------------

A review of the calculator may draw fresh unseen points by the method of ``scripts/draw_unseen.py`` with a
seed of its own. A drawn point that misses is kept as a survivor in ``tests/cases/review_draws.toml``, with
its seed, its exact slew, load and shifts, and what the review measured. A draw never changes the fixed list
of the gate, and no survivor is taken out of the file.

``python -m clockwear validate`` runs the survivors in the same ngspice run as the fixed list and judges
them by the same bound, but as a score and not as a gate. A survivor that misses must stand in
``signoff/pending`` under ``clockwear:review-draw:SEED-NAME`` (the spaces of the name become hyphens), and
the row's reason must give the measured error of each quantity that missed, in the form
``delay -5.09% (-11.89 ps, bound 11.67 ps)``. The step then passes. It fails when a survivor misses and is
not listed or is listed with another figure, when a survivor passes and is still listed, and when a listed
review-draw row names no survivor in the file. A missing file, a garbled survivor or a pending row without a
reason fails as well, and so do two survivors whose keys are the same. With ``--cell`` only the survivors of
the selected cells are judged, and the rows of the others are neither required nor stale. ``make validate``
and CI name no cell, so every survivor is judged there. The score is
written to ``build/reports/review_draws.csv``, and ``make publish`` copies it to
``reports/unseen/review_draws.csv``.

The review of the build of f144f5c drew three sets of 40 points a cell (seeds 918273, 55501 and 770812)
and found one of 1,572 values outside the bound. That point is the only survivor:

.. list-table::
   :header-rows: 1

   * - Survivor
     - Arc and point
     - At the review
     - In the ``.ci/run`` of commit 968bf1d
   * - 918273 a21oi_2 drawn 23
     - A1 rise with A2 high and B1 low (Y falls), 1.00736 ns, 10.525 fF, shifts 0.042 to 0.1531 V
     - delay 221.52 ps against 233.41 ps (-5.1%), missed
     - delay 226.41 ps against 233.41 ps, -3.00% (bound 11.67 ps), passed

The fresh tables of f144f5c had no 1.075 ns row in this group, and with every shift at 0 the point gave
-3.81% at the review. The tighter screen of tt_125C_1v80 kept that row and added slews of 0.2024 ns and 0.4665 ns. In a
one-off run on the new build, not kept in the repository, the zero-shift point gave 210.96 ps from the
table against 214.24 ps in ngspice (-1.53%), so the shift difference adds about -1.5%. The survivor passes
and has no pending row.

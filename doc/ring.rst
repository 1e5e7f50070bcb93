Ring oscillator path
====================

The ring is the shuttle's NOR-type ring oscillator: N sky130_fd_sc_hd__nor2_1 stages with the enable ENB on
one pin of every stage and the ring through the other, and a clkinv_8 on the last stage's output as the
buffer, as in "Evaluation of plasma-induced damage and bias temperature instability depending on type of
antenna layer using current-starved ring oscillators", Section 2 (Fig. 4 and Fig. 5). ``python -m clockwear
ring`` (``make ring``) predicts its period at every age from the aged cells, through an SDF that OpenSTA
reads, and judges the prediction against a closed-loop ngspice transient of the same extracted cells with
every device's own gate source. With the enable on pin A the enable pFET sits at VPWR and the ring pFET below
it, as in Fig. 5.

.. list-table::
   :header-rows: 1

   * - Name
     - What it is
   * - ``stage1`` to ``stageN``
     - the nor2_1 instances; stage k reads ``ring{k-1}`` on its ring pin and drives ``ring{k}``
   * - ``ring_out``
     - the last stage's output, which feeds stage 1 and the buffer
   * - ``ENB``
     - the enable of every stage, low while the ring runs
   * - ``buffer``, ``buffer_out``
     - the clkinv_8 on ``ring_out`` and its loaded output
   * - ``ring_in``
     - in ``ring.v`` only: stage 1's ring pin, where the ring is broken for static timing

Profiles
--------

A ring profile (TOML, under ``rings/``) states the ring and its stress. Every key is required, and an
unknown key, a value of the wrong type or range, an even stage count or one below 3, a cell that is not
characterised, an enable pin that the cell lacks and a stage cell without one inverting arc from its ring
pin are errors that name the key.

.. list-table::
   :header-rows: 1

   * - Key
     - ``rings/ring11.toml``
     - Meaning
   * - ``cell``
     - sky130_fd_sc_hd__nor2_1
     - the stage cell, with two inputs and one inverting arc from the ring pin
   * - ``stages``
     - 11
     - odd, at least 3
   * - ``enable_pin``
     - A
     - the pin on ENB (A or B); the other pin carries the ring
   * - ``wire_pf``
     - 0.001
     - the lumped wire capacitance of every ring net
   * - ``buffer``, ``buffer_load_pf``
     - sky130_fd_sc_hd__clkinv_8, 0.005
     - the buffer on ``ring_out`` and its load
   * - ``corner``
     - tt_125C_1v80
     - a fresh corner with shift runs, whose tables, differences and Liberty the prediction reads
   * - ``mode``
     - oscillating
     - the stress: oscillating (ENB low) or stopped (ENB high)
   * - ``cards``
     - ``cards/pbti_ag.toml``
     - one card per device type; a type without a card keeps its threshold
   * - ``[ages]``
     - day1, year1, year10
     - the named stress times in seconds
   * - ``[shifts_v]``
     - none
     - shifts stated in place of ``mode``, ``cards`` and ``[ages]``

``[shifts_v]`` gives a shift by device type (``nfet``, ``pfet``), by device class (``enable_nfet``,
``enable_pfet``, ``ring_nfet``, ``ring_pfet``, ``buffer_nfet``, ``buffer_pfet``) and by device
(``device = {"stage3/X1" = 0.05}``). A device takes its own value, else its class's, else its type's, and a
device that none of them covers is an error. A stage device belongs to the enable class when its gate is the
enable pin and to the ring class otherwise.

.. list-table::
   :header-rows: 1

   * - Profile
     - Stress
   * - ``ring11``
     - oscillating, PBTI card, day1, year1 and year10
   * - ``ring11_stopped``
     - stopped, PBTI card, the same ages
   * - ``ring11_ring_nfets``
     - 0.1 V on the ring-pin nFET (X3) of every stage, 0 V elsewhere
   * - ``ring11_pfets``
     - 0.1 V on every pFET, the buffer's included, 0 V on every nFET

The two profiles with stated shifts make the change large enough to judge, because the change of the
library use is a few picoseconds.

Stress
------

The mode becomes a use of each cell, and the age step (doc/ageing.rst, Use profiles) gives every device of
the ring its duty factor, overdrive and shift from its Vgs in the states of the corner. Every stage sees the
same stress, so every stage carries the same shifts.

.. list-table::
   :header-rows: 1

   * - Mode
     - Stage inputs
     - Buffer input
     - Devices under stress (enable on A)
   * - oscillating
     - enable pin at 0, ring pin at probability 0.5
     - probability 0.5
     - ring nFETs (AC), ring pFETs (AC), enable pFETs (DC), buffer (AC)
   * - stopped
     - enable pin at 1, ring pin at 0
     - 0
     - enable nFETs (DC), buffer pFETs (DC)

The stress frequency is that of the fresh ring's predicted period throughout a stress. The level at which
every ring net rests in the stopped ring is the one that the stage's quiet state gives for its ring pin with
the enable pin at the stopping level (low for a NOR). Under stopped stress the stack node between the off
enable pFET and the ring pFET leaks down until the ring pFET's Vgs is -0.32 V, short of its threshold, so it
is not stressed. Release 1 states no NBTI card, so every pFET keeps a zero shift under a card and the stopped ring
ages its enable nFETs alone. They are off while the ring runs, so a stopped profile's period must move by
less than 0.1% from fresh in both the prediction and the closed loop, or the step fails.

Prediction
----------

The prediction iterates the ring's input slews. Each stage's load for an output edge is the wire and the next
stage's ring-pin capacitance for that edge (``rise_capacitance`` for a rising net), and the last stage adds
the buffer's input capacitance. Delay, slew and pin capacitance come from the calculator (doc/calculator.rst)
for the ring-pin arc with the enable pin at its running level, at that stage's shifts. The pin capacitance
is the Liberty's (the largest median input charge of the pin's side states over the table, over vdd).
Starting from the middle slew of the table, the slews are carried around the ring edge by edge (a rising
input makes a falling output, which is the next stage's falling input) until all 2N slews repeat within
0.1% of their value one lap earlier. A ring that needs more than 100 laps fails, and so does a slew or load
outside a table, because the calculator never extrapolates. The 11-stage rings settle in 3 laps.

The period is the sum over the stages of the rise and the fall delay. A rising start at stage 1 takes the fall
delay of odd stages and the rise delay of even ones, and a falling start the others, so the two arrivals at
``ring_out`` differ and sum to the period.

Views and OpenSTA
-----------------

For each profile and age the step writes ``build/ring/PROFILE/AGE/``:

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``ring.v``
     - the ring broken at the net from the last stage to stage 1 into ``ring_in`` and ``ring_out``, with
       ``ENB`` a port and the buffer on ``ring_out``
   * - ``ring.spef``
     - one lumped capacitance of ``wire_pf`` on each ring net, in the Liberty's units
   * - ``ring.sdf``
     - SDF 3.0 with one IOPATH ``(rise) (fall)`` per instance for its ring arc and the buffer's, in ns with
       9 decimals
   * - ``period.json``
     - the slews, loads, delays and shifts of every instance, the arrivals, the periods of the iteration,
       of OpenSTA through the SDF, of OpenSTA's own calculation (fresh) and of the closed loop, and the shifts
       and duty factors of stage 1 and the buffer

OpenSTA 3.1.0 reads a D_NET that holds capacitance and no resistor with no warning, and then drops its
capacitance, so the driver sees its pin loads alone. ``ring.spef`` therefore ties every pin of a net to the
net's capacitance node by a resistor of 0 ohm. The STA runner reads the wire of every ring net back from
``report_net`` and fails when it differs from ``wire_pf`` by more than 1e-8 pF.

``clockwear/sta/ring.tcl`` reads the Liberty of the profile's corner, ``ring.v``, ``ring.spef`` and
``ring.sdf``, holds ENB at its running level with ``set_case_analysis``, disables every stage's enable arc
(OpenSTA merges the slews of every arc into a pin), sets the solved slews on ``ring_in`` and stage 1's
ring-pin capacitance on ``ring_out`` per edge, and the buffer's load on ``buffer_out``. It reports each
instance's rise and fall delay (``report_dcalc``), the arrival at ``ring_out`` for a rising and a falling
``ring_in`` (``find_timing_paths -unconstrained``, each result read before the next call because OpenSTA
3.1.0 crashed when one was read after a second call), and the annotation (``report_annotated_delay -cell``).
The run fails on a non-zero exit, any warning or error line, a report line that does not parse, and a cell
arc on the ring path or the buffer that the SDF leaves unannotated. The enable arcs and every net arc are
unannotated by design.

Two comparisons must lie within 0.5%, for each instance's rise and fall delay and for each of the two
arrivals separately:

* at every age, OpenSTA through the SDF against the iteration, which checks the SDF writer;
* for the fresh ring, OpenSTA's own delay calculation from the Liberty and the SPEF, without the SDF, against
  the iteration, which checks the iteration by a second computation.

The sum of the arrivals alone could not catch a swapped SDF, because swapping ``(rise)`` and ``(fall)`` in
every IOPATH only exchanges the two arrivals. The planted fault ``sdf_edges_swapped`` does that and is
caught (``tests/test_ring_sta.py``, through signoff's faults check).

Closed loop
-----------

``clockwear/decks/ring.sp`` is the whole ring in ngspice: the sources netlists of the corner
(``build/sources/CORNER/CELL.spice``, the extracted netlists with a gate source on every device), the wire
capacitors, ENB as a DC source at its running level, and the buffer with its load. The ring nets start from
alternating levels by ``.ic``, which puts a single travelling edge into the ring at once. One deck holds
every age of a profile. Each age sets the gate sources that change with ``alter`` and runs with the print
step of the fresh ring, a two-hundredth of its predicted period, so that the fresh and aged rings are
compared at one step.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Rule
   * - stop time
     - (3 + 10 + 1) x 1.15 of the age's own predicted period, so that a ring slower than its prediction by
       the whole bound still gives its crossings
   * - period
     - the mean of 10 periods of ``ring_out`` between rising 50% crossings, after 3 periods
   * - stopped
     - no 50% crossing of ``ring_out`` in the last 2.3 predicted periods, which fails
   * - not settled
     - the 10 periods spread by more than 0.1% of their mean, which fails

Each of the 10 periods is measured in ngspice itself, because ``echo`` prints 6 digits and a difference of
crossing times near 35 ns would round to 0.1 ps. The pool fails a deck on any error line of ngspice, a step
too small among them, but not on a warning. The logs of the ``ring11``, ``ring11_pfets`` and ``ring3_short``
decks, run by hand on a build whose tables equal those of the run of commit f4b2510, hold no warning, and
their one note is ngspice's "No compatibility mode selected", which every deck of the project prints.

Gate
----

The period that OpenSTA gives through the SDF (the sum of its two arrivals) must lie within 10% of the
closed-loop period at every profile and age of ``[ring] profiles``, the specification's bound over whole timed
paths. A miss fails the step and CI. The report also gives the period change from fresh, predicted and
closed loop, which is the figure that a measured frequency is compared with, and their ratio.

``[ring] listed`` holds profiles that miss the bound. Each runs with the others as a score, and stands in
``signoff/pending`` under ``clockwear:ring:PROFILE`` with its measured errors. The step fails when a listed
profile misses and its row is absent or states other errors, and when it passes and its row remains.

Results
-------

The figures come from the ``.ci/run`` of commit f4b2510 on a clean clone on 2 cores
(``build/reports/ring_periods.csv``, copied to ``reports/ring/periods.csv``), at tt_125C_1v80. Its ring stage
ran 14 closed-loop rings in 5 decks, with 186 s of ngspice CPU (13 s a ring) and 94 s of wall time.

.. list-table::
   :header-rows: 1

   * - Profile
     - Age
     - Iteration (ps)
     - OpenSTA (ps)
     - Closed loop (ps)
     - Error
     - Change, predicted
     - Change, closed loop
   * - all
     - fresh
     - 2,194.33
     - 2,194.33
     - 2,186.32
     - +0.37%
     -
     -
   * - ring11
     - day1
     - 2,194.86
     - 2,194.86
     - 2,186.88
     - +0.36%
     - +0.024%
     - +0.026%
   * - ring11
     - year1
     - 2,197.75
     - 2,197.75
     - 2,189.97
     - +0.36%
     - +0.156%
     - +0.167%
   * - ring11
     - year10
     - 2,201.41
     - 2,201.41
     - 2,193.88
     - +0.34%
     - +0.323%
     - +0.346%
   * - ring11_stopped
     - year10
     - 2,194.33
     - 2,194.33
     - 2,186.29
     - +0.37%
     - +0.000%
     - -0.001%
   * - ring11_ring_nfets
     - shifted
     - 2,348.59
     - 2,348.59
     - 2,374.25
     - -1.08%
     - +7.03%
     - +8.60%
   * - ring11_pfets
     - shifted
     - 2,407.64
     - 2,407.64
     - 2,405.57
     - +0.09%
     - +9.72%
     - +10.03%

OpenSTA's own calculation of the fresh ring gave 2,194.32 ps, and every instance's delays and both arrivals
lay within 0.5% of the iteration's. Under the PBTI card the oscillating ring at year10 gives its ring-pin
nFETs 4.81 mV, the buffer's nFETs 4.64 mV and the enable nFETs nothing, because ENB holds them off. The period
change comes from the ring nFETs (+0.328% alone, the buffer -0.005%, ``reports/ring/classes.csv``). The
stopped ring gives the enable nFETs 27.3 mV of DC shift at year10, and the period does not move
(``ring11_stopped`` day1 and year1 move the closed loop by -0.0005% and -0.0010%). The frequency change against stress time of both modes is
``reports/ring/trend.csv`` (whole decades from 1 s, and ten years), with every point of 4 a decade in
``build/reports/ring_trend.csv``:

.. image:: ring_trend.png

The predicted change is short of the closed loop's: 0.93 of it at the three ages of ``ring11``, 0.82 with
0.1 V on the ring nFETs and 0.97 with 0.1 V on every pFET. At the arc level the calculator repeats direct runs
of the same ramps within 1.6% at the ring's own slews, loads and shifts (96 delays and slews of stage 1, the
last stage and the buffer in ``ring11``, ``ring11_ring_nfets`` and ``ring11_pfets``, ``scripts/ring_study.py
arcs``), so the shortfall lies in the ramp that a table assumes. Stage 1, whose input is the slow ``ring_out`` (a rise slew of 0.54 ns under the buffer's input
capacitance), holds most of it: with 0.1 V on stage 1's ring nFET alone the prediction moves by 44.13 ps and
the closed loop by 63.55 ps (0.69), and on the other stages' by 110.32 ps and 124.97 ps (0.88)
(``scripts/ring_study.py split rings/ring11_ring_nfets.toml``, on a build whose tables and reports equal
those of that run byte for byte).

Limits
------

A short ring misses the bound. The 3-stage ring of ``tests/cases/ring/ring3_short.toml`` (enable on A,
1 fF wires, the buffer with 5 fF) is predicted 14.29% long fresh and 14.17% at year10, and stands in
``signoff/pending``. Its ``ring_out`` swings only from 0.095 V to 1.108 V, because its predicted full-swing
rise (0.905 ns, the 0.54 ns slew over 0.6) is longer than its half period (0.479 ns), while the 11-stage ring's
swings from rail to rail (-0.020 V to 1.801 V against a half period of 1.097 ns) (``scripts/ring_study.py
swing``, on the same build). Tables hold full-swing ramps, so no table-based prediction follows such a net. In
probe runs of profiles outside the project on the same build, with 1 fF wires and the buffer at 5 fF, the fresh prediction missed the closed loop by +14.3%
with 3 stages and the enable on A, and passed with +9.7% (3 stages, on B), +2.5% (5, on A), +0.28% (7, on B),
+0.37% (11, on A) and +0.10% (11, on B).

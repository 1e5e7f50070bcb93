Design review
=============

Before any design work the architecture was given to reviewers who had only
the specification and the architecture. They worked concrete cases through it,
one kind of failure each (ordinary operation, limits and errors and mode
changes, and the budgets), and reported only faults that they could show with a
failing case. The findings were checked and the architecture was fixed. Later
changes to the architecture get the same review.

The table keeps each finding with the fix and the test or run that covers it.
Where the part of the design that a finding concerns is not built yet, the last
column says so and names the cover that is planned with it.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The architecture put the nor2_1 fall entries within 2% of the shipped
       tables and the rise entries 20% to 25% off. The median therefore falls
       in the gap between the two groups, so the quoted 8.9% against the 10%
       bound is no margin and a single entry decides it.
     - high
     - The architecture (Extraction) gives the measured error ranges of the
       netlist and model pairings over the 392 nor2_1 entries. Neither model
       set reproduces the shipped tables. Reports give the median of each edge
       beside the pooled median. A cell that misses is left out of the library
       of that corner and listed with its error, and the aged corners do not
       depend on it.
     - The signoff reference check at tt_025C_1v80 and tt_100C_1v80 in CI,
       and the per-cell medians of ``python -m clockwear report``, which
       fail the build when a written cell passes 10%. With the six cells of
       release 1, the ``.ci/run`` of commit ad68f25 gave pooled medians of
       4.28% at tt_025C_1v80 and 4.38% at tt_100C_1v80, with nor2_1
       furthest at 9.26% and 9.80% (doc/characterisation.rst, Comparison
       with the kit).
   * - 2
     - Under constant gate voltage with tau = 0.2 ms, AT equals AT_sat from
       10 ms on. Once GD and EAD lower the overdrive, AT_sat falls below AT,
       and the equivalent time would need the logarithm of a negative number.
       Every use then returns NaN or raises.
     - high
     - AT is evaluated at the present overdrive, and an equivalent time is
       kept for GD and EAD only. A non-finite value at any step is an error.
     - ``tests/test_stress.py`` runs ten years of DC stress at constant gate
       voltage on the Table I card, fails on any value that is not finite,
       and checks that AT falls slightly from its peak while the overdrive
       falls. The method is described in doc/ageing.rst, Stress stepping.
   * - 3
     - Extraction wrote its netlists to a folder named fresh, the age step to
       one named year10, and signoff read the folder of the corner name, so no
       corner found its netlist.
     - medium
     - One corner name is used everywhere. It is the signoff corner, the name
       of the netlist and lib folders, and the library and file name.
     - Partly built. The fresh corners use their corner name for the netlist
       and lib folders and the library name, and ``signoff run`` in CI covers
       them through its liberty present items. The age step writes the aged
       netlists under the aged corner names. The aged libraries are not built
       yet.
   * - 4
     - With the PBTI card applied to pFETs, the default card gives about 14 mV
       at year 10. This moves the nor2_1 fall delay by about 1.3% (59.9 ps
       against 58.6 ps with the patch), which is inside the arc bound. A stated
       100 mV passed as a direct shift never goes through the patched card
       reader, so the fault would not be caught.
     - high
     - A test card is read through the card reader and gives about 0.15 V on
       the nFETs. The comparison is made at a point whose delay is well above
       40 ps, so the 2 ps floor cannot hide the change.
     - Not built yet. The faults come with the ageing laws, and the planned
       cover is the ``[[fault]]`` entry pbti_on_pfet.
   * - 5
     - With the millivolt conversion skipped, the card reader turns 3 mV into
       3 V. The calculator's range check raises before any netlist is written,
       so the fault crashes instead of failing on value.
     - medium
     - The age step writes the aged netlists before the calculator runs. The
       test compares the gate source values with a hand calculation.
     - The ``[[fault]]`` entry mv_for_v of ``signoff/sky130hd.toml``. Its
       test, ``tests/test_age.py``, ages a hand-written nor2_1 state table
       with a power-law card, writes the aged netlist and compares the
       gate source of X3 with a hand calculation.
   * - 6
     - From 1 s on, AT has saturated and the DC data carry no discharge, so
       tau, gamma, B and beta have zero derivatives. lmfit then gives no
       standard errors and the recovery test fails.
     - medium
     - The synthetic data start at 3 us, and a discharge series generated from
       the stated B and beta is added.
     - ``tests/test_fit.py`` recovers every parameter, tau, gamma, B and
       beta included, within 1% from noise-free data, and within three
       standard errors from the data of a second seed.
   * - 7
     - On xnor2_1 (A rising, B = 0, Y falling) the pull-down runs through X9,
       which is gated by the internal node ``a_47_47#``. Dropping that device
       reads the table at 0.025 V and gives 41.7 ps against 45.2 ps in ngspice
       (-7.8%). The mux2i_1 A0 arcs and the o211ai_1 side states show the same
       fault.
     - high
     - The devices of each side state are found from its two DC states,
       internal nodes included. Each side state is evaluated on its own table
       and the slowest is kept.
     - The named unseen points on xnor2_1 (A rising with B low and with B
       high) and mux2i_1 (A0 rising, S falling) in
       ``tests/cases/unseen_shifts.toml``, with a different shift on every
       device. In the ``.ci/run`` of commit d4631ec the worst of them was -1.24% (mux2i_1 S fall
       delay, -4.14 ps), and the xnor2_1 A rise case with B low gave
       -1.06% on delay against the -7.8% of the case. The rule of taking
       part is in doc/calculator.rst, Taking part and groups, and its tests
       in ``tests/test_participation.py``.
   * - 8
     - On a21oi_2 (A1 rising, A2 high, 1.5 ns slew), shifts of (0.03, 0.13) V
       read at their plain mean give 177.9 ps against 126.7 ps in ngspice
       (+40%). Shifts of (0.13, 0.03) V give -23%.
     - high
     - The first fix, a mean weighted by each group's sensitivity, failed on
       finding 15. The table is read at the plain mean of each type, and each
       group's own difference from a run that shifts it alone is added
       (findings 15 and 22).
     - The named a21oi_2 unseen points with (0.03, 0.13) V and
       (0.13, 0.03) V on the switching and held pairs. In the ``.ci/run`` of commit d4631ec they gave
       -2.37% and -1.28% on delay and -1.49% and -1.40% on slew.
   * - 9
     - The quasi-static AC form keeps 0.67 of the DC EAD at 1 kHz and gives a
       GD share of 63% at 10 years, against over 80% in Section V of
       "As-grown-Generation (A-G) Model for Positive Bias Temperature
       Instability (PBTI)". The planned 1-second check could not show the
       difference.
     - medium
     - The recoverable part takes the periodic steady state of the charge in
       each cycle and the discharge of Eq. 6 of the same paper, which gives
       ``t_eq = r^(1/n) t_on / (1 - r^(1/n))``.
     - ``tests/test_stress.py`` compares the closed form with cycle-by-cycle
       stepping at 1 kHz until it settles. The fitting report of
       ``make fit`` gives the GD share at ten years as 95.0% at 1 kHz with
       DF 0.5 and 44.9% at DC (0.5 V), beside Section V's over 80% and about
       60% (doc/ageing.rst, Defect shares).
   * - 10
     - Transients cost 0.094 s to 0.21 s by cell (0.148 s weighted), not the
       0.1 s assumed. The planned grid therefore took 94 CPU minutes (47 on
       2 cores), and 104 with one added slew index.
     - medium
     - The aged delay is the fresh table times a shift factor characterised on
       a 4 x 4 sub-grid. The budget uses the measured time of each cell and
       counts the model loads, for a total of about 61 CPU minutes.
     - CI prints the points, the decks (one model load each) and the ngspice
       CPU time of every stage. In the ``.ci/run`` of commit ad68f25 the fresh
       grids of six cells at three corners took 10,374 transients in 36 model loads (748 s of ngspice CPU, 382 s wall), and the probes
       1,766 transients in 36 model loads (357 s, 192 s), on 2 cores. The shift difference was later built
       on a 7 x 4 sub-grid of every slew and every other load (finding 16), and its CPU time is in
       finding 25.
   * - 11
     - No tt Liberty at 125 C is shipped, and the load indices differ between
       25 C and 100 C, so the 125 C grid had no defined source.
     - low
     - The indices are taken from the nearest shipped corner (tt_100C_1v80).
     - ``tests/test_config.py`` checks that tt_125C_1v80 reads the kit's
       tt_100C_1v80 file, and ``tests/test_liberty.py`` that its header
       differs from the 100 C one only in nom_temperature and the operating
       conditions' temperature. signoff's arcs check judges the 125 C tables
       against its own ngspice runs in CI.
   * - 12
     - Linear interpolation between the 0.65 ns and 1.5 ns slew indices is
       estimated to miss 5% on 17 of the 36 kit delay tables (nor2_1 A fall at
       0.5 fF gives 69.0 ps against about 75.7 ps).
     - low
     - A slew index at 1.075 ns is characterised as a probe and kept only
       where linear interpolation misses 5% or 2 ps.
     - A unit test of the probe's limits, the screen of every interval of
       both axes (doc/characterisation.rst, Grid, screen and probes) with its
       tests in ``tests/test_grid.py``, and signoff's arcs between-points
       items. In the ``.ci/run`` of commit ad68f25 the 1.075 ns row was kept in
       14 of 54 groups over the three corners, and the screen added
       7 slew and 7 load indices. The clkinv_8 A rise case
       at 125 C (466.5 ps, 59.59 fF) now passes.
   * - 43
     - a21oi_2 A1 or mux2i_1 S, 1 ns after the opposite edge, ran over 5%
       faster than its table: an internal node kept charge.
     - low
     - Documented: tables start from DC.
     - Not tested; tables carry no history.

Second review
-------------

A second reading of the architecture and the specification gave three more
cases. Each was worked with the shortest simulation that shows it, at
tt_025C_1v80 on the extracted netlists, with a series gate source on every
device as the architecture places it. All three concern parts that are not
built yet, so the rule stands in the description of that part in
``signoff/pending`` until the part is built.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The shift factor k = d / d0 fails where the fresh delay passes near
       zero. On nor2_1 (B rising, A low, Y falling, 1.5 ns slew) the fresh
       delay is -13.8 ps at 0.5 fF and +10.6 ps at 1.18 fF, while 0.08 V on
       the nFETs adds about 96 ps at every load. With k taken at 0.5 fF and
       2.78 fF and interpolated to 1.18 fF the aged delay is predicted 143 ps
       short (-133%), and at 0.16 V 294 ps short. Even at 0.65 ns slew the
       ratio misses by 8% to 12%.
     - high
     - The calculator stores the difference d - d0 on the sub-grid,
       interpolates it over slew and load and adds it to d0. In the same run
       the difference stays within 0.94 ps (0.45%) at every point. A ratio
       may stay for slew, which is always positive.
     - The calculator adds an interpolated difference to the fresh table
       (doc/calculator.rst). The named unseen point nor2_1 B rising at
       1.5 ns and the lightest load (0.5 fF) gave -0.55 ps (-0.52%) on delay
       in the ``.ci/run`` of commit d4631ec, and ``tests/test_calculator.py`` checks the difference
       form at a point between grid shifts against a hand calculation.
   * - 14
     - The card's threshold shift is not scaled to the sky130 oxide. Equal
       oxide field gives equal trapped charge, and the shift from that charge
       grows with the oxide thickness, so a 1 nm card that returns 10 mV means
       about 41 mV on the 4.1 nm device. Used unchanged, every aged library
       understates ageing about fourfold, and signoff would not notice, since
       its netlists carry the same sources.
     - high
     - The card's shift is multiplied by tox_device / tox_card before it
       enters the gate sources and the overdrive feedback, and one sky130
       shift is compared with a hand calculation that includes the factor.
     - The oxide thickness is read from the kit's model cards (4.148 nm for
       sky130_fd_pr__nfet_01v8). ``tests/test_age.py`` compares one sky130
       gate source with a hand calculation that includes the factor.
   * - 15
     - The sensitivity-weighted mean fails where devices of one type act in
       opposite senses. On xnor2_1 (B high, A rising, Y rising, 1.5 ns slew,
       2.78 fF) the pFETs gated by A give -93 ps/V and the pullup gated by
       the internal node +150 ps/V. Shifts of 0.03 V and 0.13 V then give a
       weighted mean of +0.297 V, outside the 0 to 0.16 V grid, and reading
       the table there would miss by 15.3 ps (6.7%). The nFET groups also
       have opposite signs, but the negative one is small (-9 ps/V), so their
       mean stayed in range with errors under 0.7 ps. mux2i_1 S rising shows
       the same pFET signs (-147 against +160 ps/V).
     - medium
     - The table is read at the plain mean shift of each type, and each
       group's sensitivity times its deviation from that mean is added. In
       the same run this gave errors within 2.2 ps (1.1%) on the pFET cases
       and within 0.9 ps on the nFET cases. The sensitivities are measured
       over the sub-grid loads as well as slews.
     - ``tests/test_calculator.py`` compares a two-group case of opposite
       signs with a hand calculation. The named unseen points on xnor2_1 with its pFET groups at
       0.02 V and 0.15 V gave -1.02% (B rise, A high) and +0.30% (B fall, A
       low) on delay in the ``.ci/run`` of commit d4631ec. The sensitivity form of this fix was later
       replaced by each group's own difference (finding 22).

Review of the changed calculator and ageing sections
----------------------------------------------------

One reviewer had the specification and the changed architecture (shift
difference, sensitivity correction, oxide scaling) and worked cases through it
in ngspice on the kit's netlists at 125 C. Four faults were shown, all were
accepted, and the architecture was fixed.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A sub-grid of every other slew index misses the aged slew. On nor2_1
       (B fall, 6.7 fF, 0.16 V) the slew difference is +5.5 ps at 0.053 ns
       input slew and +0.4 ps at 0.122 ns, so at (0.122 ns, 6.7 fF) the aged
       slew misses by 5.1% (0.13 V) to 6.3% (0.16 V). The a21oi_2 A1 fall
       slew misses by 5.5%, and the nor2_1 delay at (0.651 ns, 1.19 fF) by
       -5.4%. Taken from the axis with the 1.075 ns probe, the sub-grid would
       also lose an end of the table.
     - high
     - The shift differences and sensitivities are characterised at every
       kit slew index and every other kit load index, both ends included
       (7 x 4), from the kit's own seven indices. A skipped load that misses
       joins the sub-grid.
     - The unseen-shift gate, whose 120 drawn points all lie between
       sub-grid loads and slews, and the loads that finding 24 added. In the
       ``.ci/run`` of commit d4631ec every class passed (doc/calculator.rst,
       Results). signoff's aged arcs items come with the aged libraries.
   * - 17
     - Groups formed by gate node and type merge different transistors. In
       xnor2_1 the nFETs X4 (output stage) and X5 (first stage, stacked on
       X3) are both gated by B. With X3 0.06, X4 0.13, X5 0.03, X8 0.11 and
       X9 0.09 V at 1.5 ns and 2.8 fF, B rising with A low gives 178.8 ps
       against 237.7 ps (-24.8%), and with A high +26.3%. X5 is also on only
       with A and B high, so its stress differs from that of X4.
     - high
     - A group is the fingers of one logical transistor, of one type and
       with the same gate, source and drain nets.
     - Groups are found by net labels (doc/calculator.rst, Taking part and
       groups), tested in ``tests/test_participation.py`` on the kit's
       netlists. The named unseen points with the case's shifts gave -0.11%
       (A low) and -1.22% (A high) on delay in the ``.ci/run`` of commit d4631ec. The age step gives
       X4 and X5 their own duty factors.
   * - 18
     - By the architecture's own rule the sensitivity runs are about 3,000
       transients, not 1,500, and with findings 16 and 17 the release came to
       about 55 minutes on 2 cores at the first CI run's rate.
     - medium
     - A print step of a 250th of the stop time cuts the transient CPU time
       by a third, moving no delay by more than 0.08% (measured on 112
       clkinv_8 transients). Decks hold 400 points. The recounted total is
       about 79 CPU minutes, about 40 minutes on 2 cores, and above 45
       minutes CI rebuilds the shift data of a fixed sample of cells.
     - The print step of a 250th was measured again on the full a21oi_2
       grid (doc/characterisation.rst, Transient measurement), decks hold
       400 points, and each point now sets its sources by ``alter``, so that
       the model cards are not evaluated again at each point. CI prints the
       points, model loads and CPU time of every stage, and the whole
       ``.ci/run`` of commit ad68f25 took 728 s on 2 cores. With the shift
       runs, the ``.ci/run`` of commit d4631ec took 1,564 s (finding 25).
   * - 19
     - Under the dVth-in-mV fault the card's shift, a thousand times too
       large, passes the card overdrive (about 0.27 V at 125 C) within the
       first steps. The power of a negative overdrive is not a number, and the
       age step stops before any netlist is written, so the fault fails by an
       exception and not on value.
     - medium
     - Under constant gate voltage, stress stops when the overdrive reaches
       zero and every term holds its value. The fault's test asserts that the
       step completes and compares the gate source values with the hand
       value.
     - ``tests/test_stress.py`` runs a shift past the overdrive to its stop
       and a case just short of it. The ``[[fault]]`` entry mv_for_v is
       caught by ``tests/test_age.py``.

Review of the rules of taking part, groups and the correction
--------------------------------------------------------------

Building the calculator changed the architecture in four places: which devices take part in a side state,
how fingers form one group, the correction for groups away from their type's mean, and the shift runs that
feed it. Two reviews followed, each by one reviewer who had only the specification and the changed
architecture and worked cases in ngspice on the project's netlists at 125 C. The first found cases 20 to
22 in the version with a linear correction. The second found cases 23 to 25 in the version with each
group's own quadratic difference. All six were accepted and fixed as below.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Taking part was limited to paths from a switching node to a rail. On
       mux2i_1 (A0 rising, A1 high, S low, 1.5 ns, 0.5 fF) X3 conducts and
       joins Y to a node whose path to ground is off. With X3 alone at
       0.16 V ngspice gives 45.06 ps and the calculator 53.76 ps (+19.3%).
       The sweep of every left-out device found eight more such devices in
       mux2i_1, a21oi_2, o211ai_1 and xnor2_1.
     - high
     - Every active device reached from a switching node through active
       devices takes part, also where its far end is blocked
       (doc/calculator.rst, Taking part and groups).
     - ``tests/test_participation.py`` (a21oi_2 B1 with the A1 nFETs on a
       blocked node). The named unseen point with X3 at 0.15 V and every
       other device at 0.01 V (1.2 ns, 0.8 fF) gave -4.83% (-3.43 ps) in the
       ``.ci/run`` of commit d4631ec, and -2.04% (-1.45 ps) in that of
       968bf1d, on the finer fresh grid of tt_125C_1v80. The second review ran every device
       left out alone at 0.16 V (960 transients) and found none past half
       the bound.
   * - 21
     - The mean shift of a group misses where its fingers carry very
       different shifts. Four of the eight clkinv_8 nFETs at 0.15 V and four
       at 0.01 V gave 43.18 ps against 48.22 ps (-10.4%) at 1.2 ns and
       0.8 fF.
     - medium
     - Fingers of one transistor see the same stress, and the age step gives
       them equal shifts (0 mV apart in all three uses). The calculator
       refuses a group whose shifts lie more than 0.01 V apart, and the
       drawn unseen points keep a group's fingers within 8 mV.
     - ``tests/test_calculator.py``, a spread just past 0.01 V must fail.
   * - 22
     - A first-order correction, each group's sensitivity from 0 to 0.08 V
       times its deviation from the mean, missed at the ends of the shift
       range: a21oi_2 A1 fall with the switching pair at 0.16 V and the held
       pair at 0 gave -6.2%, the pFET pair -5.2%, mux2i_1 S fall with X8
       alone at 0.16 V -5.1%, and mux2i_1 X3 of case 20 -11.3%.
     - medium
     - Each group is run alone at 0.08 V and 0.16 V, and its own difference
       enters as a quadratic at the group's shift less the same at its type's
       mean.
     - Named unseen points with one group at 0.16 V and every other device
       at 0. In the ``.ci/run`` of commit d4631ec they gave +0.14%, +0.62%
       and -0.12% on delay.
   * - 23
     - The own differences were measured with the other device type at 0.
       On a21oi_2 A1 rising (1.5 ns, 0.5 fF) with the held nFET pair and
       every pFET at 0.16 V and the switching pair at 0, the calculator gave
       64.18 ps against 55.49 ps (+15.7%). B1 falling with every nFET and
       X5+X9 at 0.16 V and X4+X6 at 0 gave +10.5%, and points the drawing
       rule could give missed by up to +8.7% (o211ai_1 B1).
     - high
     - Each group is also run at 0.16 V with the other type at 0.16 V, and
       the change enters as a term in the product of the group's deviation
       and the other type's mean.
     - ``tests/test_calculator.py`` compares the term with a hand
       calculation. The five cases
       are named unseen points, and in the ``.ci/run`` of commit d4631ec
       they gave -1.03%, -1.30%, -3.34%, -1.55% and -1.98% on delay.
   * - 24
     - The shift difference is linear in load across a skipped kit load,
       but the slew difference is not. On clkinv_8 (A falling, 0.65 ns,
       220.6 fF, every device at 0.16 V) the fresh table is exact and the
       aged slew misses by +9.0%. Over every skipped load at the 0.16 V
       corners, 38 of 6,720 values missed, on nine loads of clkinv_8,
       a21oi_2, o211ai_1 and nor2_1.
     - high
     - The nine loads join the sub-grids of their pins (doc/calculator.rst,
       Shift runs). The rule that a load which misses joins the sub-grid
       stands for later checks.
     - Two named unseen points on clkinv_8 at 0.59 ns and 0.3 pF gave
       +1.49% and +1.28% on slew in the ``.ci/run`` of commit d4631ec,
       against +7.7% and +5.1% before.
   * - 25
     - The shift runs had grown to 25,424 transients, and the architecture's
       budget still counted 18,648. With the fixes of 23 and 24 the count
       came to 35,658, over the 45 minutes on 2 cores at which the
       architecture samples the cells.
     - medium
     - Every point now ends with ``destroy all``, because the plots of
       earlier points slowed a deck of 1200 points 3.6 times, and a source
       is altered only when its value changes. Decks hold 1200 points.
     - CI prints the transients, model loads and CPU time of every stage.
       In the ``.ci/run`` of commit d4631ec the shift runs took 35,658
       transients in 31 model loads (1,783 s of ngspice CPU, 929 s wall),
       the fresh grids 10,374 in 21 (545 s, 277 s) and the whole run
       1,564 s on 2 cores, so every cell is built in CI and none is
       sampled.

Review of the ring, mapping and raised-voltage sections
-------------------------------------------------------

The ring oscillator path, the mapping, and stress at raised voltage with measured frequencies were reviewed
before they were built. One reviewer had only the specification and those sections of the architecture, and
worked cases with two short ngspice runs of the kit's netlists at 125 C and a recount in Python. Five faults
were shown and accepted. The ring rows are covered since the ring was built; 27 and 28 belong to the stress
at raised voltage, which is not built and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - With the stop time at 32 predicted periods and the first crossing
       at 0.53 T, fewer than the 31 crossings needed remain once the ring
       is 4.8% slower than predicted, so a ring that the 10% gate would
       pass fails as stopped. The profiles with stated shifts (+8% and
       +10% in one deck with one stop time) would fail every run.
     - high
     - Each age stops at (3 + 10 + 1) x 1.15 of its own predicted period,
       a ring has stopped only with no crossing in its last 2.3 predicted
       periods, and every age keeps the fresh ring's print step
       (doc/ring.rst, Closed loop).
     - ``tests/test_ring_loop.py``: a 3-stage ring of the extracted cells
       stated 8% short of its measured period (fresh, and with 0.1 V on
       every pFET) gives its crossings and passes the gate at -8.0%; the
       same ring with ENB high fails as stopped; a last crossing 1 ps
       either side of the window. The ``ring11_ring_nfets`` profile runs
       1.1% slower in the closed loop than predicted and passes in every
       build.
   * - 27
     - At 1.98 V and 125 C in oscillating mode the ring nFETs carry
       0.03 mV at 1 s and 0.4 mV at 10^4 s, so the frequency ratio lies
       under a 20 us count's resolution, and a point-by-point inversion of
       a noisy series raised an error at a ratio above 1.
     - high
     - The card is fitted in frequency space through the ring prediction,
       weighted by the stated resolution, and points within three
       resolutions of 1 are shown as below resolution.
     - Not built: stress at raised voltage and measured frequencies stand
       in ``signoff/pending`` (``clockwear:raised-voltage``). The cover
       planned with them is the synthetic measured series with noise at
       the stated resolution, whose fit must recover its free parameters.
   * - 28
     - Under stopped stress the ring devices see no Vgs and the period
       moves by less than 0.1%, yet a measured ratio of 0.995 would have
       been turned into about 6 mV on every ring nFET.
     - high
     - A measured series states its stress mode and ring, and release 1
       fits only oscillating-mode series of rings without a starving
       switch.
     - Not built, as 27. The planned cover is a stopped-mode series that
       must be refused. The premise is checked today: a stopped profile
       whose predicted or closed-loop period moves by 0.1% or more fails
       the ring step (``tests/test_ring_step.py``), and
       ``ring11_stopped`` moved by at most -0.001%.
   * - 29
     - The rising start takes the fall delay of odd stages and the rise
       delay of even ones, so swapping (rise) and (fall) in every IOPATH
       exchanges the two arrivals and leaves their sum, the comparison of
       sums and the closed-loop gate unchanged.
     - high
     - Each instance's rise and fall delay and each arrival are compared
       within 0.5%, through the SDF at every age and from OpenSTA's own
       calculation without it for the fresh ring (doc/ring.rst, Views and
       OpenSTA).
     - The planted fault ``sdf_edges_swapped``, caught by
       ``tests/test_ring_sta.py`` in signoff's faults check; the
       comparison in every ring step; ``tests/test_ring_predict.py``
       carries the iteration of a synthetic 3-stage ring through its SDF
       and OpenSTA and compares both arrivals with a hand calculation.
   * - 30
     - A closed-loop ring took 15 s to 18 s of transient, not 4 s, so 16
       rings and a 35-point measured series brought the release to about
       47 minutes on 2 cores.
     - medium
     - The shorter window of 14 predicted periods and one deck of every age
       of a profile.
     - The ring stage that ``.ci/run`` prints. In the run of commit
       f4b2510 the four profiles and the listed 3-stage ring took 14
       rings in 5 decks, 186 s of ngspice CPU (13 s a ring) and 94 s of
       wall time on 2 cores, and the whole run 1,945 s.

Review of the aged libraries
----------------------------

The aged libraries added to the architecture an operating point of every aged netlist for leakage,
quiet-state shift runs for the input pins' energy, pin capacitance from the calculator's input charge, and
a check in the write step that an aged cell's netlist, shifts and tables belong to one use. One reviewer
had only the specification and that plan, and worked cases in ngspice on the kit's netlists at 125 C with
series gate sources. Five cases were reported. The project numbers them from 32, because the ring and
model-subset reviews of the architecture hold 26 to 31. Two were faults of the plan as written, two
describe what signoff can and cannot judge at the library uses, and one concerns a rule that the plan
did not state.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A netlist and a shifts file of the year1 use, both under the year10
       corner, agree with each other and with tables calculated from them,
       so the write check passes them. The wrong library differs by 0.27%
       (nor2_1 fall at 0.2 ns and 25 fF, 0.44 ps against 0.93 ps of
       ageing), which signoff's 5% cannot see.
     - medium
     - The write step also compares the use, age, frequency and base corner
       that the shifts file names with the corner's use.
     - ``tests/test_aged.py``: a shifts file and netlist of another use,
       age, frequency or base corner fail together, and a netlist of
       another use fails on its sources.
   * - 33
     - Leakage depends on gmin. o211ai_1 with A1, A2 and B1 low and C1 high
       leaks 18.2 pW at ngspice's default gmin and 9.3 pW at 1e-15 (1.96
       times), and nor2_1 with both inputs high 1.29 times.
     - medium
     - None in this release. The aged operating points use the deck of the
       fresh corners, and signoff's leakage items compare at the same
       configured gmin. They report the value at 1e-15 beside it (nor2_1
       at year10, both inputs low: 98.7 pW against 92.2 pW). Moving both
       to a lower gmin changes the fresh corners as well and is left to a
       later issue.
     - signoff's leakage items at every corner; the gap is named in this
       row.
   * - 34
     - signoff's direct runs of an aged corner cannot tell an aged table
       from a fresh one. The library uses move a delay by less than 1.2%,
       against a bound of 5%.
     - medium
     - None in signoff. The calculator is judged where the shifts are
       large: the unseen-shift gate at up to 0.16 V, and the pbti_on_pfet
       test at 0.150 V against a hand-written deck. doc/calculator.rst
       (Aged libraries) states the limit.
     - ``make validate``; [[fault]] pbti_on_pfet.
   * - 35
     - If each source were compared with the mean shift that a table was
       read at, a21oi_2, o211ai_1, mux2i_1 and xnor2_1 would be refused,
       because their stacked nFETs have other duty factors (a21oi_2 A1
       against A2 and B1, up to about 20%).
     - low
     - None needed. Each source is compared with its own device's shift in
       the shifts file, and the tables record every device's shift.
     - ``make check`` writes all six cells at the three aged corners;
       ``tests/test_aged.py`` compares every source.
   * - 36
     - With m = 0 the plan did not say what counts as stressed. Averaging
       Vgov^m over every vector would count 0^0 = 1 and give the nor2_1
       nFETs a duty factor of 1 and 0.178 V, past the shift range, so the
       fault's test would fail on the range check and not on the value.
     - low
     - None needed. A device is stressed in a vector where its Vgs passes
       its threshold, and the duty factor is summed apart from the law
       (Use profiles).
     - ``tests/test_pbti_nfets.py`` checks the card's nFET shifts against
       the hand value 0.150 V.

Review of the base corner's screen and the review draws
-------------------------------------------------------

The plan changed in two places. The fresh tables of tt_125C_1v80, on which every aged corner is built, are
refined to 3% or 1.2 ps instead of 5% or 2 ps, so that the rest of the bound is left to the shift
difference, and the survivors of review draws are run beside the fixed unseen list as a score held against
signoff/pending. One reviewer had only the specification and that plan, and worked cases by hand. Six
cases were reported.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A dropped 1.075 ns row is invisible to the screen. With 110, 150, 206
       and 250 ps at 0.283, 0.65, 1.075 and 1.5 ns the row misses its chord
       by 2.91% and is dropped, and the parabola through the grid points
       puts the slew part of the last interval at 0.62%, so a cell whose
       centre is 3.6% off is not probed, or is split on the load axis.
     - high
     - At every corner the errors of a dropped planned row replace the
       screen's slew estimate of that interval at each load index where they
       are larger, while the interval is whole. A cell split on the load
       axis keeps the measured part on its old edges, so the next round
       flags it again and splits it on slew. A cell still flagged after the
       third round stays open in the probe log, as before. In the
       ``.ci/run`` of commit 968bf1d the measured parts flagged no further
       cell at any corner, and no cell was left open.
     - ``tests/test_characterise.py``: a dropped row 2.2% off flags its
       interval and one 1.2% off does not, and a split interval drops the
       row's error. ``tests/test_grid.py``: the larger of estimate and
       measurement, in both orders.
   * - 38
     - A survivor that misses is listed and CI passes, although the
       specification lets no accuracy gate stand on the pending list.
     - high
     - Not adopted. The gate is the fixed list, drawn once with a fixed
       seed, and a miss there fails the step. Survivors are kept because
       they missed, so they are no fair sample, and they are a score. A
       listed survivor does not withhold its arc from the libraries,
       because it lies at shifts of up to 0.16 V, while the library uses
       give at most 4.83 mV.
     - ``tests/test_validate.py``: a listed miss passes the step, an
       unlisted miss and a listed pass fail it, and a fixed point that
       misses fails even when listed.
   * - 39
     - With ``--cell`` a survivor of another cell is not judged, so its
       stale row or a new miss is not seen.
     - medium
     - None needed. ``make validate`` and CI name no cell, so every
       survivor is judged there. doc/calculator.rst (Review draws) states
       the rule for a run with ``--cell``.
     - ``tests/test_unseen.py``: the row of a survivor that was not run is
       neither required nor stale.
   * - 40
     - Two survivors named "nor2_1 A fall" and "nor2_1-A fall" under one
       seed share the pending key, so one of them can never be listed.
     - medium
     - The list refuses two survivors whose keys are the same.
     - ``tests/test_unseen.py``: names that differ only in a space and a
       hyphen fail.
   * - 41
     - The plan quoted 221.52 ps against 233.41 ps as -5.10%, which is
       -5.09% to two places, and an error of -11.674 ps against a bound of
       11.6705 ps prints as equal to its bound.
     - low
     - The pending row is compared with the text of the same formatter that
       validate prints, and a missing row is reported with the text to add.
       The documents quote the review's figure as -5.1%. A miss that prints
       as equal to its bound is still a miss, and its row says so.
     - ``tests/test_unseen.py``: a listed figure that differs in the last
       digit fails.
   * - 42
     - ``base_limit_pct = 3.0`` with ``base_limit_ps = 2.0`` was accepted,
       leaving nothing to the shift difference below 67 ps.
     - low
     - The base bound must lie below the probe bound in both terms. The
       values in clockwear.toml both pass from floor to percentage at
       40 ps, so the share is 2% or 0.8 ps at every value.
     - ``tests/test_config.py``: a base floor of 2.0 or 2.5 ps, or a base
       percentage of 5%, fails.

Review of the model subset
--------------------------

The model subset of the architecture (the kit's sections with only the two device blocks in the decks,
and the equivalence with the whole library on every build) was reviewed before it was built. One reviewer
had only the specification and that plan, and compared the whole library with a subset in ngspice: the
nor2_1 delays, slews, supply charge and leakage at five process corners at 125 C, the leakage of all six
cells at three temperatures, and a 5-stage ring with year10 gate sources. All were identical to 16
printed digits. One fault was shown and accepted. Its number is that of the architecture's review.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Every kit file is dated 1970, so a 20 mV change of ``sw_vth0`` in
       ``parameters_fet_tt.spice`` keeps the file's size and date while its
       SHA-256 changes, and the nor2_1 fall delay moves from 124.83 ps to
       152.29 ps. With model digests kept by size and date, the decks keep
       their cached results, and the equivalence either passes on stale
       models or blames a correct subset.
     - medium
     - Model files are read and hashed in full whenever a cache key is
       made, and the stored digests are gone. The subset is written on
       every build, and ``subset.json`` holds the digests of the kit files
       that it was cut from, which every step that builds a deck checks.
       The equivalence decks bypass the cache.
     - ``tests/test_pool.py``: one byte of a model file changed with its
       size and date kept gives a new cache key, with a new and with the
       same digest object. ``tests/test_subset.py``: the same edit of the
       kit's ``models_fet.spice`` stops the use of the subset. The
       equivalence runs in every build (doc/characterisation.rst, Model
       subset).

The review also refused mismatch and Monte Carlo sections, because the subset draws other samples than
the whole library (leakage 53.2 pA against 50.7 pA in its trial), and asked that only ``models_fet.spice``
be replaced in the kit's own ``.lib`` section, so that a later kit's overrides still apply. Both are built
(``tests/test_subset.py``).

Review of the leakage definition
--------------------------------

The leakage definition (the power of the VPWR and VPB sources at each operating point, with gmin at
1e-18 S in every deck and in signoff's ``[spice] options``, checked against 1e-21 S) was reviewed while
its first code stood uncommitted, and the code was changed to the review's fixes before any of it was
committed. The plan had named 1e-15 S, but a trial of the states deck on KLU at tt_025C_1v80 found that 1e-15
against 1e-18 misses 1% or 0.01 pW in 8 of the 42 states (clkinv_8 with its input low by 5.8%), so the
reviewed plan took 1e-18. One reviewer had only the specification and that plan, and ran the operating
points of the six cells at every fresh and aged corner with four gmin values, both of ngspice's solvers
and several tolerances and start values, and 2,808 transients of 11 arcs at three corners. The value of
1e-18 held: against 1e-21 the largest difference on fresh netlists was 4% of the bound at 25 C, and the
transients agreed within 0.0008% in delay and 0.023% in slew. Three faults were shown and accepted.
With the fixes built, ``scripts/gmin_sweep.py`` repeated the trial on the Sparse solver with the floor of
0.002 pW (doc/characterisation.rst, Leakage): 1e-15 against 1e-18 misses in 23 of the 42 states.

.. list-table::
   :header-rows: 1
   :widths: 3 30 7 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - With ``.option klu`` the operating points of the aged netlists give
       wrong supply currents: the year10 o211ai_1 at 125 C with A1=0, A2=1,
       B1=0 and C1=1 gives -238.47 pW from VPWR and VPB against 70.62 pW
       returned at ground (70.617 pW with the Sparse solver), so the source
       currents miss Kirchhoff's current law by 309 pW. gmin=1e-21 gives
       the same wrong value, so the convergence check passes it. Fresh
       netlists show it on the ground side (mux2i_1 with every input high at
       25 C, 8.12 pW from the supplies and 22.08 pW at ground).
     - high
     - The operating-point decks run with ngspice's Sparse solver
       (``[measure] op_options``, where ``klu`` is refused), and the
       transients keep KLU, with which they agree within 0.0044%. The states
       step records the current of every source of a cell and fails a state
       whose currents do not sum to zero within 1% of its leakage or
       0.002 pW.
     - ``tests/test_states.py``: the review's currents fail the balance by
       309 pW; 1.05% and 0.95% more and less current returned, and 0.0021 and
       0.0019 pW under the floor; a missing current fails; the states deck
       selects Sparse. ``tests/test_config.py``: ``klu`` in ``op_options``
       is refused.
   * - 33
     - The convergence check ran at tt_025C_1v80 alone, while the three
       aged libraries, where case 32 lives, write leakage as well.
     - medium
     - Every states run (the fresh corners in the states step, the aged
       corners in the age step) runs each corner's deck again at the
       reference gmin and keeps both values. ``python -m clockwear
       leakage`` judges every state of every corner, fresh and aged.
     - ``tests/test_leakage.py``: states with both runs are compared state by
       state; states at another gmin or reference gmin, without the
       reference value, or older than their netlist fail.
   * - 34
     - A floor of 0.01 pW is 74% of o211ai_1's leakage with every input
       low at 25 C (0.0134 pW), so the gmin error of 1e-15 there (0.0035 pW,
       26%) passed under it.
     - low
     - The floor is 0.002 pW, for the convergence and the current balance
       alike. The largest difference between 1e-18 and 1e-21 that the
       review found was 0.0004 pW.
     - ``tests/test_leakage.py``: 0.0095 and 0.0105 pW under a floor, in both
       orders; ``tests/test_states.py``: the balance floor.

Ageing
======

clock-wear turns a stated threshold-shift law into a shift on every transistor of a cell. A model card
states the law, a use profile states how the cell is operated, and the states step gives the bias of
every device in every input vector. The age step combines them into one dVth for each device and writes
an aged netlist in which a voltage source in series with each gate carries that shift. The laws are
those of "As-grown-Generation (A-G) Model for Positive Bias Temperature Instability (PBTI)", Sections
III and IV.

Laws and model cards
--------------------

Two laws are implemented. Every shift in the code is in volts and every time in seconds.

.. list-table::
   :header-rows: 1

   * - Law
     - Card name
     - dVth
     - Parameters
   * - power law, Eq. 1
     - ``power``
     - A Vgov^m t^n
     - A, m, n
   * - A-G, Eq. 2 to Eq. 6
     - ``as-grown-generation``
     - GD + EAD + AT
     - GD = g1 Vgov^m1 t^n1, EAD = g2 Vgov^m2 t^n2,
       AT = p1 exp(p2 Vgov) (1 - exp(-(t/tau)^gamma)), discharge (1 + B T^beta)^-1

A card (TOML, under ``cards/``) states the law, the device type it applies to, the temperature at which
it holds, the oxide thickness its parameters refer to, and each parameter as a value with its unit. The
reader accepts ``mV`` or ``V`` for the shift prefactors A, g1, g2 and p1, ``s``, ``ms`` or ``us`` for
tau, ``1/V`` for p2, ``s^-beta`` for B and ``1`` for exponents, and converts once to volts and
seconds. A card without a unit, with an unknown law, a missing or unknown parameter, or any unreadable
entry is an error. Each parameter must also lie in the range that its role in the law allows: time
exponents (n, n1, n2, gamma, beta) and tau above 0, and voltage exponents (m, m1, m2), the slope p2 and
the prefactors (A, g1, g2, p1, B) at 0 or above. In a probe of the tool at the review of issues 9, 14
and 17, a negative n1 gave 0.02 mV where the card gives 4.83 mV. ``cards/pbti_ag.toml`` holds Table I of the A-G paper for nFETs at 125 C, with the
paper's equivalent oxide thickness of 1 nm (Section II). Release 1 states no NBTI law, so pFETs keep
their threshold unless a card or a use states a pFET shift.

The card was extracted from nFinFETs with a Hf-based high-k stack and a metal gate at that 1 nm
("As-grown-Generation (A-G) Model for Positive Bias Temperature Instability (PBTI)", Section II). PBTI
came to prominence with high-k dielectrics, while the NBTI of pFETs remains the critical instability of
Si-based stacks ("A brief overview of gate oxide defect properties and their relation to MOSFET
instabilities and device and circuit time-dependent variability", Section 1). The sky130 devices have an
oxide of 4.15 nm, so on them the card is a stated model, mapped by oxide field (Oxide scaling), and not a
calibrated one. It remains so until a measured stress series of sky130 devices calibrates it.

Each aged library names what made it in its library-level ``comment``: the base corner, the use with its
temperature, supply, age and stress cycles a second, and the cards, or the stated shifts of a use that
gives them. A copy of the file found alone therefore says what it models.

Oxide scaling
~~~~~~~~~~~~~

The card's parameters belong to its own oxide. A sky130 device is mapped to the card by equal oxide
field, Vgov_card = Vgov tox_card / tox_device, and the card's shift is scaled back by the inverse
factor, dVth = dVth_card tox_device / tox_card, because equal field traps equal charge and the shift of
that charge grows with the oxide thickness. The device's thickness is the ``toxe`` of the model cards
that the kit's combined models load for the corner's process, read through the device's subcircuit. It
is 4.148 nm for sky130_fd_pr__nfet_01v8 and 4.23 nm for sky130_fd_pr__pfet_01v8_hvt. All bins of a
model must agree within 0.1%, or the step fails.

Stress stepping
~~~~~~~~~~~~~~~

Time is stepped on a log grid from 1 ns to the age, with 20 steps a decade (fewer is an error). GD and
EAD each keep an equivalent time: after the overdrive changes, the present value is mapped to the time
at which the new overdrive would have produced it, and the step continues from there. AT saturates
within milliseconds, so it is evaluated at the present overdrive. Two modes use the same stepper.

.. list-table::
   :header-rows: 1

   * - Mode
     - Overdrive at each step
     - Used for
   * - ``field``
     - the start value, since the accumulated shift is added to the gate voltage
     - synthetic stress data, as the paper measured them (Section II)
   * - ``gate``
     - the start value less the accumulated card shift
     - every use

Under constant gate voltage the overdrive can reach zero. Stress then stops and every term holds its
value, because a device with no overdrive is not stressed and a power of a negative overdrive is
undefined. The time of the stop is kept in the shifts file. A value that is not finite at any step is
an error.

AC stress
~~~~~~~~~

A device stressed with duty factor DF at frequency f accumulates GD over DF t with no recovery. The
recoverable terms (EAD and AT) charge during each on phase, t_on = DF / f, by equivalent time, and are
discharged at the end of each off phase by r = (1 + B T_off^beta)^-1, T_off = (1 - DF) / f (Eq. 6). At
the periodic steady state a power-law term has the closed form t_eq = r^(1/n) t_on / (1 - r^(1/n)). AT
has no closed form for general gamma and its balance of charge and discharge is solved by bracketing.
Both are evaluated at the present overdrive. Before the first cycles have settled, the recoverable
terms are taken as the lesser of the steady state and their value without recovery after DF t, which
bounds them from above. DF = 1 is DC and DF = 0 gives no shift. The power law states no recovery, so
under AC it keeps its whole shift over DF t.

Use profiles
------------

A use (TOML, under ``uses/``) states the temperature, vdd, age, and either a stress or the shifts
themselves.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``temperature_c``, ``vdd_v``
     - must equal those of the corner that is aged, and the card's temperature
   * - ``age_s``
     - age in seconds (a Julian year is 31,557,600 s)
   * - ``frequency_hz``, ``frequency_reason``
     - stress cycles a second of every input, with the reason for the value
   * - ``[probability]``
     - static probability of each input pin; ``default`` (0.5 unless stated) for the others
   * - ``[shift_v]``
     - shifts stated directly, as ``nfet`` and ``pfet``, and per device under ``[shift_v.device]``

The three library uses ``uses/day1.toml``, ``uses/year1.toml`` and ``uses/year10.toml`` age the cells
at 125 C and 1.8 V with every input at probability 0.5 and 10 MHz. The frequency is that of a 100 MHz
clock with an input activity of 0.2 transitions a cycle, which gives 2e7 transitions and 1e7 full
stress cycles a second.

For each device the states step gives Vgs and the BSIM4 threshold voltage of the device's operating
point in every input vector. A device is under stress in a vector where its Vgs, taken positive for an
nFET and negative for a pFET, exceeds its threshold. Its duty factor is the summed probability of those
vectors, and its stress overdrive is their probability-weighted mean of |Vgs| - |Vth0|. A device of a
type that no card covers keeps a zero shift.

Aged netlists
-------------

``clockwear age`` writes, for every aged corner of ``clockwear.toml`` and every extracted cell,
``build/shifts/CORNER/CELL.json`` (each device's duty factor, overdrive, card terms, stop time and
dVth) and ``build/netlists/CORNER/CELL.spice``. The netlist is the extracted one of the base corner
with every gate moved to a new node and a source from it to the driving net::

   X3 Y g_x3 VGND VNB sky130_fd_pr__nfet_01v8 ...
   Vbti_x3 g_x3 B -0.00482582

The source is -dVth on an nFET and +dVth on a pFET, so a positive dVth always makes a device slower.
Each source is named after its device, and ``clockwear.gates.read_gate_sources`` reads the values
back. The source is placed whatever the model card, so signoff's direct runs of an aged corner
simulate the same shifts. The step then runs the operating points of every aged netlist in every input
state, one deck an aged corner, into ``build/states/CORNER/CELL.json``, and the aged libraries take their
leakage from them.

.. list-table:: nor2_1 at tt_125C_1v80_year10 (the ``.ci/run`` of commit 8c8e301)
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Duty factor
     - Overdrive (V)
     - Card overdrive (V)
     - dVth (mV)
   * - X0
     - pfet
     - A
     - 0.50
     - 1.148
     - no card
     - 0
   * - X1
     - nfet
     - A
     - 0.50
     - 1.111
     - 0.2679
     - 4.83
   * - X2
     - pfet
     - B
     - 0.25
     - 1.148
     - no card
     - 0
   * - X3
     - nfet
     - B
     - 0.50
     - 1.111
     - 0.2679
     - 4.83

The same nFETs carry 0.38 mV after one day and 2.34 mV after one year. At 10 MHz nearly all of the
shift is GD: at ten years EAD and AT add 3.8 uV and 2.1 uV to the card's 1.158 mV of GD, because the
periodic steady state at 50 ns off phases discharges them almost completely. The architecture's
estimate of about 14 mV at ten years kept the EAD that the steady state removes. Across the six cells
the largest nFET shift at ten years is 4.83 mV. The shifts of all three uses take about 2 s, and the
operating points of the aged netlists took 27 s of ngspice CPU and 18 s wall in the ``.ci/run`` of
commit 8c8e301.

Library uses
------------

Each library use gives an aged corner of its own at 125 C and an aged Liberty file named after it
(doc/calculator.rst, Aged libraries). The figures in this section come from the ``.ci/run`` of commit
3ce9cf8 on a clean clone with an empty HOME on 2 cores, which rebuilt the committed libraries and
``reports/aged/`` byte for byte. ``python -m clockwear trend`` writes them to
``build/reports/``, and ``make publish`` copies them to ``reports/aged/`` (every cell) and the plot to
``doc/age_trend_nor2_1.png``.

.. list-table:: Device shifts (mV) of the three library uses
   :header-rows: 1

   * - Cell
     - Devices
     - Type
     - Gate
     - Duty factor
     - day1
     - year1
     - year10
   * - nor2_1
     - X1, X3
     - nfet
     - A, B
     - 0.50
     - 0.378
     - 2.343
     - 4.826
   * - nor2_1
     - X0
     - pfet
     - A
     - 0.50
     - 0
     - 0
     - 0
   * - nor2_1
     - X2
     - pfet
     - B
     - 0.25
     - 0
     - 0
     - 0
   * - clkinv_8
     - X0, X2, X3, X7, X9, X12, X15, X19
     - nfet
     - A
     - 0.50
     - 0.365
     - 2.260
     - 4.655
   * - clkinv_8
     - X1, X4, X5, X6, X8, X10, X11, X13, X14, X16, X17, X18
     - pfet
     - A
     - 0.50
     - 0
     - 0
     - 0

The clkinv_8 nFETs carry less than those of nor2_1 because their threshold at 125 C is higher, so their
overdrive is lower. Every pFET keeps its threshold, since no NBTI card is stated.

The delay of each arc at the middle entry of its table (the middle slew and load index) changes from the
fresh tt_125C_1v80 table as below. Each value is the aged library's own entry, the slowest side state.

.. list-table:: Delay change from fresh at the middle table entry (ps)
   :header-rows: 1

   * - Arc
     - Slew (ns), load (fF)
     - Fresh (ps)
     - day1
     - year1
     - year10
   * - nor2_1 A to Y, fall
     - 0.282, 15.91
     - 170.49
     - +0.097
     - +0.602
     - +1.241 (+0.73%)
   * - nor2_1 A to Y, rise
     - 0.282, 15.91
     - 346.72
     - -0.001
     - -0.003
     - -0.006
   * - nor2_1 B to Y, fall
     - 0.282, 11.30
     - 136.80
     - +0.095
     - +0.586
     - +1.208 (+0.88%)
   * - nor2_1 B to Y, rise
     - 0.282, 11.30
     - 285.14
     - -0.009
     - -0.054
     - -0.111
   * - clkinv_8 A to Y, fall
     - 0.202, 93.83
     - 154.58
     - +0.069
     - +0.429
     - +0.884 (+0.57%)
   * - clkinv_8 A to Y, rise
     - 0.202, 93.83
     - 140.85
     - -0.002
     - -0.013
     - -0.027

A slower nFET slows every falling output. It speeds a rising output slightly, because the nFET that is
turning off leaves the output sooner. The middle entry follows the fresh grid of tt_125C_1v80 (nor2_1 A
has 10 slews and 9 loads, B 13 and 11). The largest relative change of the six cells at ten years is
that of a21oi_2 A2 fall, +1.375 ps (+1.10%) at 0.282 ns and 8.20 fF. The leakage of the states in which
the nFETs are off falls with the shift. The ``leakage_power`` of nor2_1 with both inputs low is
0.1002088 nW fresh and 0.09221633 nW at ten years, and that of clkinv_8 with its input low 0.1756834 nW
and 0.1630928 nW. The other states leak through the unaged pFETs and change by less than 0.001%.

.. image:: age_trend_nor2_1.png

The plot steps the year10 use through every age from 1 s to ten years, four points a decade, and reads
the calculator at the middle entry of each nor2_1 table. ``clockwear trend`` fails unless its last point
equals the entry of the year10 library.

Fitting study
-------------

``clockwear fit`` generates synthetic stress data from ``cards/pbti_ag.toml`` under constant oxide
field at overdrives of 0.7 V to 1.1 V in steps of 0.1 V, from 3 us (the paper's measurement delay) to
1e4 s at 20 points a decade. GD, EAD and AT are generated separately and summed, and a discharge series
(Eq. 6, 1 us to 1e3 s) is added, because AT has saturated by 10 ms and the DC data alone carry nothing
of tau, gamma, B and beta. Gaussian noise of 0.05 mV on the shifts and 0.003 on the discharge fraction
comes from seed 1. The data are written to ``build/reports/fit/data.csv`` and read back, so a garbled
file fails the fit.

lmfit fits the power law to the summed data and the A-G law to the components and the discharge
series, each weighted by its noise. The start values come from log-linear regressions of each term, so
the fit never starts from the stated values. The results below are from ``make fit`` on this build.
signoff's rebuilt check compares the committed CSV files in ``reports/fit/`` with those of every CI
build, and ``reports/fit/fit.png`` and ``reports/fit/divergence.png`` show the fits and the
predictions.

.. list-table:: Fitted parameters, seed 1
   :header-rows: 1

   * - Law
     - Parameter
     - Stated
     - Fitted
     - Standard error
   * - power
     - A (mV)
     -
     - 20.12
     - 0.16
   * - power
     - m
     -
     - 3.977
     - 0.033
   * - power
     - n
     -
     - 0.1745
     - 0.0011
   * - A-G
     - g1 (mV), m1, n1
     - 2.75, 5.23, 0.32
     - 2.7495, 5.2293, 0.32002
     - 0.0017, 0.0015, 0.00008
   * - A-G
     - g2 (mV), m2, n2
     - 7.28, 3.28, 0.2
     - 7.2828, 3.2793, 0.19995
     - 0.0025, 0.0011, 0.00005
   * - A-G
     - p1 (mV), p2 (1/V)
     - 0.29, 3.55
     - 0.29165, 3.5442
     - 0.00056, 0.0019
   * - A-G
     - tau (s), gamma
     - 2e-4, 1
     - 1.9959e-4, 1.0024
     - 3.6e-7, 0.0021
   * - A-G
     - B (s^-beta), beta
     - 0.79, 0.13
     - 0.79027, 0.13015
     - 0.0012, 0.0003

With seed 1, p1 and p2 lie 2.98 and 3.12 standard errors from their stated values, in opposite senses,
because the two are strongly correlated. The test with seed 2 finds every parameter within three
standard errors, and the test on noise-free data recovers every parameter within 1%.

Divergence at use bias
~~~~~~~~~~~~~~~~~~~~~~

Both fitted laws are stepped at constant gate voltage (DC) at two use overdrives in the card's frame:
the paper's use bias of 0.5 V (Section V), and 0.268 V, the overdrive of the nor2_1 nFET X3 at the
125 C library use mapped to the card's oxide. The power law, fitted at accelerated bias, predicts less
than the A-G law at every time from 1 s to 10 years, and the gap grows towards low bias. This is a
finding, not a pass mark.

.. list-table:: Power law over A-G, DC at constant gate voltage
   :header-rows: 1

   * - Time
     - 0.5 V: A-G (mV)
     - 0.5 V: ratio
     - 0.268 V: A-G (mV)
     - 0.268 V: ratio
   * - 1 s
     - 2.51
     - 0.50
     - 0.85
     - 0.13
   * - 1e4 s
     - 7.51
     - 0.81
     - 1.40
     - 0.38
   * - 1e8 s
     - 43.1
     - 0.61
     - 5.32
     - 0.48
   * - 10 years
     - 53.2
     - 0.59
     - 6.59
     - 0.47

The lifetime to a card shift of 30 mV at 0.5 V is 1.5e7 s (0.47 years) by the A-G law and 2.4e8 s
(7.5 years) by the power law, which overestimates it sixteenfold, in the sense that Section V reports.
At 0.268 V the A-G law reaches 30 mV after 9.9e11 s and the power law not within 1e12 s.

Defect shares
~~~~~~~~~~~~~

The GD share of the stated card's shift at ten years, at constant gate voltage, is given beside the
figures of Section V (Fig. 14).

.. list-table::
   :header-rows: 1

   * - Stress
     - 0.5 V
     - 0.268 V
     - Section V
   * - DC
     - 44.9%
     - 20.0%
     - about 60%
   * - AC, 1 kHz, DF 0.5
     - 95.0%
     - 66.3%
     - over 80%
   * - AC, 10 MHz, DF 0.5
     - 99.9%
     - 99.5%
     - not given

The AC share agrees with Section V in sense and size. The DC share at 0.5 V is lower than the paper's
60%, and the overdrive feedback lowers it further, since GD has the larger voltage exponent. The paper
does not state the bias of Fig. 14, so the difference is reported and not judged.

The periodic steady state is checked against stepping one 1 kHz cycle at a time (DF 0.5, 0.5 V) until
successive values differ by less than 1e-9. EAD settles after 16 cycles and AT after 9, both at the
closed-form value to six digits (0.135075 mV and 1.29588 mV).

Planted faults
--------------

Each fault is a patch under ``tests/faults/`` that signoff's faults check applies to a copy of the
project. Each patch says in its first lines that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
   * - exponents_swapped
     - the power law takes n for the voltage and m for the time
     - ``tests/test_laws.py``, the power law at one point against a hand calculation
   * - mv_for_v
     - the card reader takes millivolts as volts
     - ``tests/test_age.py``, the gate source of one aged nor2_1 netlist against a hand calculation,
       after the age step has completed
   * - pbti_on_pfet
     - the card reader gives a PBTI card to the pFETs, whatever device the card names
     - ``tests/test_pbti_nfets.py``, the aged nor2_1 fall delay from the calculator against a
       hand-written deck

Under mv_for_v every card shift is a thousand times too large. The age step still completes, because
stress stops where the overdrive reaches zero, and the test fails on the value: the X3 source reads
-0.813 V against the hand value of -3.69 mV. With the library use at ten years the same patch gives the
nor2_1 nFETs 466 mV.

The library uses shift a delay by about 1%, which no bound can tell from a misplaced shift, so
pbti_on_pfet is caught with a test card. ``tests/cases/ageing/pbti_nfet_fault.toml`` states a power law
with A = 4.3 mV, m = 0 and n = 0.25 for nFETs. With m = 0 the overdrive feedback drops out of the hand
value, and under the use of ``tests/cases/ageing/hand.toml`` (1e4 s, 10 MHz, every input at 0.5) the two
nor2_1 nFETs carry 4.3 mV x (0.5 x 1e4 s)^0.25 x 4.148 = 0.150 V. The test reads the card through the
card reader, ages nor2_1 from its tt_125C_1v80 states, and compares the calculator's A to Y fall delay at
0.2 ns and 10 fF, off the grid in both axes, with ``tests/cases/nor2_1_nfet_aged_hand.sp``. That deck holds
the extracted nor2_1 with its two nFET sources set to -0.150 V by hand. It must agree within 5% or 2 ps.
The deck also runs with its sources at 0 V, and the test fails unless the shift moves the delay by more
than twice the bound there, so that the point can tell a shifted nFET from an unshifted one.

On the build of the ``.ci/run`` of commit 968bf1d the hand deck gives 148.3 ps with the sources and
120.8 ps without them (+22.8%), and the calculator 147.5 ps (-0.6%, inside the bound of 7.4 ps). Under
the patch the nFETs keep no shift and the pFETs carry 0.153 V (X0) and 0.129 V (X2), inside the shift
range, so the calculator completes and gives 117.4 ps (-20.9%), and the test fails on the value. On the
build of 8c8e301, before the tighter screen of tt_125C_1v80, the calculator gave 144.8 ps and 114.8 ps.

Limits
------

No temperature law is stated, so a card holds only at its own temperature, and a use at another
temperature is an error. The AC form treats every input as a periodic square wave of the use's
frequency and the device's duty factor. pFETs carry no shift until an NBTI card is stated, which is
listed in ``signoff/pending`` with the later release.

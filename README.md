# clock-wear

clock-wear is a delay calculator for aged standard cells of the sky130_fd_sc_hd library. It extracts each
cell from the kit's layout with Magic, characterises it in ngspice with the kit's combined device models,
and writes Liberty files whose header is read from the kit's own. The ageing laws of a model card turn a
use profile into a threshold shift on every transistor, which the aged netlists carry as a source in
series with each gate. The delay calculator turns those shifts into aged arc delays and slews at 125 C,
from shift differences and each transistor group's own differences that the project runs in ngspice, and
a fixed list of unseen shift points judges it against direct runs. One Liberty file is written per use
(ten years at 125 C, for example), beside the fresh ones. For the shuttle's NOR ring oscillator it writes
the ring's Verilog, SPEF and an SDF of each age, predicts the period through OpenSTA, and judges it against
a closed-loop ngspice ring of the same extracted cells with every device's gate source. Every number in a
written table comes from the project's own ngspice runs.

The method is described in [doc/characterisation.rst](doc/characterisation.rst),
[doc/ageing.rst](doc/ageing.rst), [doc/calculator.rst](doc/calculator.rst) and [doc/ring.rst](doc/ring.rst),
and the findings of the
design review with their fixes and tests in [doc/design_review.rst](doc/design_review.rst).

## Set-up

The machine must have ngspice, Magic, Icarus Verilog, OpenSTA (`sta`), Yosys and `signoff` on the path,
Python 3.11 or later with venv, and the sky130A kit under `$PDK_ROOT`. On first use the Makefile creates
the virtual environment `.venv` and installs the package into it.

The main job extracts the cells, writes the model subset that every deck loads and checks it against the
kit's whole library, and builds the library of every characterised corner and every aged corner into
`build/lib/CORNER/`. The aged libraries need the shift runs at 125 C, so the main job runs them as well.
It also builds the Verilog model into `build/verilog/`, the fitting study into `build/reports/fit/`, and
the ring oscillator path of every profile under `rings/` into `build/ring/PROFILE/AGE/`:

```
make all
```

The test command also writes the aged reports, runs the unseen-shift gate, the tests and `signoff`, and
writes the reports into `build/reports/`:

```
make check
```

One run of the tool at a time may use a build folder, which it holds by `build/lock`. A second run is
refused with a message that names the holder. An interrupted step stops its ngspice runs and exits with
code 130.

`.ci/run` installs what it uses, empties `build/` and runs `make check`. Every PyPI package that the
project names (numpy, scipy, liberty-parser, matplotlib, lmfit, pytest) is served, so none is replaced.

The virtual environment holds the exact versions of `constraints.txt`, the packages that pip resolved for
`.[test]` in a new environment, with the build backend, because a new release of numpy or scipy can move
the last bit of a shift and so the committed samples, which signoff's rebuilt check compares. To move to
newer versions, install `.[test]` into a new environment without the constraints, write its
`pip freeze --all` into `constraints.txt` (keeping the setuptools line of the build backend that pip
fetched), run `make clean check publish`, and compare the committed samples with `git diff`.

| Command | Writes |
| --- | --- |
| `python -m clockwear extract` | extracted netlists of every fresh corner |
| `python -m clockwear models` | the model subset in `build/models/`: the kit's sections with only the devices that the netlists name |
| `python -m clockwear equivalence` | a sample of points on the kit's whole library and on the subset, which must agree within 1e-6 |
| `python -m clockwear states` | operating points, Vgs and threshold of every device in every input vector, with the leakage at gmin 1e-18 S and 1e-21 S |
| `python -m clockwear leakage` | the leakage of every state at every corner, fresh and aged, against its run at a thousandth of the decks' gmin, which must agree within 1% or 0.002 pW |
| `python -m clockwear arcs` | functions, timing groups, side states and quiet states |
| `python -m clockwear characterise` | fresh tables of the characterised corners, with the between-point probes |
| `python -m clockwear write` | Liberty files of the fresh and the aged corners |
| `python -m clockwear verilog` | one Verilog file of the kit's primitives and cell models, with the project's specify delays |
| `python -m clockwear age` | shifts, aged netlists and their operating points of every aged corner, at both gmin values |
| `python -m clockwear fit` | fitting study of the power law and the A-G law |
| `python -m clockwear difference` | shift differences and each group's own differences at 125 C |
| `python -m clockwear calculate` | aged tables, pin capacitance, input pin energy and leakage of every aged corner |
| `python -m clockwear trend` | device shifts and arc delay changes of the uses, and nor2_1 delay against age |
| `python -m clockwear validate` | the unseen-shift gate: direct runs against the calculator, with histograms per arc class |
| `python -m clockwear report` | kit medians and error histograms per arc class, read from signoff's report |
| `python -m clockwear compare` | leakage per state and input pin capacitance against the kit's libraries at tt_025C_1v80 and tt_100C_1v80 |
| `python -m clockwear ring` | for each ring profile and age: ring.v, ring.spef, ring.sdf and period.json, the period through OpenSTA against the closed-loop ngspice ring, and the ring reports |
| `make publish` | copies the libraries, the kit, unseen-shift, aged and ring reports and their plots of the last build to the committed samples |

## Sign-off

`signoff` is a tool that the project needs. It reads every written Liberty file with OpenSTA and Yosys,
compares its functions with the cells' transistors, runs its own ngspice decks on the extracted netlists
for delay, slew, capacitance, leakage and energy, and compares the tables with the kit's. The project's
configuration is `signoff/sky130hd.toml`, which includes the locked `signoff/sky130hd.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every cell, corner, arc class, fault and report of the specification that
is not built yet. The rows under the key `clockwear` name parts that signoff does not judge (the mapping,
and a ring profile whose prediction misses, among them). signoff prints them and passes over them, so a
`SIGNOFF PASS` with such rows left signs off what is built, and no release is made while any row stands.
signoff does not read the ring's SDF and SPEF. The ring step runs them through OpenSTA itself and fails on
any warning (doc/ring.rst).

## Results

The figures come from the `.ci/run` of commit f4b2510 on a clean clone with an empty HOME on 2 cores
(`taskset -c 0,1`, 1,945 s wall, with only editing, short study runs and a `duplicates` scan pinned to the
other cores beside it): `signoff run signoff/sky130hd.toml` (signoff 1.6c) on the build of `make check`,
with the medians per edge from `python -m clockwear report`, the unseen-shift gate of
`python -m clockwear validate`, the aged reports of `python -m clockwear trend` and the ring of
`python -m clockwear ring`. The run ended in `SIGNOFF PASS`, and it rebuilt every committed library and
report byte for byte.

| Corner | Cells written | Kit median, pooled | Rise edge | Fall edge | signoff arcs items |
| --- | --- | --- | --- | --- | --- |
| tt_025C_1v80 | all six | 4.28% | 4.48% | 4.16% | 199 of 199 passed |
| tt_100C_1v80 | all six | 4.37% | 4.61% | 4.13% | 198 of 198 passed |
| tt_125C_1v80 | all six | none shipped | | | 197 of 197 passed |
| tt_125C_1v80_day1 | all six | none (aged) | | | 199 of 199 passed |
| tt_125C_1v80_year1 | all six | none (aged) | | | 199 of 199 passed |
| tt_125C_1v80_year10 | all six | none (aged) | | | 197 of 197 passed |

The specification bounds the pooled median at 10% for extracted netlists, and signoff's delay and slew
items at 5% or 2 ps against its own ngspice runs. No kit library is shipped at 125 C, so that corner and
the three aged corners are judged by signoff's direct runs alone, the aged ones on the aged netlists with
their gate sources. The worst delay or slew item in percent was the clkinv_8 A to Y fall slew between grid
points at tt_125C_1v80_year1 (38.09 ps, 16.1 fF), 26.58 ps in the table against 25.48 ps in ngspice
(+4.34%, 1.10 ps against the 2 ps floor). The cell furthest from the kit is nor2_1 (9.14% at 25 C and
9.78% at 100 C), whose rising output lies about 20% above the kit's tables. The kit's tables lie between
those of the extracted netlist with its hvt pull-ups and a copy with standard-Vt ones (0.91 to 0.93 times
the kit). The per-cell medians and that study are in doc/characterisation.rst.

The leakage of every state is the power of the supplies at its operating point with gmin at 1e-18 S.
At each of the six corners every state agrees with a run at 1e-21 S within 1% or 0.002 pW; the furthest
was a21oi_2 with every input low at 25 C, 0.44172 pW against 0.44139 pW. Against the kit's libraries the
median ratio of leakage is 0.49 at 25 C (7.81 at ngspice's default gmin) and 0.20 at 100 C, and that of
input pin capacitance 1.06 at both corners. The specification bounds neither.

The delay calculator was judged at 142 unseen shift points at tt_125C_1v80, each run in ngspice with
every device's own gate source. Every point passed the bound of 5% or 2 ps. The fresh tables of that
corner are refined to 3% or 1.2 ps, so that the rest of the bound is left to the shift difference
(doc/calculator.rst, Interpolation and range). The one survivor of a review draw, kept as a score beside
the fixed points, passed as well (a21oi_2, -3.00% against -5.1% when drawn).

| Class | Points | Worst point | Error |
| --- | --- | --- | --- |
| fall delay negative_unate | 65 | clkinv_8 drawn 20 | -2.93% (-3.26 ps) |
| fall delay positive_unate | 9 | xnor2_1 drawn 12 | -1.70% (-3.78 ps) |
| fall slew negative_unate | 65 | o211ai_1 drawn 19 | +2.46% (+2.55 ps) |
| fall slew positive_unate | 9 | xnor2_1 drawn 19 | -1.74% (-0.97 ps) |
| rise delay negative_unate | 59 | clkinv_8 drawn 13 | -2.73% (-8.21 ps) |
| rise delay positive_unate | 9 | xnor2_1 B rise A=1 kit nFETs | -1.22% (-3.26 ps) |
| rise slew negative_unate | 59 | clkinv_8 drawn 13 | -2.49% (-6.04 ps) |
| rise slew positive_unate | 9 | xnor2_1 B rise A=1 pFET spread | +0.35% (+0.37 ps) |

The age step gives the nFETs of nor2_1 0.38 mV after one day, 2.34 mV after one year and 4.83 mV after
ten years of the library use (125 C, 1.8 V, 10 MHz, every input at probability 0.5), and the pFETs no
shift, since release 1 states no NBTI law. At the middle entry of its tables the year10 library is slower
than the fresh one by 1.24 ps (0.73%) on the nor2_1 A fall arc and 1.21 ps (0.88%) on the B fall arc. The
largest change in percent of the six cells is 1.375 ps (1.105%) on a21oi_2 A2 fall (doc/ageing.rst, Library uses). The fitting study finds that the power law fitted
at accelerated bias predicts 0.59 times the A-G shift at the paper's use bias after ten years, and a
lifetime to 30 mV sixteen times longer. signoff's faults check plants four faults, the
specification's exponents_swapped, mv_for_v and pbti_on_pfet and the project's sdf_edges_swapped, and each
is caught by its own test.

The stages of the same run, which took 1,945 s in all:

| Stage | Transients | Model loads | ngspice CPU | Wall |
| --- | --- | --- | --- | --- |
| states, at gmin 1e-18 S and 1e-21 S | 252 operating points | 6 | 43 s | 23 s |
| equivalence, whole library and subset | 330, with one operating point a deck | 6 | 135 s | 72 s |
| characterise (three corners) | 10,374 | 21 | 437 s | 221 s |
| probes (three rounds, 125 C at 3% or 1.2 ps) | 3,242 | 43 | 159 s | 83 s |
| shift runs at 125 C, quiet states included | 40,572 | 37 | 1,926 s | 982 s |
| age (operating points of the aged netlists at both gmin values) | 252 operating points | 6 | 52 s | 26 s |
| unseen shifts and the review-draw survivor | 143 | 6 | 10 s | 6 s |
| ring, closed loop of 4 profiles and the listed 3-stage ring | 14 rings | 5 | 186 s | 94 s |

The ring oscillator path, at tt_125C_1v80 (doc/ring.rst, Results). The period through
OpenSTA and the SDF must lie within 10% of the closed-loop ngspice ring, the specification's bound over
whole timed paths, at every profile and age:

| Profile | Age | Through OpenSTA (ps) | Closed loop (ps) | Error | Change, predicted | Change, closed loop |
| --- | --- | --- | --- | --- | --- | --- |
| every profile | fresh | 2,194.33 | 2,186.32 | +0.37% | | |
| ring11 (oscillating, PBTI card) | year10 | 2,201.41 | 2,193.88 | +0.34% | +0.323% | +0.346% |
| ring11_stopped | year10 | 2,194.33 | 2,186.29 | +0.37% | +0.000% | -0.001% |
| ring11_ring_nfets (0.1 V on the ring nFETs) | stated | 2,348.59 | 2,374.25 | -1.08% | +7.03% | +8.60% |
| ring11_pfets (0.1 V on every pFET) | stated | 2,407.64 | 2,405.57 | +0.09% | +9.72% | +10.03% |

The 3-stage ring of `tests/cases/ring/ring3_short.toml` misses by +14.29% and stands in `signoff/pending`,
because its `ring_out` net swings only from 0.10 V to 1.11 V. The predicted change from fresh is 0.82 to 0.97
of the closed loop's. Stage 1, driven by the slow `ring_out`, holds most of the shortfall.

## Committed samples

`liberty/` holds the three written fresh libraries and the three aged ones as small samples, and signoff's
rebuilt check compares them with the libraries of each build. `reports/aged/` holds the device shifts of
every use, the delay change of every arc at its middle table entry, and the nor2_1 delays against age, and
`doc/age_trend_nor2_1.png` their plot. `reports/kit/` holds the kit medians, the error summary per arc
class and the probe log summary, and `doc/kit_errors_CORNER.png` the error histograms. `reports/unseen/`
holds the worst unseen-shift point of every class and the histogram counts, and
`doc/unseen_errors_tt_125C_1v80.png` the histograms. These are copies of the last build that
`make publish` makes. `tests/cases/unseen_shifts.toml` was written by `scripts/draw_unseen.py`.
`reports/fit/` holds the CSV files and plots of the fitting study, generated by `make fit`, and the
rebuilt check compares the CSV files with those of each build.
`reports/print_step/` holds the two print-step comparisons of `scripts/print_step.py`. `reports/ring/` holds
the periods of every ring profile and age, the change of each device class alone, and the frequency change
against stress time at whole decades, and `doc/ring_trend.png` holds its plot. `make publish` copies them
as well.
`reports/models/equivalence.csv` holds the largest difference between the whole library and the subset at
each corner, and the two decks' CPU times, and `reports/models/leakage_gmin.csv` the leakage of every
state at every corner at the decks' gmin and at a thousandth of it. `reports/kit/leakage.csv`,
`reports/kit/pin_capacitance.csv` and `reports/kit/power_medians.csv` hold the comparison of leakage and
pin capacitance with the kit's libraries. These are copies that `make publish` makes as well.
`reports/models/gmin_leakage.csv` and `reports/models/gmin_delays.csv` were written by
`scripts/gmin_sweep.py`, and `reports/kit/nor2_1_pfet_vt.csv` by `scripts/pfet_vt.py`. The scripts import
the sources of the checkout, so they run as `PYTHONPATH=. .venv/bin/python scripts/NAME.py` from its root.

VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
CLOCKWEAR = $(PYTHON) -m clockwear
SIGNOFF ?= signoff
INSTALLED = $(VENV)/.installed

.PHONY: all netlists models equivalence states leakage compare verilog arcs tables liberty aged fit differences calculated trend validate ring signoff report test \
	check publish clean

all: liberty verilog aged fit calculated ring

# the virtual environment is made on first use and again when the package list or a pinned version changes;
# the commands run from this folder, so they import the sources here and not the installed copy
CONSTRAINTS = constraints.txt

$(INSTALLED): pyproject.toml $(CONSTRAINTS)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -c $(CONSTRAINTS) --upgrade pip
	$(VENV)/bin/python -m pip install -q -c $(CONSTRAINTS) --build-constraint $(CONSTRAINTS) ".[test]"
	touch $@

netlists: $(INSTALLED)
	$(CLOCKWEAR) extract

# the decks load the kit's sections with only the devices that the netlists name; written on every build
models: netlists
	$(CLOCKWEAR) models

states: models
	$(CLOCKWEAR) states

verilog: tables
	$(CLOCKWEAR) verilog

arcs: states
	$(CLOCKWEAR) arcs

# a sample of points on the whole library and on the subset, which must agree before any table is made
equivalence: arcs
	$(CLOCKWEAR) equivalence

# the leakage at the decks' gmin, fresh and aged, must not move when gmin drops a thousandfold
leakage: states aged
	$(CLOCKWEAR) leakage

tables: arcs equivalence leakage
	$(CLOCKWEAR) characterise

# the aged libraries need the calculator's tables, so the main job runs the shift runs as well
liberty: tables calculated
	$(CLOCKWEAR) write

aged: states
	$(CLOCKWEAR) age

fit: aged
	$(CLOCKWEAR) fit

differences: tables
	$(CLOCKWEAR) difference

calculated: differences aged
	$(CLOCKWEAR) calculate

trend: calculated
	$(CLOCKWEAR) trend

# the unseen-shift gate: direct runs against the calculator, failing on any miss; the review draws beside it
# are a score, held against signoff/pending
validate: differences
	$(CLOCKWEAR) validate

# the ring oscillator path: the period through OpenSTA against the closed-loop ngspice ring, failing on a miss
ring: liberty
	$(CLOCKWEAR) ring

# signoff's faults check runs the fault commands with the python on the path
signoff: $(INSTALLED)
	PATH="$(abspath $(VENV))/bin:$$PATH" $(SIGNOFF) run signoff/sky130hd.toml

report: $(INSTALLED)
	$(CLOCKWEAR) report

# leakage and pin capacitance against the kit's libraries, a report with no bound
compare: liberty
	$(CLOCKWEAR) compare

test: $(INSTALLED)
	$(PYTHON) -m pytest -q tests

check: liberty verilog aged fit calculated trend validate ring compare test signoff report

# the committed samples are copies of the files that the last make check built
publish:
	cp build/lib/*/sky130_fd_sc_hd__tt_*.lib liberty/
	mkdir -p reports/kit
	cp build/reports/kit_medians.csv reports/kit/medians.csv
	cp build/reports/kit_classes.csv reports/kit/classes.csv
	cp build/reports/probes.csv reports/kit/probes.csv
	cp build/reports/kit_leakage.csv reports/kit/leakage.csv
	cp build/reports/kit_pin_capacitance.csv reports/kit/pin_capacitance.csv
	cp build/reports/kit_power_medians.csv reports/kit/power_medians.csv
	cp build/reports/kit_errors_*.png doc/
	mkdir -p reports/unseen
	cp build/reports/unseen_classes.csv reports/unseen/classes.csv
	cp build/reports/unseen_histograms.csv reports/unseen/histograms.csv
	cp build/reports/review_draws.csv reports/unseen/review_draws.csv
	cp build/reports/unseen_errors_*.png doc/
	mkdir -p reports/aged
	cp build/reports/aged_devices.csv build/reports/aged_arcs.csv build/reports/age_trend.csv reports/aged/
	cp build/reports/age_trend_*.png doc/
	mkdir -p reports/models
	cp build/reports/model_subset_summary.csv reports/models/equivalence.csv
	cp build/reports/leakage_convergence.csv reports/models/leakage_gmin.csv
	mkdir -p reports/ring
	cp build/reports/ring_periods.csv reports/ring/periods.csv
	cp build/reports/ring_classes.csv reports/ring/classes.csv
	cp build/reports/ring_trend_short.csv reports/ring/trend.csv
	cp build/reports/ring_trend.png doc/

clean:
	rm -rf build

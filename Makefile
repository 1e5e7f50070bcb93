PYTHON ?= python3
CLOCKWEAR = $(PYTHON) -m clockwear
SIGNOFF ?= signoff

.PHONY: all netlists states arcs tables liberty aged fit signoff report test check clean

all: liberty aged fit

netlists:
	$(CLOCKWEAR) extract

states: netlists
	$(CLOCKWEAR) states

arcs: states
	$(CLOCKWEAR) arcs

tables: arcs
	$(CLOCKWEAR) characterise

liberty: tables
	$(CLOCKWEAR) write

aged: states
	$(CLOCKWEAR) age

fit: aged
	$(CLOCKWEAR) fit

signoff:
	$(SIGNOFF) run signoff/sky130hd.toml

report:
	$(CLOCKWEAR) report

test:
	$(PYTHON) -m pytest -q tests

check: liberty aged fit test signoff report

clean:
	rm -rf build

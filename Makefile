PYTHON ?= python3
CLOCKWEAR = $(PYTHON) -m clockwear
SIGNOFF ?= signoff

.PHONY: all netlists states arcs tables liberty signoff report test check clean

all: liberty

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

signoff:
	$(SIGNOFF) run signoff/sky130hd.toml

report:
	$(CLOCKWEAR) report

test:
	$(PYTHON) -m pytest -q tests

check: liberty test signoff report

clean:
	rm -rf build

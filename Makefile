PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CENSIZE := $(BIN)/censize
CELLS := ring_osc

export PDK := ihp-sg13g2

.PHONY: all setup netlists params update ring-gds headroom timing test pytest signoff pending clean

all: setup netlists params ring-gds

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# built views, compared with the committed ones by signoff's rebuilt check
netlists: setup $(CELLS:%=build/cells/%.spice)
params: setup build/ring_osc/params.spice

build/cells/%.spice: design/%.toml censize/templates/%.spice.j2 $(VENV)/.installed
	$(CENSIZE) netlist $* -o $@

build/ring_osc/params.spice: design/ring_osc.toml $(VENV)/.installed
	$(CENSIZE) params ring_osc -o $@

# after a change of design/*.toml: remake the committed views
update: setup
	$(foreach cell,$(CELLS),$(CENSIZE) netlist $(cell) &&) true
	$(CENSIZE) params ring_osc

# the generator takes about two seconds, so the layout is always written afresh
ring-gds: setup
	$(BIN)/python -m censize.layout gds ring_osc --design design/ring_osc.toml -o build/gds/ring_osc.gds

# studies behind the sizing and the bench settings, run while designing
headroom: setup
	$(BIN)/python study/ring_osc_sizing.py headroom

timing: all
	signoff extract signoff/osc_domain.toml ring_osc
	$(BIN)/python study/bench_timing.py

test: all pytest signoff

pytest: setup
	$(BIN)/python -m pytest -q

signoff: all
	signoff run signoff/osc_domain.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build

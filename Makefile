PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CENSIZE := $(BIN)/censize
CELLS := ring_osc
# the cores this run may use, which taskset narrows
CORES := $(shell nproc)

export PDK := ihp-sg13g2

.PHONY: all setup netlists params luts update ring-gds calibrate ring-search predict headroom startup startup-mismatch bank trim-study trim-band timing lut-checks test pytest antenna check signoff bank-pex pending clean

all: setup netlists params ring-gds luts

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --progress-bar off --upgrade pip
	$(BIN)/pip install --progress-bar off -e ".[test]"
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

# bias, f_ref, trim gain and global codes of the extracted oscillator at tt_27, read by trim_mc and vernier_mc
calibrate: setup netlists params ring-gds
	signoff extract signoff/osc_domain.toml ring_osc
	$(CENSIZE) calibrate

# gm/ID tables of the ring's devices at the specification's corners, those not built yet
luts: setup
	$(BIN)/python -m censize.ring.predict --tables --jobs $(CORES)

# refinement of the sizes on schematic ngspice from the analytic and committed designs, which writes
# design/ring_osc.toml; it carries the wiring of the last extraction, so calibrate comes first
TRIALS ?= 40
SEED ?= 1
JOBS ?= 2
ring-search: all calibrate
	$(CENSIZE) ring --f 0.9e9:1.1e9 --vdd 1.2 --trials $(TRIALS) --seed $(SEED) --jobs $(JOBS)

# the sizing model against the tune and power benches on the schematic at every corner
predict: all
	$(BIN)/python -m censize.ring.predict --jobs $(CORES)

# studies behind the sizing and the bench settings, run while designing
headroom: setup
	$(BIN)/python study/ring_osc/sizing.py headroom

startup: all
	$(BIN)/python study/ring_osc/startup.py candidates --jobs 2

# start-up under mismatch at the calibrated corner and at the worst corner and code of the startup rows
startup-mismatch: all
	$(BIN)/python study/ring_osc/startup.py mismatch --jobs 2
	$(BIN)/python study/ring_osc/startup.py mismatch --corner ff_m25 --code 127 --jobs 2

bank: all
	$(BIN)/python study/ring_osc/bank.py candidates --jobs 2
	$(BIN)/python study/ring_osc/bank.py unit

trim-study: setup
	$(BIN)/python study/ring_osc/trim.py ratios
	$(BIN)/python study/ring_osc/trim.py settle

# trim_band on the extracted netlist with other widths of the stack devices of bits 0 to 2
trim-band: calibrate
	$(BIN)/python study/ring_osc/trim.py band --jobs $(CORES)

timing: calibrate
	$(BIN)/python study/ring_osc/timing.py

# the gm/ID tables of the ring's devices at tt_27 against second runs of the same device
lut-checks: setup
	$(BIN)/python study/lut_checks.py

test: all pytest antenna predict check signoff bank-pex

# every simulation test runs in its own folder with one ngspice thread, so the tests spread over the cores
pytest: setup
	$(BIN)/python -m pytest -q -n $(CORES) --dist loadgroup

# the kit's antenna deck, which signoff leaves aside, on every built GDS
antenna: setup
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "antenna: no GDS was built in build/gds" >&2; exit 1; }
	$(BIN)/python -m censize.layout antenna build/gds/*.gds

# guard ring and isolation of every built GDS, and the sizing model's prediction table
check: ring-gds predict
	$(CENSIZE) check

signoff: calibrate
	signoff run signoff/osc_domain.toml; status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# stand-in for the extraction's misread of the bank capacitors' diffusion (pending row ring_osc:pex_bank_sd)
bank-pex: all
	$(BIN)/python -m censize.ring.pex signoff/osc_domain.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

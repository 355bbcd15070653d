VENV := .venv
PYTHON ?= $(VENV)/bin/python
SYSTEM_PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# The kit's PCell library writes a fixed file name into the temporary folder as KLayout starts, so
# every run gets a folder of its own under build/ to avoid a race with any other KLayout.
KLAYOUT_RUN = mkdir -p build/tmp/$(@F) && TMPDIR=$(CURDIR)/build/tmp/$(@F) $(KLAYOUT) -zz

# signoff runs the benches as python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# numpy's libraries start a thread a core unless told otherwise, and runs here share the cores
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# a recipe that fails leaves no fresh target behind
.DELETE_ON_ERROR:

# position OTAs: hoybq_ota is the one of one core, and hoybq_ota_xN holds N cores for each other N that
# design/capacitors.toml asks for (tests/test_positions.py keeps the two lists equal)
CORES := 2 3 4 6
POSITIONS := hoybq_ota $(CORES:%=hoybq_ota_x%)
CELLS := $(POSITIONS) hoybq_bias
COEFFICIENTS := build/design/coefficients.toml
CAPACITORS := build/design/capacitors.toml
NETLISTS := $(CELLS:%=build/cells/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
INSTALLED := $(VENV)/installed

.PHONY: all venv design netlists gds lef views tables check test signoff lock clean

all: design netlists gds lef

venv: $(INSTALLED)

$(INSTALLED): requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# steps 1 to 3 of the design flow: coefficients (with a plot beside them), then capacitors and OTA counts
design: $(COEFFICIENTS) $(CAPACITORS)

$(COEFFICIENTS): specs/voiceband.toml hoybq/flow/optimise.py hoybq/flow/specification.py hoybq/design.py hoybq/cli.py | $(INSTALLED)
	@mkdir -p build/design
	$(PYTHON) -m hoybq optimise specs/voiceband.toml --out $@ --plot build/optimise/coefficients.png

$(CAPACITORS): $(COEFFICIENTS) specs/voiceband.toml design/ota_unit.toml design/clock.toml hoybq/clock.py hoybq/flow/allocate.py hoybq/flow/chain_model.py hoybq/flow/noise.py hoybq/flow/quantise.py hoybq/flow/fleischer_laker.py hoybq/flow/check.py | $(INSTALLED)
	$(PYTHON) -m hoybq check specs/voiceband.toml --coefficients $(COEFFICIENTS)
	$(PYTHON) -m hoybq allocate $(COEFFICIENTS) --spec specs/voiceband.toml --out $@

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.spice.j2 design/sizing.toml hoybq/netlist.py hoybq/design.py | $(INSTALLED)
	$(PYTHON) -m hoybq.netlist --out build/cells $*

build/cells/hoybq_ota_x%.spice: cells/hoybq_ota.spice.j2 design/sizing.toml hoybq/netlist.py hoybq/design.py | $(INSTALLED)
	$(PYTHON) -m hoybq.netlist --out build/cells hoybq_ota_x$*

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/*.py hoybq/design.py build/cells/%.spice
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -rd out=$@ -rd netlist=build/cells/$*.spice -r layout/$*.py

build/gds/hoybq_ota_x%.gds: layout/hoybq_ota.py layout/*.py hoybq/design.py build/cells/hoybq_ota_x%.spice
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -rd out=$@ -rd cell=hoybq_ota_x$* -rd netlist=build/cells/hoybq_ota_x$*.spice -r layout/hoybq_ota.py

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/*.py build/cells/%.spice
	@mkdir -p build/lef
	$(KLAYOUT_RUN) -rd gds=$< -rd out=$@ -rd cell=$* -rd netlist=build/cells/$*.spice -r layout/lef.py

# committed copies of the generated views, which signoff compares with the built ones
views: all
	cp $(COEFFICIENTS) $(CAPACITORS) design/
	$(MAKE) --no-print-directory tables
	cp $(NETLISTS) cells/
	$(PYTHON) -m hoybq.symbol --cores $(CORES) --out cells/symbols/hoybq_bias.sym
	@mkdir -p lef
	cp $(LEFS) lef/

# tables of the design notes, from the committed design files
tables: | $(INSTALLED)
	$(PYTHON) -m hoybq.flow.tables --out doc/generated

test: | $(INSTALLED)
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hoybq.toml

# each stage timed, for the CI budget
check: | $(INSTALLED)
	@for stage in all test signoff; do \
		begin=$$(date +%s); \
		echo "=== stage $$stage"; \
		$(MAKE) --no-print-directory $$stage || exit 1; \
		echo "=== stage $$stage took $$(( $$(date +%s) - begin )) s"; \
	done

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

CELLS := hoybq_ota
NETLISTS := $(CELLS:%=build/cells/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)

.PHONY: all netlists gds lef views check test signoff lock clean

all: netlists gds lef

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.spice.j2 design/sizing.toml hoybq/netlist.py hoybq/design.py
	$(PYTHON) -m hoybq.netlist --out build/cells $*

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/*.py cells/%.spice.j2 design/sizing.toml hoybq/design.py
	@mkdir -p build/gds
	$(KLAYOUT) -zz -rd out=$@ -r layout/$*.py

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds layout/lef.py
	@mkdir -p build/lef
	$(KLAYOUT) -zz -rd gds=$< -rd out=$@ -r layout/lef.py

# committed copies of the generated views, which signoff compares with the built ones
views: all
	cp $(NETLISTS) cells/
	@mkdir -p lef
	cp $(LEFS) lef/

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/hoybq.toml

# each stage timed, for the CI budget
check:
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

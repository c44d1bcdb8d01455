# ilistack build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

PYTHON := python3
STAMP := build/stamp/pip-install
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install layout netlist signoff test check-layout clean

all: install layout netlist signoff

# Python packages
install: $(STAMP)

# Install only the dependencies that pyproject.toml lists. Every command runs from the
# project's root, so ilistack itself is imported from the tree and never from an install
# that would point at another copy, such as one that signoff makes to plant a fault.
$(STAMP): pyproject.toml
	@echo "== install: Python packages that ilistack imports"
	$(PYTHON) -m pip install --quiet $$($(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"]))')
	@mkdir -p $(@D)
	@touch $@

# Layout and matrix subcircuits
layout: $(STAMP)
	@echo "== layout: build/mag, build/gds and the matrix subcircuits"
	$(PYTHON) -m ilistack.build

# Schematic netlists and testbenches
netlist: $(STAMP)
	@echo "== netlist: xschem schematics into build/netlist and build/benches"
	bash xschem/netlist.sh

# Sign-off of every configuration
# Run every configuration before judging, so that one failure does not hide another.
signoff: layout netlist
	@mkdir -p build/log
	@rm -f build/log/signoff_*.log
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration under signoff/"; exit 1; }
	@failed=0; summary=""; \
	for config in $(CONFIGS); do \
	    log=build/log/signoff_$$(basename $$config .toml).log; \
	    echo "== signoff: signoff run $$config"; \
	    if signoff run $$config 2>&1 | tee $$log; then status=0; else status=$$?; fi; \
	    [ $$status -eq 0 ] || failed=1; \
	    summary+="$$config: $$(tail -n 1 $$log) (exit $$status)"$$'\n'; \
	done; \
	echo "== signoff: last line of each run"; \
	printf '%s' "$$summary"; \
	exit $$failed

# Tests
test: $(STAMP)
	@echo "== test: python3 -m pytest -q tests"
	@status=0; $(PYTHON) -m pytest -q tests || status=$$?; \
	if [ $$status -eq 5 ]; then echo "test: pytest collected no tests, which counts as a failure"; fi; \
	exit $$status

# Layout checks on the built GDS
# Only the cells that hold transistors, the OTA among them, are judged here. The passive cells and
# the lone guard ring have geometry tests of their own. Run the centroid check
# even when the first check fails, so that one failure does not hide another.
check-layout: layout
	@echo "== check-layout: dummies, rings and gates of every built cell with transistors"
	@status=0; \
	$(PYTHON) -m ilistack.check_layout $$($(PYTHON) -c 'from ilistack import cells; print(" ".join(f"build/gds/{cell.name}.gds" for cell in cells.TRANSISTOR_CELLS))') || status=1; \
	echo "== check-layout: gate centroids of every common-centroid pair, in x and y"; \
	$(PYTHON) -m ilistack.centroid $$($(PYTHON) -c 'from ilistack import cells; print(" ".join(f"build/gds/{cell.name}.gds" for cell in cells.PAIRS))') || status=1; \
	echo "== check-layout: outline and rings of every block"; \
	$(PYTHON) -m ilistack.check_block $$($(PYTHON) -c 'from ilistack import cells; print(" ".join(f"build/gds/{cell.name}.gds" for cell in cells.BLOCKS))') || status=1; \
	exit $$status

clean:
	rm -rf build

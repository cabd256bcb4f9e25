PYTHON ?= python3
CONFIG = signoff/link.toml
RUN ?= build/signoff
RUN_NAME ?=

.PHONY: all deps plot-deps patterns model test pytest signoff link crossings seeds loaded ci-time layout layout-png datasheet clean

all: patterns

# Python packages that measure/ imports
deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# Plotting package that scripts/datasheet.py imports
plot-deps:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

# Generated PRBS sources
patterns: deps
	$(PYTHON) scripts/patterns.py

# Behavioural model for ngspice
model: build/model/link.osdi

build/model/link.osdi: model/link.va
	mkdir -p build/model
	openvaf $< -o $@

# The link at typical, printing its figures
link: patterns model
	signoff sim $(CONFIG) link --corner tt --out build/link

# Each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst
crossings: patterns layout
	$(PYTHON) scripts/crossings.py

# Trim, enable and link benches with many mismatch seeds, written to doc/seeds.rst
seeds: patterns layout model
	$(PYTHON) scripts/seeds.py

# The link and idle benches with 15 fF more on each latch output than the extraction holds, at the five corners
loaded: patterns model
	$(PYTHON) scripts/loaded.py --extra-ff 15

# CPU time of one run of each bench and the estimate for the whole link, from signoff/link.toml
ci-time: patterns layout model
	$(PYTHON) scripts/ci_time.py

# Front end layout from the Magic script
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl </dev/null
	@test -s build/layout/frontend.gds && echo "wrote build/layout/frontend.gds"

# Picture of the layout for the documents
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/layout/frontend.gds doc/frontend_layout.png

# Datasheet figures and table from the records of a whole sign-off run, which this does not start
datasheet: deps plot-deps
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME, the name under which the datasheet gives the run in $(RUN)"; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN) --run-name "$(RUN_NAME)"

pytest: deps
	$(PYTHON) -m pytest -q tests

# The drawn front end first, then the whole link with its extraction
signoff: patterns layout model
	signoff run signoff/frontend.toml
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

PYTHON ?= python3
CONFIG = signoff/link.toml

.PHONY: all deps patterns test pytest signoff link crossings loaded layout layout-png clean

all: patterns

# Python packages that measure/ imports
deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy pytest

# Generated PRBS sources
patterns: deps
	$(PYTHON) scripts/patterns.py

# The link at typical, printing its figures
link: patterns
	signoff sim $(CONFIG) link --corner tt --out build/link

# Each block's shortest bench at the crossings of the ranges, written to doc/crossings.rst
crossings: patterns layout
	$(PYTHON) scripts/crossings.py

# The link and idle benches with 15 fF more on each latch output than the extraction holds, at the five corners
loaded: patterns
	$(PYTHON) scripts/loaded.py --extra-ff 15

# Front end layout from the Magic script
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl </dev/null
	@test -s build/layout/frontend.gds && echo "wrote build/layout/frontend.gds"

# Picture of the layout for the documents
layout-png: layout
	$(PYTHON) scripts/layout_png.py build/layout/frontend.gds doc/frontend_layout.png

pytest: deps
	$(PYTHON) -m pytest -q tests

# The drawn front end first, then the whole link with its extraction
signoff: patterns layout
	signoff run signoff/frontend.toml
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

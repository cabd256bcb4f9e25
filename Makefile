PYTHON ?= python3
CONFIG = signoff/link.toml

.PHONY: all deps patterns test pytest signoff link layout layout-png clean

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

# Front end layout from the Magic script
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl </dev/null
	@test -s build/layout/frontend.gds && echo "wrote build/layout/frontend.gds"

# Picture of the layout for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/frontend.gds doc/frontend_layout.png

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: patterns
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

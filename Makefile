PYTHON ?= python3
CONFIG = signoff/link.toml

.PHONY: all patterns test pytest signoff link clean

all: patterns

# Generated PRBS sources
patterns:
	$(PYTHON) scripts/patterns.py

# The link at typical, printing its figures
link: patterns
	signoff sim $(CONFIG) link --corner tt --out build/link

pytest:
	$(PYTHON) -m pytest -q tests

signoff: patterns
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build

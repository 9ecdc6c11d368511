PYTHON ?= python3
CONFIG := signoff/felspar_loop.toml
INT1_CONFIG := signoff/felspar_int1.toml
LAYOUT := build/layout/felspar_ota.gds build/layout/felspar_int1_sc.gds

.PHONY: sim test deps layout tables cases crossings

# loop_fast at the typical corner: ones density, supply current and integrator peaks
sim: deps layout
	signoff sim $(CONFIG) loop_fast --corner tt

# the project's test command: unit tests, the open items, then both sign-off runs whole
test: deps layout
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(INT1_CONFIG)
	signoff run $(CONFIG)

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk

layout: $(LAYOUT)

$(LAYOUT) &: layout/*.py
	$(PYTHON) layout/felspar_int1.py --out build/layout

tables:
	$(PYTHON) tools/gmid.py

cases:
	$(PYTHON) tests/make_cases.py

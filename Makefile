PYTHON ?= python3
CONFIG := signoff/felspar_loop.toml

.PHONY: sim test tables cases

# loop_fast at the typical corner: ones density, supply current and integrator peaks
sim:
	signoff sim $(CONFIG) loop_fast --corner tt

# the project's test command: unit tests, the open items, then the whole sign-off run
test:
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

tables:
	$(PYTHON) tools/gmid.py

cases:
	$(PYTHON) tests/make_cases.py

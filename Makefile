PYTHON ?= python3
CONFIG := signoff/felspar_loop.toml
# one analog configuration a drawn block, each holding one row on that block alone
BLOCK_CONFIGS := signoff/felspar_int1.toml signoff/felspar_int2.toml signoff/felspar_comp.toml signoff/felspar_clkgen.toml \
	signoff/felspar_bias.toml
INT1_LAYOUT := build/layout/felspar_ota.gds build/layout/felspar_int1_sc.gds build/layout/felspar_int1.gds
INT2_LAYOUT := build/layout/felspar_ota2.gds build/layout/felspar_int2_sc.gds build/layout/felspar_int2.gds
COMP_LAYOUT := build/layout/felspar_comp.gds build/layout/felspar_clkgen.gds
BIAS_LAYOUT := build/layout/felspar_bias.gds
LAYOUT := $(INT1_LAYOUT) $(INT2_LAYOUT) $(COMP_LAYOUT) $(BIAS_LAYOUT)

.PHONY: sim test deps layout plots tables cases crossings sinc3 flow records budget

# loop_fast at the typical corner: ones density, supply current and integrator peaks
sim: deps layout
	signoff sim $(CONFIG) loop_fast --corner tt

# the project's test command: unit tests, the open items, then every sign-off run whole; the
# blocks' short runs go one after another on two cores beside the modulator's, and their reports
# follow its own. They keep normal priority, because signoff's time-outs count wall time and a
# low-priority run starved behind the loop transients for 30 minutes; all five at once on every core
# starved the modulator's model bench past its own time-out instead
test: deps layout
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/test
	@(for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run -j 2 $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; \
	done) & \
	status=0; signoff run $(CONFIG) || status=1; wait; \
	for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); cat build/test/$$name.log; \
		[ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest gdstk

layout: $(LAYOUT)

$(INT1_LAYOUT) &: layout/*.py
	$(PYTHON) layout/felspar_int1.py --out build/layout

$(INT2_LAYOUT) &: layout/*.py
	$(PYTHON) layout/felspar_int2.py --out build/layout

$(COMP_LAYOUT) &: layout/*.py
	$(PYTHON) layout/felspar_comp.py --out build/layout

$(BIAS_LAYOUT) &: layout/*.py
	$(PYTHON) layout/felspar_bias.py --out build/layout

tables:
	$(PYTHON) tools/gmid.py

cases:
	$(PYTHON) tests/make_cases.py

# the decimator's benches and its routed flow, one run each
sinc3:
	signoff sim $(CONFIG) sinc3 -j 1 --out build/sinc3

flow:
	signoff sim $(CONFIG) flow -j 1 --out build/flow

# the fitted model's long records and the transistor overload run, outside CI, recorded in the
# long-records document
RECORDS_OUT ?= build/records
records: deps layout
	signoff sim sweeps/records.toml model_amplitude --corner tt --at mode=1,0 -j 2 --out $(RECORDS_OUT)/amplitude
	signoff sim sweeps/records.toml model_tones --corner tt,ss_cold,ff_hot,ff_hot_low --at mode=1,0 -j 2 --out $(RECORDS_OUT)/tones
	signoff sim sweeps/records.toml model_recovery --corner tt -j 1 --out $(RECORDS_OUT)/recovery
	signoff sim sweeps/records.toml recovery --corner tt -j 1 --out $(RECORDS_OUT)/recovery_transistors

# where the SNDR's margin goes, at the worst corner and mode, outside CI
BUDGET_CORNER ?= ff_hot_low
BUDGET_MODE ?= 0
budget: deps layout
	signoff sim sweeps/records.toml model_budget --corner $(BUDGET_CORNER) --at mode=$(BUDGET_MODE) -j 1 --out $(RECORDS_OUT)/budget

# the datasheets' pictures: the drawn first integrator, every drawn cell, and the curves of `make records`
plots: layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/plot_layout.py
	$(PYTHON) tools/plot_layout.py --sheet
	$(PYTHON) tools/plot_datasheet.py $(RECORDS_OUT)/amplitude

# corner crossings outside CI (make -j2 crossings); a failed run does not stop the others, and
# CROSSINGS_VIEW=--schematic repeats the schematic runs recorded in the crossings document
CROSSINGS := sweeps/crossings.toml
CROSSINGS_OUT ?= build/crossings
CROSSINGS_VIEW ?=
CROSSINGS_CORNERS := ss_cold_fastpass ff_hot_slowpass
CROSSINGS_BENCHES := switches bias clkgen comp gain pm pm_int2 settle g1c startup
CROSSINGS_RUNS := $(foreach corner,$(CROSSINGS_CORNERS),$(addsuffix .$(corner),$(addprefix crossings.,$(CROSSINGS_BENCHES))))

# modes of each bench; switches has none, g1c and startup run fast mode alone
BOTH_MODES := --at mode=1,0
modes_bias := $(BOTH_MODES)
modes_clkgen := $(BOTH_MODES)
modes_comp := $(BOTH_MODES)
modes_gain := $(BOTH_MODES)
modes_pm := $(BOTH_MODES)
modes_pm_int2 := $(BOTH_MODES)
modes_settle := $(BOTH_MODES)
modes_g1c := --at mode=1
modes_startup := --at mode=1

.PHONY: $(CROSSINGS_RUNS)

# corner crossings outside CI, one bench and one corner a run, figures in $(CROSSINGS_OUT)/*.txt
crossings: $(CROSSINGS_RUNS)

$(CROSSINGS_RUNS): $(if $(CROSSINGS_VIEW),,layout)
	@mkdir -p $(CROSSINGS_OUT)
	-signoff sim $(CROSSINGS) $(word 2,$(subst ., ,$@)) --corner $(word 3,$(subst ., ,$@)) \
		$(modes_$(word 2,$(subst ., ,$@))) $(CROSSINGS_VIEW) -j 1 --out $(CROSSINGS_OUT)/$@ > $(CROSSINGS_OUT)/$@.txt 2>&1

# ------------------------------------------------------------------------------
# Makefile    Ocels cells, views and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   := build
CELLS   := INV_X1 BUF_X2 TIEHI_X1 TIELO_X1 TAP_X1 FILL1 FILL2
SOURCES := $(wildcard ocels/*.py)

export PYTHONPATH := $(CURDIR)

.PHONY: all cells views lef test ties check signoff commit-views clean $(CELLS)

# ------------------------------------------------------------------------------
# top targets
# ------------------------------------------------------------------------------
all: cells views

check: test ties signoff

test:
	$(PYTHON) -m pytest -q tests

ties: cells
	$(PYTHON) -m ocels.checks.ties $(CELLS:%=$(BUILD)/gds/%.gds)

signoff:
	signoff run signoff/ocels.toml

# ------------------------------------------------------------------------------
# cells
# ------------------------------------------------------------------------------
cells: $(CELLS:%=$(BUILD)/gds/%.gds)

$(CELLS): %: $(BUILD)/gds/%.gds $(BUILD)/lef/%.lef

.SECONDEXPANSION:

$(BUILD)/gds/%.gds: cells/$$*/$$*.spice cells/$$*/layout.py $(SOURCES)
	$(PYTHON) -m ocels.devices cells/$*/$*.spice --out $(BUILD)/devices
	$(PYTHON) cells/$*/layout.py $(BUILD)

# ------------------------------------------------------------------------------
# views
# ------------------------------------------------------------------------------
views: lef

lef: $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.v ocels/views/lef.py
	$(PYTHON) -m ocels.views.lef $* --gds $< --out $@

# The committed views are refreshed only on request, so that signoff's rebuilt
# check compares them with what the sources give now.
commit-views: lef
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done

clean:
	rm -rf $(BUILD)

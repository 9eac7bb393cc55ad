# ------------------------------------------------------------------------------
# Makefile    Ocels cells, views and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   := build
CELLS   := INV_X1 BUF_X2 TIEHI_X1 TIELO_X1 TAP_X1 FILL1 FILL2
SOURCES := $(wildcard ocels/*.py)
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
LIBERTY := $(CORNERS:%=$(BUILD)/lib/ocels_%.lib)
NOMINAL := $(BUILD)/lib/ocels_typ_1p20V_3p30V_25C.lib

export PYTHONPATH := $(CURDIR)

.PHONY: all cells views lef extracted liberty verilog test ties exposure check signoff \
        compare commit-views clean $(CELLS)

# ------------------------------------------------------------------------------
# top targets
# ------------------------------------------------------------------------------
all: cells views

check: test ties exposure signoff

test:
	$(PYTHON) -m pytest -q tests

ties: cells
	$(PYTHON) -m ocels.checks.ties $(CELLS:%=$(BUILD)/gds/%.gds)

# The exposure rule runs on the schematics here and on the extracted netlists
# inside signoff, where a fault in a schematic needs no layout to be caught.
exposure:
	@for cell in $(CELLS); do \
	  found=$$($(PYTHON) -m ocels.checks.exposure cells/$$cell/$$cell.spice --cell $$cell) || exit 1; \
	  echo "$$found" | sed "s/^/$$cell: /"; \
	  [ "$$(echo "$$found" | tail -n 1)" = "lv_on_vddh = 0" ] || exit 1; \
	done

signoff:
	signoff run signoff/ocels.toml

compare:
	$(PYTHON) -m ocels.study.kit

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
views: lef liberty verilog

lef: $(CELLS:%=$(BUILD)/lef/%.lef)

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds cells/$$*/$$*.v ocels/views/lef.py
	$(PYTHON) -m ocels.views.lef $* --gds $< --out $@

# ------------------------------------------------------------------------------
# extraction and characterisation
# ------------------------------------------------------------------------------
extracted: $(CELLS:%=$(BUILD)/extracted/%.spice)

$(CELLS:%=$(BUILD)/extracted/%.spice) &: $(CELLS:%=$(BUILD)/gds/%.gds) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
	signoff extract signoff/ocels.toml

liberty: $(LIBERTY)

$(LIBERTY) &: $(CELLS:%=$(BUILD)/extracted/%.spice) $(wildcard ocels/characterize/*.py) \
              ocels/views/liberty.py signoff/ocels.limits.toml
	$(PYTHON) -m ocels.characterize --netlists $(BUILD)/extracted --gds $(BUILD)/gds \
	  --out $(BUILD)/lib --work $(BUILD)/characterize

verilog: $(CELLS:%=$(BUILD)/verilog/%.v)

$(BUILD)/verilog/%.v: cells/$$*/$$*.v $(NOMINAL) ocels/views/verilog.py
	$(PYTHON) -m ocels.views.verilog $* --liberty $(NOMINAL) --model $< --out $@

# The committed views are refreshed only on request, so that signoff's rebuilt
# check compares them with what the sources give now.
commit-views: lef liberty verilog
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; done
	mkdir -p lib && cp $(LIBERTY) lib/

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Makefile    Ocels cells, views and sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   := build
CELLS   := INV_X1 BUF_X2 TIEHI_X1 TIELO_X1 TAP_X1 FILL1 FILL2 LSUP_XC_X1 LSUP_LO_X1 LCRFF_X1
SOURCES := $(wildcard ocels/*.py)
CORNERS := typ_1p20V_3p30V_25C slow_1p08V_3p00V_125C
LIBERTY := $(CORNERS:%=$(BUILD)/lib/ocels_%.lib)
NOMINAL := $(BUILD)/lib/ocels_typ_1p20V_3p30V_25C.lib
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK   := $(BUILD)/block

export PYTHONPATH := $(CURDIR)

.PHONY: all requirements cells views lef extracted liberty verilog block test ties exposure levels energy check \
        signoff compare figures commit-views clean $(CELLS)

# ------------------------------------------------------------------------------
# top targets
# ------------------------------------------------------------------------------
all: requirements
	$(MAKE) cells views block

requirements:
	$(PYTHON) -m pip install --quiet -r requirements.txt

check: test ties exposure levels energy signoff

# The comparison benches' tests simulate the extracted LSUP_XC_X1 and LCRFF_X1.
test: extracted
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

levels: $(BLOCK)/ocels_block.v
	$(PYTHON) -m ocels.checks.levels $< --liberty $(CORNERS:%=lib/ocels_%.lib)

# The committed Liberty files are the ones that signoff and users read.
energy: extracted
	$(PYTHON) -m ocels.checks.energy $(CORNERS:%=lib/ocels_%.lib) --netlists $(BUILD)/extracted \
	  --work $(BUILD)/energy

signoff:
	signoff run signoff/ocels.toml

compare:
	$(PYTHON) -m ocels.study.kit

# The datasheet's layout picture and retention plot, which are committed
figures: extracted
	$(PYTHON) doc/figures/layout_picture.py LCRFF_X1
	$(PYTHON) doc/figures/retention_plot.py LCRFF_X1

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

# ------------------------------------------------------------------------------
# block
# ------------------------------------------------------------------------------
block: $(BLOCK)/ocels_block.gds

# The kit's technology LEF is copied with the Ocels18T site added, and never
# edited in place.
$(BLOCK)/ocels_tech.lef: $(KIT_LEF) block/ocels_site.lef
	mkdir -p $(BLOCK)
	sed '/^END LIBRARY/,$$d' $(KIT_LEF) > $@.part
	sed -n '/^SITE/,/^END /p' block/ocels_site.lef >> $@.part
	printf '\nEND LIBRARY\n' >> $@.part
	mv $@.part $@

$(BLOCK)/ocels_block.v: block/netlist.py ocels/library.py
	$(PYTHON) block/netlist.py --out $@

$(BLOCK)/ocels_block.odb $(BLOCK)/ocels_block.def &: $(BLOCK)/ocels_tech.lef $(BLOCK)/ocels_block.v \
    $(CELLS:%=$(BUILD)/lef/%.lef) $(NOMINAL) $(wildcard block/*.tcl)
	BLOCK_TECH_LEF=$(BLOCK)/ocels_tech.lef BLOCK_CELL_LEFS="$(CELLS:%=$(BUILD)/lef/%.lef)" \
	BLOCK_LIBERTY=$(NOMINAL) BLOCK_NETLIST=$(BLOCK)/ocels_block.v BLOCK_OUT=$(BLOCK) \
	  openroad -exit -no_init -no_splash block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	  || { tail -n 20 $(BLOCK)/flow.log; exit 1; }
	cat $(BLOCK)/report.txt

$(BLOCK)/ocels_block.gds: $(BLOCK)/ocels_block.def $(CELLS:%=$(BUILD)/gds/%.gds) block/gds.py
	$(PYTHON) block/gds.py $< --lef $(BLOCK)/ocels_tech.lef $(CELLS:%=$(BUILD)/lef/%.lef) \
	  --gds $(CELLS:%=$(BUILD)/gds/%.gds) --out $@

# The committed views are refreshed only on request, so that signoff's rebuilt
# check compares them with what the sources give now.
commit-views: lef liberty verilog
	for cell in $(CELLS); do cp $(BUILD)/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/$$cell.v; done
	mkdir -p lib && cp $(LIBERTY) lib/

clean:
	rm -rf $(BUILD)

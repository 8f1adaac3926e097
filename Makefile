# uvhold cell library

SHELL := /bin/bash
PYTHON_EXE ?= python3
CELLS := $(sort $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.tcl)))))
CONFIG := signoff/uvhold.toml
LAYOUT_SOURCES := layout/uvhold.tcl layout/build.tcl layout/build_all.sh layout/lef_wells.tcl tech/template.tcl

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/uvhold_site.lef

CORNERS := tt_025C_1v80 ss_100C_1v60
CHAR := build/char/uvhold_sc
BUILT_LIBS := $(CORNERS:%=$(CHAR)/lib/uvhold_sc__%.lib)

.PHONY: all cells netlists layouts views extract lib kit-reference signoff study-check pdn-smoke retention-schedule test clean

all: cells

cells: netlists layouts

# Export the schematics into build/ for the rebuilt check
netlists:
	NETLIST_DIR=build/cells cells/netlist.sh $(CELLS)

# Paint the layouts and write GDS and LEF
layouts: $(GDS) $(LEF)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl $(LAYOUT_SOURCES)
	layout/build_all.sh $*

build/lef/uvhold_site.lef: layout/site_lef.tcl tech/template.tcl
	mkdir -p build/lef
	tclsh layout/site_lef.tcl $@

# Characterise the extracted cells, then write the Verilog models and datasheets
lib: cells $(CHAR)/views.done

$(CHAR)/views.done: $(wildcard char/*.tcl) $(wildcard cells/*/figures.toml) $(GDS) $(LEF) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(CONFIG) signoff/uvhold.limits.toml
	rm -f $@
	tclsh char/char.tcl char/uvhold.tcl
	tclsh char/verilog.tcl $(CHAR)/lib/uvhold_sc__tt_025C_1v80.lib build/views/verilog char/uvhold.tcl
	tclsh char/datasheet.tcl char/uvhold.tcl $(BUILT_LIBS) build/views/datasheet
	touch $@

# Characterise the kit's own cells and compare them with the kit's tables
kit-reference:
	tclsh char/char.tcl char/kit_reference.tcl
	signoff run signoff/kit_reference.toml

# Copy rebuilt views over the committed ones. Copy a datasheet only for a cell
# of the built Liberty, since a cell under models in char/uvhold.tcl has none
# until it is characterised, and let any other missing file stop the copy.
views: cells lib
	cp build/lef/*.lef lef/
	cp $(BUILT_LIBS) lib/
	cp $(CHAR)/steps.toml signoff/uvhold.steps.toml
	set -e; for cell in $(CELLS); do \
		cp build/cells/$$cell/$$cell.spice cells/$$cell/; \
		cp build/views/verilog/$$cell/$$cell.v cells/$$cell/; \
		if grep -q "cell (\"$$cell\")" $(CHAR)/lib/uvhold_sc__tt_025C_1v80.lib; then \
			cp build/views/datasheet/$$cell/$$cell.md cells/$$cell/; \
		fi; \
	done

extract: cells
	signoff extract $(CONFIG)

signoff: cells lib
	signoff run $(CONFIG)

# Measure the LECTOR study's chosen pair, as the schematic has it, a second way
LECTOR_NETLIST := cells/uvhold_sc__lector_inv_1/uvhold_sc__lector_inv_1.spice
LT1_WIDTH = $(shell awk '$$1 == "XLT1" { for (i = 1; i <= NF; i++) if ($$i ~ /^W=/) print substr($$i, 3) }' $(LECTOR_NETLIST))
LT2_LENGTH = $(shell awk '$$1 == "XLT2" { for (i = 1; i <= NF; i++) if ($$i ~ /^L=/) print substr($$i, 3) }' $(LECTOR_NETLIST))

study-check:
	test -n "$(LT1_WIDTH)" && test -n "$(LT2_LENGTH)" || { echo "study-check: no LT1 W or LT2 L in $(LECTOR_NETLIST)" >&2; exit 1; }
	mkdir -p build/study/lector_sizing/settle
	set -o pipefail; cd build/study/lector_sizing/settle && ngspice -b ../../../../study/lector_sizing/leakage_settle.sp | grep leakage_settle
	tclsh study/lector_sizing/crosscheck.tcl $(LT1_WIDTH) $(LT2_LENGTH) 20f 6e-6

# Insert the headers with pdngen on a small floorplan
PDN_SMOKE_ROWS ?= 16
PDN_SMOKE_HEADER_LEF := $(patsubst cells/%/,build/lef/%.lef,$(wildcard cells/uvhold_sc__header_*/))
pdn-smoke: $(PDN_SMOKE_HEADER_LEF)
	mkdir -p build/pdn_smoke
	set -o pipefail; PDN_SMOKE_ROWS=$(PDN_SMOKE_ROWS) \
		openroad -exit -no_init -threads 1 block/pdn_smoke.tcl 2>&1 | tee build/pdn_smoke/rows_$(PDN_SMOKE_ROWS).log

# Run the retention sample that flipped on the free step, on the bench and on a free-step copy
retention-schedule: cells
	time bash tests/test_retention_schedule.sh

test: cells lib
	time $(PYTHON_EXE) tests/test_template.py
	time $(PYTHON_EXE) tests/test_poly7.py
	time tclsh tests/test_study.tcl
	time bash tests/test_header_study.sh
	time bash tests/test_benches.sh
	time $(MAKE) study-check
	time tclsh tests/test_char.tcl
	time tclsh tests/test_seq_char.tcl
	time tclsh tests/test_retention_limits.tcl
	time tclsh tests/test_views.tcl
	time tclsh tests/test_pg_pins.tcl
	time $(MAKE) kit-reference
	time signoff run $(CONFIG)

clean:
	rm -rf build

# wo cell library

MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
TCLSH ?= tclsh
PYTHON ?= $(or $(PYTHON_EXE),python3)
ROOT := $(CURDIR)

CELLS = tap_1 fill_1 fill_2 fill_4 cfglatch_1 cfgmux4_1 cfgsff_1
PACKAGE = $(wildcard tcl/wo/*.tcl) templates/dense7.tcl scripts/cell.tcl

.PHONY: all cells views update-views test test-tcl signoff study clean
.DELETE_ON_ERROR:

all: cells views

cells: $(CELLS:%=build/gds/%.gds)

# One Magic run per cell, each in its own folder
build/gds/%.gds: cells/%/layout.tcl $(PACKAGE) $(wildcard cells/*/*.cdl)
	@mkdir -p build/cells/$*
	@echo "cell $*"
	@cd build/cells/$* && WO_STEP=cell WO_CELL=$* $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "cell $* failed, see build/cells/$*/magic.log"; exit 1; }

views: build/lef/wo.lef build/doc/area.md

build/lef/wo.lef: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/views
	@echo "views $(CELLS)"
	@cd build/views && WO_STEP=views WO_CELLS="$(CELLS)" $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "views failed, see build/views/magic.log"; exit 1; }

# Area against the kit's cells, read from both LEF files
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

build/doc/area.md: build/lef/wo.lef cells/nearest.tcl tcl/wo/area.tcl scripts/area.tcl $(KIT_LEF)
	@mkdir -p build/doc
	@echo "area report"
	@$(TCLSH) scripts/area.tcl build/lef/wo.lef build/doc/area.md

# Copies the built views into the committed places; nothing else calls it
update-views: views
	cp build/lef/wo.lef lef/wo.lef
	cp build/doc/area.md doc/area.md

test: test-tcl all signoff

test-tcl:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/wo.toml

# Template study: flipped rows and tap pitches through the kit's DRC deck
STUDY_TAPS = 84 85
STUDY_DRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
STUDY_LAYOUTS = study_rows $(STUDY_TAPS:%=study_taps_%)

study: cells
	@rm -rf build/study && mkdir -p build/study
	@echo "study layouts"
	@cd build/study && WO_TAP_SITES="$(STUDY_TAPS)" $(MAGIC) $(ROOT)/studies/template/study.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@for name in $(STUDY_LAYOUTS); do \
		echo "kit DRC on $$name"; \
		(cd build/study && $(PYTHON) $(STUDY_DRC) --path=$$name.gds --topcell=$$name \
			--run_dir=drc_$$name --no_density --mp=1 > drc_$$name.log 2>&1; \
			test -f drc_$$name/$${name}_$${name}_full.lyrdb) || { echo "kit DRC did not finish on $$name"; exit 1; }; \
	done
	@$(PYTHON) studies/template/summary.py $(foreach name,$(STUDY_LAYOUTS),build/study/drc_$(name)/$(name)_$(name)_full.lyrdb)

clean:
	rm -rf build

# wo cell library

MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
TCLSH ?= tclsh
PYTHON ?= $(or $(PYTHON_EXE),python3)
ROOT := $(CURDIR)

CELLS = tap_1 fill_1 fill_2 fill_4 cfglatch_1 cfgmux4_1 cfgsff_1 cfgmux2_1 inv_1 tie_1 buf_1 buf_4 cfgpor_1
PHYSICAL = tap_1 fill_1 fill_2 fill_4
TIMED = $(filter-out $(PHYSICAL),$(CELLS))
PACKAGE = $(wildcard tcl/wo/*.tcl) templates/dense7.tcl scripts/cell.tcl scripts/rhigh_layers.py
JOBS ?= $(shell nproc)

# Liberty file of each corner
LIBRARY_typ = wo_typ_1p20V_25C
LIBRARY_slow = wo_slow_1p08V_125C
CORNERS = typ slow
LIBRARIES = $(foreach corner,$(CORNERS),build/lib/$(LIBRARY_$(corner)).lib)

.PHONY: all cells extract char char-cells views update-views update-block-picture block test test-tcl reference tile substrate signoff study clean
.DELETE_ON_ERROR:

all: cells extract char views

cells: $(CELLS:%=build/gds/%.gds)

# One Magic run per cell, each in its own folder
build/gds/%.gds: cells/%/layout.tcl $(PACKAGE) $(wildcard cells/*/*.cdl)
	@mkdir -p build/cells/$*
	@echo "cell $*"
	@cd build/cells/$* && WO_STEP=cell WO_CELL=$* $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "cell $* failed, see build/cells/$*/magic.log"; exit 1; }

# Extraction by signoff, the netlist that signoff simulates again
extract: build/extracted/done

# A netlist is replaced only when it changes, so that a cell is characterised
# again only when its own netlist moved
build/extracted/done: $(CELLS:%=build/gds/%.gds) $(wildcard cells/*/*.cdl)
	@echo "extract $(CELLS)"
	@mkdir -p build/extract build/extracted
	@signoff extract signoff/wo.toml --out build/extract/report --to build/extract/netlists > build/extract/extract.log 2>&1 \
		|| { tail -n 20 build/extract/extract.log; echo "extraction failed, see build/extract/extract.log"; exit 1; }
	@for cell in $(CELLS); do \
		cmp -s build/extract/netlists/$$cell.spice build/extracted/$$cell.spice \
			|| cp build/extract/netlists/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done
	@touch $@

# Characterisation: one ngspice session per cell and corner, run in parallel.
# The decks run in a second make, which reads the netlist times that
# extraction left, and the LEF is read only by the merge, so a layout change
# that leaves a netlist alone runs no deck.
char: extract views-lef
	@$(MAKE) --no-print-directory -j$(JOBS) char-cells

char-cells: $(LIBRARIES)

CHARACTERISER = $(addprefix tcl/wo/,char.tcl char_arcs.tcl char_deck.tcl char_measures.tcl char_output.tcl liberty_write.tcl \
	liberty_read.tcl area.tcl) scripts/char.tcl cells/nearest.tcl
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
KIT_LIBERTY_typ = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_LIBERTY_slow = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib

define corner_rules
build/lib/$(1)/%.lib: build/extracted/%.spice cells/%/char.tcl $$(CHARACTERISER) $$(KIT_LIBERTY_$(1))
	@$$(TCLSH) scripts/char.tcl cell $$* $(1)

build/lib/$$(LIBRARY_$(1)).lib: $$(TIMED:%=build/lib/$(1)/%.lib) build/lef/wo.lef tcl/wo/char.tcl tcl/wo/liberty_write.tcl
	@$$(TCLSH) scripts/char.tcl library $(1) $$@ "$$(TIMED)" "$$(PHYSICAL)"
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

.PHONY: views-lef
views-lef: build/lef/wo.lef

views: build/lef/wo.lef build/doc/area.md build/verilog/wo.v

build/lef/wo.lef: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/views
	@echo "views of every cell"
	@cd build/views && WO_STEP=views $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "views failed, see build/views/magic.log"; exit 1; }

# Area against the kit's cells, read from both LEF files
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef

build/doc/area.md: build/lef/wo.lef cells/nearest.tcl tcl/wo/area.tcl scripts/area.tcl $(KIT_LEF)
	@mkdir -p build/doc
	@echo "area report"
	@$(TCLSH) scripts/area.tcl build/lef/wo.lef build/doc/area.md

# Verilog models with specify delays from the typ Liberty
build/verilog/wo.v: build/lib/$(LIBRARY_typ).lib $(wildcard cells/*/*.v) tcl/wo/liberty_read.tcl tcl/wo/verilog.tcl scripts/verilog.tcl
	@echo "verilog models"
	@$(TCLSH) scripts/verilog.tcl build/lib/$(LIBRARY_typ).lib $@ $(CELLS)

# Copies the built views into the committed places; nothing else calls it
update-views: views
	cp build/lef/wo.lef lef/wo.lef
	cp build/doc/area.md doc/area.md
	mkdir -p lib verilog
	cp $(LIBRARIES) lib/
	cp build/verilog/wo.v verilog/wo.v

# Copies the placement picture of the last make block into the block's page
update-block-picture: build/block/6_final.odb
	cp $(BLOCK_WORK)/reports/wo-sg13g2/wo_tile/base/final_placement.webp.png doc/block_placement.png

test: test-tcl all reference tile block substrate signoff

test-tcl:
	$(TCLSH) tests/all.tcl

# The kit's inverter, extracted by signoff and characterised at typ, against
# the kit's typ Liberty. It writes only under build/reference and needs no
# make char.
reference:
	@$(TCLSH) scripts/reference.tcl

# The tile's netlist with verilog/wo.v in Icarus Verilog: the write-strobe
# gate, and a copy of the netlist with the gate's inputs exchanged
tile:
	@$(TCLSH) scripts/tile.tcl

# Two cfgpor_1 in the substrate test block, through the kit's KLayout LVS
substrate: build/gds/cfgpor_1.gds
	@$(TCLSH) substrate/run.tcl

# Both configurations run, and either one's failure fails the target
signoff: all block
	@status=0; \
	signoff run signoff/wo.toml || status=1; \
	signoff run signoff/cfgpor.toml || status=1; \
	exit $$status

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

# Routed test block: ORFS with the project's platform, one run folder
BLOCK_CONFIG = $(ROOT)/block/wo_tile/config.mk
BLOCK_WORK = $(ROOT)/build/block/work
BLOCK_RESULTS = $(BLOCK_WORK)/results/wo-sg13g2/wo_tile/base
BLOCK_OBJECTS = $(BLOCK_WORK)/objects/wo-sg13g2/wo_tile/base
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
ORFS = env -u MAKEFLAGS -u MFLAGS $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(BLOCK_CONFIG) \
	WO_ROOT=$(ROOT) WORK_HOME=$(BLOCK_WORK) FLOW_VARIANT=base
BLOCK_SOURCES = $(wildcard block/wo_tile/* block/platform/wo-sg13g2/*) templates/dense7.tcl

block: all build/block/6_final.odb

# ORFS finds a platform's layer map only under its own platform folder, so
# the stream-out technology is written first with the kit platform's map.
# One ORFS run makes every stage; its stage lines are printed as they start.
build/block/6_final.odb: SHELL := /bin/bash
build/block/6_final.odb: build/lef/wo.lef $(LIBRARIES) $(CELLS:%=build/gds/%.gds) $(BLOCK_SOURCES)
	@rm -rf build/block && mkdir -p build/block
	@$(ORFS) do-klayout_tech > build/block/klayout.log 2>&1 \
		&& $(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KIT_PLATFORM)/sg13g2.lyt \
			--output $(BLOCK_OBJECTS)/klayout.lyt --lef-files $(BLOCK_OBJECTS)/klayout_tech.lef $(ROOT)/build/lef/wo.lef \
			--reference-dir $(BLOCK_RESULTS) --map-files $(KIT_PLATFORM)/sg13g2.map >> build/block/klayout.log 2>&1 \
		|| { tail -n 20 build/block/klayout.log; echo "block: the stream-out technology failed"; exit 1; }
	@set -o pipefail; $(ORFS) finish 2>&1 | tee build/block/flow.log \
		| awk '/^Running [a-z_]+\.tcl, stage /{print "block: " $$NF; fflush()}' \
		|| { log=$$(ls -t $(BLOCK_WORK)/logs/wo-sg13g2/wo_tile/base/*.log | head -n 1); \
			tail -n 30 $$log; echo "block: the flow failed, see $$log"; exit 1; }
	@cp $(BLOCK_RESULTS)/6_final.gds build/block/6_final.gds
	@$(foreach corner,$(CORNERS),echo "block: timing at $(corner)"; \
		WO_CORNER=$(corner) WO_RESULTS=$(BLOCK_RESULTS) WO_LIBERTY=$(ROOT)/build/lib/$(LIBRARY_$(corner)).lib \
			sta -no_init -exit block/wo_tile/timing.tcl > build/block/timing_$(corner).rpt 2>&1 \
			|| { tail -n 20 build/block/timing_$(corner).rpt; echo "block: timing at $(corner) failed"; exit 1; }; \
		grep '^chain' build/block/timing_$(corner).rpt;)
	@echo "block: netlist check"; \
		$(TCLSH) scripts/routed.tcl $(BLOCK_RESULTS)/6_final.odb block/wo_tile/wo_tile.v > build/block/netlist_check.rpt 2>&1 \
		|| { tail -n 20 build/block/netlist_check.rpt; echo "block: netlist check failed, see build/block/netlist_check.rpt"; exit 1; }; \
		tail -n 1 build/block/netlist_check.rpt
	@cp $(BLOCK_RESULTS)/6_final.odb build/block/6_final.odb

# Chain study: 256 cfgsff_1 routed with a clock tree (tree) and without (plain)
STUDY_CHAIN = $(ROOT)/build/study_chain
STUDY_CHAIN_STAGES = 256
STUDY_CHAIN_RUNS = tree plain
STUDY_CHAIN_ORFS = env -u MAKEFLAGS -u MFLAGS $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	DESIGN_CONFIG=$(ROOT)/studies/chain/config.mk WO_ROOT=$(ROOT)

.PHONY: study-chain

# Each run stops after the final report, which writes 6_final.spef, and
# streams out no GDS, so it needs no KLayout technology. The views are
# checked rather than made, so the study never starts a characterisation.
study-chain: SHELL := /bin/bash
study-chain:
	@for view in build/lef/wo.lef $(LIBRARIES) $(CELLS:%=build/gds/%.gds); do \
		test -f $$view || { echo "study-chain: $$view is missing, run make first"; exit 1; }; \
	done
	@rm -rf $(STUDY_CHAIN) && mkdir -p $(STUDY_CHAIN)
	@$(TCLSH) studies/chain/chain.tcl $(STUDY_CHAIN_STAGES) $(STUDY_CHAIN)/wo_chain.v
	@set -o pipefail; for run in $(STUDY_CHAIN_RUNS); do \
		work=$(STUDY_CHAIN)/$$run/work; \
		logs=$$work/logs/wo-sg13g2/wo_chain/$$run; \
		results=$$work/results/wo-sg13g2/wo_chain/$$run; \
		mkdir -p $$work; \
		echo "study-chain: $$run started $$(date -u '+%Y-%m-%d %H:%M UTC') on $$(git describe --always --dirty)" \
			| tee $(STUDY_CHAIN)/$$run/run.txt; \
		start=$$(date +%s); \
		$(STUDY_CHAIN_ORFS) WORK_HOME=$$work FLOW_VARIANT=$$run $$logs/6_report.log $$results/6_final.sdc 2>&1 \
			| tee $(STUDY_CHAIN)/$$run/flow.log \
			| awk -v run=$$run '/^Running [a-z_]+\.tcl, stage /{print "study-chain: " run " " $$NF; fflush()}' \
			|| { log=$$(ls -t $$logs/*.log | head -n 1); tail -n 30 $$log; \
				echo "study-chain: the $$run flow failed, see $$log"; exit 1; }; \
		echo "study-chain: $$run flow took $$(( $$(date +%s) - start )) s" | tee -a $(STUDY_CHAIN)/$$run/run.txt; \
		$(STUDY_CHAIN_ORFS) WORK_HOME=$$work FLOW_VARIANT=$$run elapsed > $(STUDY_CHAIN)/$$run/elapsed.txt 2>&1; \
	done
	@for run in $(STUDY_CHAIN_RUNS); do \
		results=$(STUDY_CHAIN)/$$run/work/results/wo-sg13g2/wo_chain/$$run; \
		$(foreach corner,$(CORNERS),report=$(STUDY_CHAIN)/$$run/timing_$(corner).rpt; \
		WO_RUN=$$run WO_CORNER=$(corner) WO_RESULTS=$$results WO_LIBERTY=$(ROOT)/build/lib/$(LIBRARY_$(corner)).lib \
			sta -no_init -exit studies/chain/timing.tcl > $$report 2>&1 \
			|| { tail -n 20 $$report; echo "study-chain: timing of $$run at $(corner) failed"; exit 1; }; \
		grep '^chain [a-z]* [a-z]* [a-z]' $$report;) \
	done

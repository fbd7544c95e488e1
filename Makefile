# wo cell library

MAGIC_RC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
TCLSH ?= tclsh
ROOT := $(CURDIR)

CELLS = tap_1 fill_1 fill_2 fill_4 cfglatch_1
PACKAGE = $(wildcard tcl/wo/*.tcl) templates/dense7.tcl scripts/cell.tcl

.PHONY: all cells views update-views test test-tcl signoff clean
.DELETE_ON_ERROR:

all: cells views

cells: $(CELLS:%=build/gds/%.gds)

# One Magic run per cell, each in its own folder
build/gds/%.gds: cells/%/layout.tcl $(PACKAGE) $(wildcard cells/*/*.cdl)
	@mkdir -p build/cells/$*
	@echo "cell $*"
	@cd build/cells/$* && WO_STEP=cell WO_CELL=$* $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "cell $* failed, see build/cells/$*/magic.log"; exit 1; }

views: build/lef/wo.lef

build/lef/wo.lef: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/views
	@echo "views $(CELLS)"
	@cd build/views && WO_STEP=views WO_CELLS="$(CELLS)" $(MAGIC) $(ROOT)/scripts/cell.tcl > magic.log 2>&1 \
		|| { tail -n 20 magic.log; echo "views failed, see build/views/magic.log"; exit 1; }

# Copies the built views into the committed places; nothing else calls it
update-views: views
	cp build/lef/wo.lef lef/wo.lef

test: test-tcl all signoff

test-tcl:
	$(TCLSH) tests/all.tcl

signoff: all
	signoff run signoff/wo.toml

clean:
	rm -rf build

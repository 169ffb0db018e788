# every recipe is a tcl script; build outputs go to build/

TCLSH ?= tclsh

.PHONY: all cells logic demo test check crossings split clean

all: cells logic

cells:
	$(TCLSH) scripts/build_cells.tcl

logic:
	$(TCLSH) scripts/build_logic.tcl

demo: all
	$(TCLSH) scripts/demo.tcl

check:
	$(TCLSH) tests/run.tcl

test: all check
	$(TCLSH) scripts/signoff_all.tcl

crossings: all
	$(TCLSH) scripts/crossings.tcl

split: all
	$(TCLSH) scripts/split_supplies.tcl

clean:
	$(TCLSH) scripts/clean.tcl

# every recipe is a tcl script; build outputs go to build/

TCLSH ?= tclsh

.PHONY: all cells logic demo test check clean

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

clean:
	$(TCLSH) scripts/clean.tcl

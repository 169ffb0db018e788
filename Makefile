# every recipe is a tcl script; build outputs go to build/

TCLSH ?= tclsh

.PHONY: all cells logic layout layout-png review demo test check crossings split sine flow plots clean

all: cells logic layout review

cells:
	$(TCLSH) scripts/build_cells.tcl

logic:
	$(TCLSH) scripts/build_logic.tcl

layout:
	$(TCLSH) scripts/build_layout.tcl

layout-png: layout
	$(TCLSH) scripts/layout_png.tcl

# the review table in the specification's form; doc/design_review.rst is a copy of this output
review:
	$(TCLSH) scripts/review_rst.tcl build/doc/design_review.rst

demo: all
	$(TCLSH) scripts/demo.tcl

check:
	$(TCLSH) tests/run.tcl

test: all check
	$(TCLSH) scripts/signoff_all.tcl

# the datasheet's curves from the runs of make test, and the layout picture
plots: layout-png
	$(TCLSH) scripts/plots.tcl

# outside ci: each block's shortest bench at the crossings of the ranges, and split supplies
crossings: all
	$(TCLSH) scripts/sweep.tcl sweeps/crossings.toml bias_startup cmp_gain cmp_delay cmp_noise dac_settle pd_current

split: all
	$(TCLSH) scripts/sweep.tcl sweeps/split.toml pd_current adc_dc

# outside ci: 32 conversions of the near-nyquist sine on the whole transistor converter against the model
sine: all
	$(TCLSH) scripts/sweep.tcl sweeps/sine.toml model_sine

# the control through the stock openroad flow into build/flow, with its slack, violations and area
flow:
	$(TCLSH) flow/sar_flow.tcl

clean:
	$(TCLSH) scripts/clean.tcl

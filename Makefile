# ------------------------------------------------------------------------------
# Makefile : main job, tests and sign-off of the ogsparse library
# ------------------------------------------------------------------------------

TCLSH     ?= tclsh
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= $(shell nproc)
ORFS       = $(MAKE) -C $(FLOW_HOME) WORK_HOME=$(CURDIR)/build/orfs NUM_CORES=$(NUM_CORES)

.PHONY: all views layout install adder16 core_path pinaccess test template signoff comparison clean
.DELETE_ON_ERROR:

# ---- built files that the tests read --------------------------------------------

VIEW_SOURCES = ogsparse.tcl $(wildcard lib/*.tcl lib/*/* cells/*/* tech/*) \
               $(wildcard signoff/*.toml)
BUILT_VIEWS  = build/views/lib/ogsparse_typ_1p20V_25C.lib build/kitref/lib/kitref_typ_1p20V_25C.lib
ROUTED       = build/orfs/results/ihp-sg13g2/adder16/base/6_final.v
ROUTE_INPUTS = $(addprefix blocks/adder16/,adder16.v adder16.sdc config.mk keep_cells.tcl) \
               tech/make_tracks.tcl

all: views adder16

views:
	$(TCLSH) ogsparse.tcl views all

layout:
	$(TCLSH) ogsparse.tcl views layout

install:
	$(TCLSH) ogsparse.tcl views install

# adder16 from the committed netlist, placed and routed on the library's views.
# ORFS keeps the KLayout technology file of its first run, which lists the
# library's LEF files of that time. A cell added later then reaches the GDS
# with its flipped instances one row height too low, so every run starts from
# a clean work folder.
adder16:
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/blocks/adder16/config.mk clean_all
	$(ORFS) DESIGN_CONFIG=$(CURDIR)/blocks/adder16/config.mk

# every ogsp cell in N, FN, FS and S beside kit cells, routed and checked
pinaccess:
	$(TCLSH) blocks/pinaccess/run.tcl

# core path delay of the routed adder16 at both corners, with its Liberty sum
core_path:
	$(TCLSH) blocks/adder16/core_path.tcl

# The benches of the tests read the built views, the kit reference and the
# routed adder16, so a fresh clone builds them first and a changed source
# builds them again.
test: $(BUILT_VIEWS) $(ROUTED)
	$(TCLSH) tests/all.tcl

$(BUILT_VIEWS) &: $(VIEW_SOURCES)
	$(TCLSH) ogsparse.tcl views all

$(ROUTED): $(BUILT_VIEWS) $(ROUTE_INPUTS)
	$(MAKE) adder16

template:
	$(TCLSH) tech/template.tcl

signoff:
	signoff run signoff/ogsparse.toml
	signoff run signoff/kitref.toml

comparison:
	$(TCLSH) doc/kit_comparison.tcl -run "views all at commit $$(git rev-parse --short HEAD) on $$(nproc) cores"

clean:
	rm -rf build

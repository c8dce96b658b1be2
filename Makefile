# ------------------------------------------------------------------------------
# Makefile : main job, tests and sign-off of the ogsparse library
# ------------------------------------------------------------------------------

TCLSH ?= tclsh

.PHONY: views layout install test template signoff comparison clean

views:
	$(TCLSH) ogsparse.tcl views all

layout:
	$(TCLSH) ogsparse.tcl views layout

install:
	$(TCLSH) ogsparse.tcl views install

test:
	$(TCLSH) tests/all.tcl

template:
	$(TCLSH) tech/template.tcl

signoff:
	signoff run signoff/ogsparse.toml
	signoff run signoff/kitref.toml

comparison:
	$(TCLSH) doc/kit_comparison.tcl -run "views all at commit $$(git rev-parse --short HEAD) on $$(nproc) cores"

clean:
	rm -rf build

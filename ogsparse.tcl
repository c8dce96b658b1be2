#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# ogsparse.tcl : sparse-tree adder cell tool for IHP SG13G2
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib ogsparse.tcl]
exit [::ogsp::main $argv]

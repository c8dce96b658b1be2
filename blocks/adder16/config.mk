# ------------------------------------------------------------------------------
# config.mk : ORFS configuration of adder16
# ------------------------------------------------------------------------------

export DESIGN_NAME     = adder16
export DESIGN_NICKNAME = adder16
export PLATFORM        = ihp-sg13g2

export OGSP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

# ---- netlist and constraints -------------------------------------------------------

export SYNTH_NETLIST_FILES = $(OGSP_ROOT)/blocks/adder16/adder16.v
export SDC_FILE            = $(OGSP_ROOT)/blocks/adder16/adder16.sdc

# ---- library views ---------------------------------------------------------------

# The platform builds LIB_FILES from its own corner lists, so the library's
# slow Liberty is added here, and the flow times at the slow corner.
export ADDITIONAL_LEFS = $(sort $(wildcard $(OGSP_ROOT)/build/views/lef/ogsp_*.lef))
export ADDITIONAL_GDS  = $(sort $(wildcard $(OGSP_ROOT)/build/gds/ogsp_*.gds))
export ADDITIONAL_LIBS = $(OGSP_ROOT)/build/views/lib/ogsparse_slow_1p08V_125C.lib
export LIB_FILES       = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib $(ADDITIONAL_LIBS)

# ---- floorplan and tracks --------------------------------------------------------

export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(OGSP_ROOT)/tech/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(OGSP_ROOT)/blocks/adder16/keep_cells.tcl

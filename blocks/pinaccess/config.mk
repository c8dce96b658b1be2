# ------------------------------------------------------------------------------
# config.mk : ORFS configuration of the pin-access array
# ------------------------------------------------------------------------------

export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = pinaccess
export DESIGN_NICKNAME = pinaccess

BLOCK_DIR    := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/../..)

# ---- netlist and floorplan ---------------------------------------------------

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/pinaccess.v
export SDC_FILE            = $(BLOCK_DIR)/pinaccess.sdc
include $(BLOCK_DIR)/pinaccess.mk

# ---- library -----------------------------------------------------------------

export ADDITIONAL_LEFS     = $(sort $(wildcard $(PROJECT_ROOT)/build/views/lef/ogsp_*.lef))
export ADDITIONAL_GDS      = $(sort $(wildcard $(PROJECT_ROOT)/build/gds/ogsp_*.gds))
export ADDITIONAL_TYP_LIBS = $(PROJECT_ROOT)/build/views/lib/ogsparse_typ_1p20V_25C.lib

# Tracks of the kit's technology LEF, in place of the platform's make_tracks.tcl
export MAKE_TRACKS = $(PROJECT_ROOT)/tech/make_tracks.tcl

# ---- fixed array -------------------------------------------------------------

export PRE_FLOORPLAN_TCL  = $(BLOCK_DIR)/hold.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/place.tcl
export PINACCESS_PLACE    = $(BLOCK_DIR)/pinaccess.place

# Every instance and net is fixed or held, so port buffers and timing repair
# would only be refused
export DONT_BUFFER_PORTS       = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Antenna repair would add diodes on held nets, which OpenROAD refuses
# (ODB-0373), once the die is wide enough for long port wires. The array
# judges pin access, and no antenna result of it is claimed.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# ORFS platform for the abwide cells on IHP SG13G2. `make platform` copies this
# folder into build/platform/abwide together with the views it names.

export PROCESS = ihp-sg13g2

# views
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(PLATFORM_DIR)/lef/abwide.lef
export TYP_LIB_FILES = $(PLATFORM_DIR)/lib/abwide_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/abwide_slow_1p08V_125C.lib
export LIB_FILES ?= $(TYP_LIB_FILES)
export GDS_FILES = $(PLATFORM_DIR)/gds/abwide.gds

# the bias cell is not a logic cell, so the resizer must never pick it
export DONT_USE_CELLS = abwide_lkref

export FILL_CELLS = abwide_fill_x4 abwide_fill_x2 abwide_fill_x1

# ties and buffers
export TIEHI_CELL_AND_PORT = abwide_tiehi Y
export TIELO_CELL_AND_PORT = abwide_tielo Y
export MIN_BUF_CELL_AND_PORTS = abwide_buf_x4 A Y
export ABC_DRIVER_CELL = abwide_buf_x4
export ABC_LOAD_IN_FF = 6.0
export CTS_BUF_LIST = abwide_buf_x4

# floorplan
export PLACE_SITE = abwide_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export CORE_MARGIN ?= 17.5
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl

# place
export PLACE_DENSITY ?= 0.65

# route: Metal1 carries the rails and the cells' pins, Metal2 the keeper bias
# inside split domino rows
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl

# GDS and extraction
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/abwide.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules

# the routed GDS is judged by signoff's routed check, not by the flow's decks
export KLAYOUT_DRC_FILE =
export KLAYOUT_LVS_FILE =

# No IR drop analysis in the flow: it needs the power of every instance, and
# OpenSTA takes about 3 s for that of one abwide_smux16_x1.
export PWR_NETS_VOLTAGES ?=
export GND_NETS_VOLTAGES ?=

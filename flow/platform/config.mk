# idle-swing platform for ORFS

# Take the kit's technology files, which the block's make target copies next to this file
export PROCESS = ihp-sg13g2
export TECH_LEF ?= $(PLATFORM_DIR)/sg13g2_tech.lef
export KLAYOUT_TECH_FILE ?= $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES ?= $(PLATFORM_DIR)/rcx_patterns.rules

# Name the layer map for the GDS merge: the flow writes its own copy of the .lyt elsewhere, where
# the .lyt's relative map path no longer leads to the map
export GDS_LAYER_MAP ?= $(PLATFORM_DIR)/sg13g2.map

# Read the library from the project
export LIBRARY_CELLS = $(basename $(notdir $(filter-out %/site.lef,$(wildcard $(PROJECT_ROOT)/lef/*.lef))))
export SC_LEF ?= $(PROJECT_ROOT)/lef/site.lef
export ADDITIONAL_LEFS += $(LIBRARY_CELLS:%=$(PROJECT_ROOT)/lef/%.lef)
export GDS_FILES ?= $(LIBRARY_CELLS:%=$(PROJECT_ROOT)/build/gds/%.gds)

# Time at the slow corner
export LIB_FILES ?= $(PROJECT_ROOT)/lib/idle_swing_slow_1p08V_3p00V_125C.lib

# Keep synthesis and the resizer from taking a converter as a V_ext inverter or buffer
export DONT_USE_CELLS ?= ifsi_x1 ifsb_x1 isi_basic_x1 isi_acc_x1

# Keep every port unbuffered: a V_ext buffer reads a V_int high as low
export DONT_BUFFER_PORTS ?= 1

# Keep the netlist's buffers: timing-driven placement first removes every buffer, and with the
# ports unbuffered the resizer puts none back on an output
export GPL_TIMING_DRIVEN ?= 0

# Keep the converters and their V_int input nets as synthesis left them
export VINT_INPUTS ?= ifsi_x1/A ifsb_x1/A isi_basic_x1/A isi_acc_x1/A
export PRE_FLOORPLAN_TCL ?= $(PLATFORM_DIR)/vint_nets.tcl

# Give each constant output its own tie cell: Yosys maps every constant to one tie cell and would
# put a buffer between it and each output, so leave out the buffers and let the floorplan split the ties
export SYNTH_INSBUF ?= 0

# Place on the library's own site
export PLACE_SITE ?= idle_hv
export PLACE_DENSITY ?= 0.60
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl

# Tie the wells with hv_tap; every other cell is tapless
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS ?= hv_fill_4 hv_fill_2 hv_fill_1

# Drive constants from the library's tie cells
export TIEHI_CELL_AND_PORT ?= hv_tiehi L_HI
export TIELO_CELL_AND_PORT ?= hv_tielo L_LO

# Buffer with hv_buf_x4, the library's one buffer
export MIN_BUF_CELL_AND_PORTS ?= hv_buf_x4 A X
export ABC_DRIVER_CELL ?= hv_buf_x4
export ABC_LOAD_IN_FF ?= 5.8

# Lay VDD, VSS and VINT on Metal4 as groups of three stripes: VSS, VDD and VINT at one width and spacing,
# the group repeated at the pitch from the offset, where the offset is the centre of the first VSS stripe
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export POST_PDN_TCL ?= $(PLATFORM_DIR)/vint.tcl
export STRIPE_WIDTH ?= 1.00
export STRIPE_SPACING ?= 0.60
export STRIPE_PITCH ?= 23.04
export STRIPE_OFFSET ?= 5.00

# Build no clock tree: the library has no clock buffer and no register yet
export PRE_CTS_TCL ?= $(PLATFORM_DIR)/no_clock_tree.tcl

# Leave the latch and clock-gate maps unset: the library has neither cell

# Route on Metal2 to Metal5
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# Analyse the static drop of each supply
export PWR_NETS_VOLTAGES ?= VDD 3.3 VINT 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1

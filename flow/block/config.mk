# hv_block flow settings

# Find the project from this file
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# Use the platform folder that the project's Makefile builds
export PLATFORM = idle_hv
export PLATFORM_DIR ?= $(PROJECT_ROOT)/build/platform/idle_hv

export DESIGN_NAME = hv_block
export VERILOG_FILES = $(PROJECT_ROOT)/flow/block/hv_block.v
export SDC_FILE = $(PROJECT_ROOT)/flow/block/constraint.sdc

# Floorplan four rows of 96 sites
# Put the core's corner on a row height and a site width, where the floorplan would snap it
export DIE_AREA = 0 0 55.68 35.28
export CORE_AREA = 4.80 5.88 50.88 29.40

# Lay VDD and VSS with pdngen, then VINT down to every row's Metal2 strap
export PDN_TCL = $(PROJECT_ROOT)/flow/block/pdn.tcl
export POST_PDN_TCL = $(PROJECT_ROOT)/flow/block/vint.tcl

# Keep every port unbuffered: a V_ext buffer reads a V_int high as low
export DONT_BUFFER_PORTS = 1

# Keep the netlist's hv_buf_x4: timing-driven placement first removes every buffer, and with the
# ports unbuffered the resizer puts none back on the strobe's output
export GPL_TIMING_DRIVEN = 0

# Keep the netlist's tie cells and their names: each drives one port
export SKIP_REPAIR_TIE_FANOUT = 1

# Fix the only seed
export OR_SEED = 1

# hv_block flow settings

# Find the library: a copy of this file elsewhere must set PROJECT_ROOT to the idle-swing checkout
# Read this file's place at once: later in the flow, the last makefile read is another
ifndef PROJECT_ROOT
  export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
endif
ifeq ($(wildcard $(PROJECT_ROOT)/build/platform/idle_hv/config.mk),)
  $(error PROJECT_ROOT = $(PROJECT_ROOT) holds no build/platform/idle_hv: set it to the idle-swing checkout and run make there)
endif

# Use the platform folder that the project's Makefile builds
export PLATFORM = idle_hv
export PLATFORM_DIR ?= $(PROJECT_ROOT)/build/platform/idle_hv

export DESIGN_NAME = hv_block
export VERILOG_FILES = $(PROJECT_ROOT)/flow/block/hv_block.v
export SDC_FILE = $(PROJECT_ROOT)/flow/block/constraint.sdc

# Floorplan eight rows of 160 sites
# Put the core's corner on a row height and a site width, where the floorplan would snap it
export DIE_AREA = 0 0 86.40 58.80
export CORE_AREA = 4.80 5.88 81.60 52.92

# Repeat the supply stripes every 52 sites: at the platform's 48 sites, the fourth VSS stripe of a
# core this wide would stand on the third tap column
export STRIPE_PITCH = 24.96

# Fix the only seed
export OR_SEED = 1

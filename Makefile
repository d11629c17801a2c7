# idle-swing build

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= .venv/bin/python
VENV_STAMP := .venv/.installed
export PYTHONHASHSEED := 0

CELL_SOURCES := $(wildcard cells/*.toml)
CELLS := $(basename $(notdir $(CELL_SOURCES)))
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/site.lef
DRAWER := $(wildcard idle_swing/*.py idle_swing/draw/*.py idle_swing/order/*.py) tech/sg13g2_rules.toml

# Logic cells, whose devices the order solver places and wires
LOGIC_CELLS := $(basename $(notdir $(shell grep -l '^kind = "logic"' $(CELL_SOURCES))))
ORDERS := $(LOGIC_CELLS:%=build/order/%.json)
ORDER_SOLVER := $(wildcard idle_swing/order/*.py) idle_swing/spice.py idle_swing/template.py idle_swing/rules.py \
	idle_swing/draw/build.py idle_swing/net_weights.py tech/sg13g2_rules.toml
# Net weights of the cells that have them, from idle_swing.net_weights
WEIGHTS := $(wildcard cells/weights/*.toml)

# Characterised cells, as listed in the Liberty contents, and corners
CHAR_CELLS := $(shell sed -n 's/^\[cell\.\(.*\)\]$$/\1/p' lib/idle_swing.toml)
CORNERS := $(shell python3 -c 'import tomllib; print(*(c["name"] for c in tomllib.load(open("signoff/idle_swing.limits.toml", "rb"))["corner"]))')
TYPICAL := $(shell python3 -c 'import tomllib; print(next(c["name"] for c in tomllib.load(open("signoff/idle_swing.limits.toml", "rb"))["corner"] if c["process"] == "tt"))')
SLOW := $(shell python3 -c 'import tomllib; print(next(c["name"] for c in tomllib.load(open("signoff/idle_swing.limits.toml", "rb"))["corner"] if c["process"] == "ss"))')
CHARACTERISER := $(addprefix idle_swing/char/,__main__.py arcs.py cell.py corners.py logic.py ngspice.py waveform.py) \
	lib/idle_swing.toml signoff/idle_swing.limits.toml
LIBERTY_WRITER := idle_swing/char/liberty.py idle_swing/char/arcs.py idle_swing/char/logic.py idle_swing/char/corners.py
VERILOG_WRITER := idle_swing/char/verilog.py idle_swing/char/libread.py
EXTRACTED := $(CHAR_CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/idle_swing_%.lib)
MODELS := $(patsubst cells/%,build/verilog/%,$(wildcard cells/*.v))

.PHONY: all order cells kit-extract study lef lib verilog kr figures compare platform block print-block venv unit signoff test update-views pending clean

all: order cells lef lib verilog kr figures compare block

# Install the pinned packages
venv: $(VENV_STAMP)
$(VENV_STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

# Order and wire the logic cells' devices, one solve a cell, and report the solver's figures
order: $(ORDERS) build/order/order.md
build/order/%.json: cells/%.spice cells/%.toml $(ORDER_SOLVER) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli order $*
$(foreach w,$(WEIGHTS),$(eval build/order/$(notdir $(w:.toml=.json)): $(w)))
build/order/order.md: $(ORDERS) idle_swing/order/report.py idle_swing/cli.py | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli order-report build/order --out $@

# Draw the cells, the logic cells from their orders
cells: $(GDS)
$(LOGIC_CELLS:%=build/gds/%.gds): build/gds/%.gds: build/order/%.json
build/gds/%.gds: cells/%.spice cells/%.toml $(DRAWER) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli cells $* --order build/order

# Set the ISI family and both IFSI readings on one bench, about 5 min on four cores; not part of make
STUDY := idle_swing/study.py idle_swing/compare.py idle_swing/char/ngspice.py idle_swing/char/corners.py \
	benches/conv_ifsi_x1.sp benches/conv_ifsb_x1.sp cells/ifsi_x1.spice cells/isi_basic_x1.spice \
	cells/isi_acc_x1.spice cells/study/ifsi_cc.spice signoff/idle_swing.limits.toml
study: build/study/isi_study.md
build/study/isi_study.md build/study/isi_study_vint.png build/study/isi_study_load.png &: $(STUDY) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.study --out build/study

# Extract the kit's sg13g2_LevelUp from the kit's GDS, to set beside the converters
KIT_EXTRACTED := build/extracted/kit/sg13g2_LevelUp.spice
kit-extract: $(KIT_EXTRACTED)
$(KIT_EXTRACTED): signoff/kit_levelup.toml
	signoff extract signoff/kit_levelup.toml sg13g2_LevelUp --out build/signoff/kit_levelup --to build/extracted/kit

# Write the LEF views
lef: $(LEFS)
build/lef/site.lef: idle_swing/lef.py | $(VENV_STAMP)
	@mkdir -p build/lef
	$(PYTHON) -c 'from idle_swing import lef; lef.write_site("$@")'
build/lef/%.lef: build/gds/%.gds cells/%.v cells/%.spice cells/%.toml idle_swing/lef.py | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli lef $*

# Extract the characterised cells in one call
$(EXTRACTED) &: $(CHAR_CELLS:%=build/gds/%.gds) $(CHAR_CELLS:%=cells/%.spice)
	signoff extract signoff/idle_swing.toml $(CHAR_CELLS)

# Characterise each cell at each corner, one process a cell and corner
define characterise
build/char/$(1)/%.json: build/extracted/%.spice $$(CHARACTERISER) | $$(VENV_STAMP)
	$$(PYTHON) -m idle_swing.char cell $$* $(1)
build/lib/idle_swing_$(1).lib: $$(CHAR_CELLS:%=build/char/$(1)/%.json) $$(CHAR_CELLS:%=lef/%.lef) $$(LIBERTY_WRITER)
	$$(PYTHON) -m idle_swing.char liberty $(1) $$(CHAR_CELLS)
endef
$(foreach corner,$(CORNERS),$(eval $(call characterise,$(corner))))

# Write the Liberty files
lib: $(LIBS)

# Write specify delays from the typical Liberty
verilog: $(MODELS)
$(MODELS) &: build/lib/idle_swing_$(TYPICAL).lib $(wildcard cells/*.v) $(VERILOG_WRITER)
	$(PYTHON) -m idle_swing.char verilog $< $(CHAR_CELLS)

# Size the converters' first two stages from DC sweeps of the kit's devices
SIZING := $(wildcard idle_swing/sizing/*.py) idle_swing/sizing/kr.toml idle_swing/char/ngspice.py \
	idle_swing/char/waveform.py idle_swing/char/corners.py signoff/idle_swing.limits.toml idle_swing/spice.py \
	cells/ifsi_x1.spice cells/ifsb_x1.spice cells/isi_basic_x1.spice cells/isi_acc_x1.spice
kr: build/kr/kr.md
build/kr/kr.md build/kr/kr.png &: $(SIZING) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli kr --out build/kr

# Draw the converters' schematic figures
CONVERTERS := ifsi_x1 ifsb_x1
FIGURES := $(CONVERTERS:%=build/figures/%.png)
figures: $(FIGURES)
$(FIGURES) &: $(CONVERTERS:%=cells/%.spice) idle_swing/views/schematic.py idle_swing/spice.py | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.views.schematic $(CONVERTERS) --out build/figures

# Set the converters beside the kit's level shifter, after extraction and before
# Extract the converters with the cells that lib/idle_swing.toml lists, which must name them
COMPARE := idle_swing/compare.py idle_swing/char/ngspice.py idle_swing/char/corners.py \
	benches/conv_ifsi_x1.sp benches/conv_ifsb_x1.sp cells/ifsi_x1.spice cells/ifsb_x1.spice \
	build/extracted/ifsi_x1.spice build/extracted/ifsb_x1.spice $(KIT_EXTRACTED) signoff/idle_swing.limits.toml
compare: build/compare/compare.md
build/compare/compare.md: $(COMPARE) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.compare --out build/compare

# Build the flow's platform folder from the kit's technology files and ours
FLOW_HOME ?= /opt/orfs/flow
KIT_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_FILES := lef/sg13g2_tech.lef setRC.tcl rcx_patterns.rules sg13g2.lyp sg13g2.lyt sg13g2.map
PLATFORM_FOLDER := build/platform/idle_hv
platform: $(PLATFORM_FOLDER)/config.mk
$(PLATFORM_FOLDER)/config.mk: $(wildcard flow/platform/*)
	rm -rf $(PLATFORM_FOLDER)
	mkdir -p $(PLATFORM_FOLDER)
	cp $(KIT_FILES:%=$(KIT_PLATFORM)/%) $(PLATFORM_FOLDER)/
	cp flow/platform/* $(PLATFORM_FOLDER)/

# Place and route the block from the drawn cells and the committed views
# Start from an empty work folder, so that no stage of an older run is reused
# Check the converters' V_int inputs before the copy, so that a failed check leaves no target behind
BLOCK_WORK := build/block/work
BLOCK_RESULTS := $(BLOCK_WORK)/results/idle_hv/hv_block/base
BLOCK_FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) PLATFORM_DIR=$(CURDIR)/$(PLATFORM_FOLDER)
# Run the flow's own make with -j1: its Makefile needs 2_1_floorplan.sdc and 5_1_grt.sdc, which the
# floorplan and global route steps write beside their .odb, yet gives them no rule, so a parallel make
# reaches them before those steps have run and stops with "No rule to make target"
block: build/block/6_final.gds
build/block/6_final.odb build/block/6_final.gds &: $(PLATFORM_FOLDER)/config.mk $(wildcard flow/block/*) \
		$(GDS) $(wildcard lef/*.lef) $(wildcard lib/*.lib) idle_swing/vint_ports.py | $(VENV_STAMP)
	rm -rf build/block
	$(BLOCK_FLOW) -j1 finish
	$(PYTHON) -m idle_swing.vint_ports $(BLOCK_RESULTS)/6_final.v lib/idle_swing_$(SLOW).lib
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v build/block/
	openroad -python -exit flow/block/report.py build/block/6_final.odb | grep ' = ' | tee build/block/report.txt

# Print the flow variables named in VARIABLES as the block's flow sees them
print-block: $(PLATFORM_FOLDER)/config.mk
	@$(BLOCK_FLOW) $(addprefix print-,$(VARIABLES))

# Refresh the committed views; signoff's rebuilt checks hold them equal to the build
# Copy the LEF views before the Liberty files are made, since the Liberty writer reads each area from lef/
update-views: order lef
	cp build/order/order.md doc/reports/
	cp $(LEFS) lef/
	$(MAKE) --no-print-directory lib verilog kr figures compare
	cp $(LIBS) lib/
	cp $(MODELS) cells/
	cp build/kr/kr.md build/kr/kr.png doc/
	cp $(FIGURES) doc/figures/
	cp build/compare/compare.md doc/

# Run the unit tests; some read the extracted netlist and the routed block
unit: lib block | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# Run signoff whole; it exits 0 on SIGNOFF OPEN too
signoff: all
	signoff run signoff/idle_swing.toml

# Print the pending list
pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# Time each stage with .ci/stage
# Build before the unit tests, which read the extracted netlist
# Print the pending list whatever the verdict, then fail if signoff failed
test: | $(VENV_STAMP)
	.ci/stage order $(MAKE) --no-print-directory -j$$(nproc) order
	.ci/stage cells $(MAKE) --no-print-directory cells lef
	.ci/stage characterise $(MAKE) --no-print-directory -j$$(nproc) lib verilog
	.ci/stage kr $(MAKE) --no-print-directory kr figures
	.ci/stage compare $(MAKE) --no-print-directory compare
	.ci/stage block $(MAKE) --no-print-directory block
	.ci/stage unit $(PYTHON) -m pytest -q tests
	status=0; .ci/stage signoff signoff run signoff/idle_swing.toml || status=$$?; \
	echo "== signoff/pending: what is not met yet"; cat signoff/pending; exit $$status

# Remove the build
clean:
	rm -rf build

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
DRAWER := $(wildcard idle_swing/*.py idle_swing/draw/*.py) tech/sg13g2_rules.toml

.PHONY: all cells lef venv unit signoff test update-views pending clean

all: cells lef

# Install the pinned packages
venv: $(VENV_STAMP)
$(VENV_STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

# Draw the cells
cells: $(GDS)
build/gds/%.gds: cells/%.spice cells/%.toml $(DRAWER) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli cells $*

# Write the LEF views
lef: $(LEFS)
build/lef/site.lef: idle_swing/lef.py | $(VENV_STAMP)
	@mkdir -p build/lef
	$(PYTHON) -c 'from idle_swing import lef; lef.write_site("$@")'
build/lef/%.lef: build/gds/%.gds cells/%.v cells/%.spice cells/%.toml idle_swing/lef.py | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli lef $*

# Refresh the committed LEF; signoff's rebuilt check holds them equal to build/lef
update-views: lef
	cp $(LEFS) lef/

# Run the unit tests
unit: | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# Run signoff whole; it exits 0 on SIGNOFF OPEN too
signoff: cells lef
	signoff run signoff/idle_swing.toml

# Print the pending list
pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# Time each stage with .ci/stage
# Print the pending list whatever the verdict, then fail if signoff failed
test: | $(VENV_STAMP)
	.ci/stage unit $(PYTHON) -m pytest -q tests
	.ci/stage cells $(MAKE) --no-print-directory cells lef
	status=0; .ci/stage signoff signoff run signoff/idle_swing.toml || status=$$?; \
	echo "== signoff/pending: what is not met yet"; cat signoff/pending; exit $$status

# Remove the build
clean:
	rm -rf build

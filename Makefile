# idle-swing: build the library's views and sign them off.
#   make          cells (GDS) and their LEF abstracts
#   make test     unit tests, then `signoff run` whole, then the pending list
# Everything built goes under build/; committed views (lef/) are refreshed with `make update-views`.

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

# The virtual environment with the pinned packages of pyproject.toml.
venv: $(VENV_STAMP)
$(VENV_STAMP): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check $$(python3 -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; print(" ".join(p["dependencies"] + p["optional-dependencies"]["test"]))')
	touch $@

cells: $(GDS)
build/gds/%.gds: cells/%.spice cells/%.toml $(DRAWER) | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli cells $*

lef: $(LEFS)
build/lef/site.lef: idle_swing/lef.py | $(VENV_STAMP)
	@mkdir -p build/lef
	$(PYTHON) -c 'from idle_swing import lef; lef.write_site("$@")'
build/lef/%.lef: build/gds/%.gds cells/%.v cells/%.spice cells/%.toml idle_swing/lef.py | $(VENV_STAMP)
	$(PYTHON) -m idle_swing.cli lef $*

# Copy the rebuilt LEF into the committed views (signoff's [[rebuilt]] holds them equal).
update-views: lef
	cp $(LEFS) lef/

unit: | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

# signoff exits 0 on SIGNOFF OPEN (every failure stands in signoff/pending) and 1 on SIGNOFF FAIL.
signoff: cells lef
	signoff run signoff/idle_swing.toml

pending:
	@echo "== signoff/pending: what is not met yet"
	@cat signoff/pending

# Each stage prints its wall and CPU time (.ci/stage). The pending list is printed whatever the verdict,
# then make fails if signoff did.
test: | $(VENV_STAMP)
	.ci/stage unit $(PYTHON) -m pytest -q tests
	.ci/stage cells $(MAKE) --no-print-directory cells lef
	status=0; .ci/stage signoff signoff run signoff/idle_swing.toml || status=$$?; \
	echo "== signoff/pending: what is not met yet"; cat signoff/pending; exit $$status

clean:
	rm -rf build

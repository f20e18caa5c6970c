# ihp-gdsfactory is installed with --no-deps, after its dependencies, because its own pins conflict with gdsfactory 9.51
# a pyenv shim answers for 3.12 only when asked for that version, so PYENV_VERSION is set for the look-up
PYTHON312 ?= $(shell for name in python3.12 python3; do PYENV_VERSION=3.12 $$name -c 'import sys; assert sys.version_info[:2] == (3, 12); print(sys.executable)' 2>/dev/null && break; done)
VENV := .venv
PY := $(CURDIR)/$(VENV)/bin/python
SIGNOFF ?= signoff
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := uguisu_half_c_1 uguisu_clocked_half_c_1 uguisu_acff_1

.PHONY: all setup lock cells extract lef lib verilog views block update-views check test signoff clean envelope seu-schematic \
	reference-lib kit-reference

all: setup views block

setup: $(VENV)/.done

# every package at the version of requirements.lock, written by `make lock` from pyproject.toml
$(VENV)/.done: pyproject.toml requirements.lock
	test -n "$(PYTHON312)" || { echo "no Python 3.12 found: neither python3.12 nor python3 on PATH runs version 3.12; set PYTHON312" >&2; exit 1; }
	$(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install -q uv==0.13.15
	$(PY) -m uv pip install --python $(PY) --no-deps -r requirements.lock
	$(PY) -m uv pip install --python $(PY) --no-deps -e .
	$(PY) -m uv pip install --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(PY) -c "import gdsfactory, ihp, klayout.db"
	touch $@

# layouts and the netlists that every simulation uses
cells: setup
	$(PY) -m uguisu.cells --out build/gds $(CELLS)

extract: cells
	$(SIGNOFF) extract signoff/uguisu.toml

# views are built under build/; update-views copies them over the committed ones
lef: cells
	$(PY) -m uguisu.views.lef --out build/lef $(CELLS)

lib: extract lef
	$(PY) -m uguisu.characterise --out build/lib

verilog: lib
	$(PY) -m uguisu.views.verilog --lib-dir build/lib --out build/verilog

views: lef lib verilog

# the reference set that guards a change of the characteriser's numerics, every run at a largest step equal to
# its print step and to its full length; CELL=NAME makes one for a cell that lands later, in a folder of its own
REFERENCE_LIB := tests/cases/reference_lib$(if $(CELL),/$(CELL))
reference-lib: extract lef
	$(PY) -m uguisu.characterise --reference $(if $(CELL),--cell $(CELL)) --out $(REFERENCE_LIB)

update-views: views
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# the least CLK pulses that write the ACFF at the ten points, outside CI; doc/cells.rst shows the table
envelope: extract
	$(PY) -m uguisu.studies.acff_sizing --workers 2 --netlist build/extracted/uguisu_acff_1.spice --out build/studies/extracted --report reports/acff_sizing_extracted.md

# single-node strikes of the DICE ACFF schematic at every strike condition, outside CI
seu-schematic: setup
	$(PY) -m uguisu.studies.seu_dice --schematic --workers 2 --report reports/seu_dice_schematic.md

# the kit's sg13g2_dfrbp_1 through the project's characteriser at typ_1p20V_25C, beside the kit's Liberty, outside CI
kit-reference: setup
	$(PY) -m uguisu.studies.kit_reference --report reports/kit_reference.md

# shuttle_core, placed and routed with the committed views
block: cells
	test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }
	$(PY) -m uguisu.die.shuttle_core block/shuttle_core.toml block/shuttle_core.v
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk

lock: setup
	$(PY) -m uv pip compile pyproject.toml --python-version 3.12 -q -o requirements.lock

test: setup
	$(PY) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/uguisu.toml
	$(SIGNOFF) run signoff/uguisu_skew.toml

check: test signoff

clean:
	rm -rf build $(VENV)

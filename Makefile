# ihp-gdsfactory is installed with --no-deps, after its dependencies, because its own pins conflict with gdsfactory 9.51
PYTHON312 ?= $(shell ls -d /root/.pyenv/versions/3.12*/bin/python 2>/dev/null | tail -n 1)
VENV := .venv
PY := $(VENV)/bin/python
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup cells check test signoff clean

all: setup cells

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	test -n "$(PYTHON312)" || { echo "no Python 3.12 found; set PYTHON312" >&2; exit 1; }
	$(PYTHON312) -m venv $(VENV)
	$(PY) -m pip install -q uv
	$(PY) -m uv pip install --python $(PY) -e .
	$(PY) -m uv pip install --python $(PY) --no-deps ihp-gdsfactory==2.0.1
	$(PY) -c "import gdsfactory, ihp, klayout.db"
	touch $@

cells: setup
	@echo "cells: no layout generator is written yet; see signoff/pending"

test: setup
	$(PY) -m pytest -q

signoff:
	signoff run signoff/uguisu.toml

check: test signoff

clean:
	rm -rf build $(VENV)

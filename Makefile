# zupathcheck

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CORNER ?= tt
KINDS := INVx1 AOI22xp5 OAI21xp5 XNOR2xp5 MAJx2 FAx1 BUFx8
# The whole library of every flavour, and the CI sample of signoff/sample.toml (SCOPE=SAMPLE)
LIBRARY_CELLS := $(foreach flavour,R L SL,$(foreach kind,$(KINDS),$(kind)_ASAP7_75t_$(flavour)))
SAMPLE_CELLS := INVx1_ASAP7_75t_R INVx1_ASAP7_75t_L INVx1_ASAP7_75t_SL BUFx8_ASAP7_75t_R \
                OAI21xp5_ASAP7_75t_R AOI22xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R MAJx2_ASAP7_75t_R
SCOPE ?= LIBRARY
CELLS ?= $($(SCOPE)_CELLS)
FLAVOURS ?= R L SL

.PHONY: all lib models report samples stdload cells merge test test-stdload signoff sample clean

all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

lib: $(VENV)/.installed
	$(PY) -m zupathcheck --corner $(CORNER) build $(CELLS)

models: lib
	$(PY) -m zupathcheck --corner $(CORNER) models $(CELLS)

report: models
	$(PY) -m zupathcheck --corner $(CORNER) report $(CELLS)

# One sample a cell kind, from the R library
samples: lib
	$(PY) -m zupathcheck --corner $(CORNER) samples $(foreach kind,$(KINDS),$(kind)_ASAP7_75t_R)

stdload: $(VENV)/.installed
	$(PY) -m zupathcheck --corner $(CORNER) stdload --flavour $(FLAVOURS)

cells: $(VENV)/.installed
	$(PY) -m zupathcheck --corner $(CORNER) cells $(if $(KIT_GRID),--kit-grid) $(CELLS)

merge: $(VENV)/.installed
	$(PY) -m zupathcheck --corner $(CORNER) merge $(CELLS)

test: report
	BUILD_CELLS="$(CELLS)" $(PY) -m pytest -q

signoff: lib
	signoff run signoff/zupathcheck.toml

sample: lib
	signoff run signoff/sample.toml

clean:
	rm -rf build

test-stdload: $(VENV)/.installed
	$(PY) -m pytest -q tests/test_build.py -k quarter_standard_load

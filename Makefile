# eggstack: build, check and sign off the QLMV cells

VENV := build/venv
PYTHON ?= $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := tank
SPEC := specs/l1_lowif.toml

.PHONY: all cell tank hand dc-point tuning-sweep sense-study benchmark netlist layout extract check-extracted study study-extracted signoff \
	pytest test clean

all: cell

# main job: the tank from design point to study, then the whole cell's start point and its DC point
cell: tank hand netlist dc-point

tank: netlist layout extract check-extracted study

# Python packages pinned in pyproject.toml
$(VENV)/bin/python:
	python3.11 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -e ".[test]"

netlist: $(CELLS:%=cells/%.spice) cells/qlmv.spice

cells/tank.spice: design/tank.toml eggstack/netlist.py eggstack/design.py | $(PYTHON)
	$(PYTHON) -m eggstack.netlist design/tank.toml $@

cells/qlmv.spice: design/qlmv.toml design/tank.toml eggstack/qlmv.py eggstack/design.py | $(PYTHON)
	$(PYTHON) -m eggstack.qlmv design/qlmv.toml $@

# start point: rewrites design/qlmv.toml (and design/tank.toml where the tank must move)
hand: | $(PYTHON)
	$(PYTHON) -m eggstack.cli hand $(SPEC) --doc doc/start_point.rst
	$(PYTHON) -m eggstack.netlist design/tank.toml cells/tank.spice
	$(PYTHON) -m eggstack.qlmv design/qlmv.toml cells/qlmv.spice

# the schematic's DC point at every corner beside the hand prediction
dc-point: netlist | $(PYTHON)
	$(PYTHON) -m eggstack.dcpoint

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: design/%.toml layout/%.py | $(PYTHON)
	$(PYTHON) -m eggstack.cli layout $*

extract: $(CELLS:%=build/extract/%.spice)

build/extract/%.spice: build/gds/%.gds cells/%.spice eggstack/extract.py eggstack/inductor.py \
		extract/cut.py extract/extract.tcl models/inductor2.lib | $(PYTHON)
	$(PYTHON) -m eggstack.extract $*

# the extracted tank must keep most of the schematic's peak impedance
check-extracted: extract | $(PYTHON)
	$(PYTHON) -m eggstack.study --impedance

study: netlist | $(PYTHON)
	$(PYTHON) -m eggstack.study

# the 25-step sweep at 5 ps against the tuning bench, every corner and lscale; about 3,100 CPU seconds
tuning-sweep: netlist | $(PYTHON)
	$(PYTHON) -m eggstack.sweep

# the sense pair's width against the settled sense, every corner; about 1,500 CPU seconds
sense-study: netlist | $(PYTHON)
	$(PYTHON) -m eggstack.sensestudy

# about 7,000 CPU seconds, so not part of make test
study-extracted: extract | $(PYTHON)
	$(PYTHON) -m eggstack.study --extracted

signoff: netlist layout extract
	signoff run signoff/qlmv.toml

benchmark: netlist layout extract | $(PYTHON)
	$(PYTHON) -m eggstack.benchmark

pytest: | $(PYTHON)
	$(PYTHON) -m pytest -rxX -m "not after_signoff"

# the checks on signoff's figures run after signoff run, which leaves them in build/signoff/qlmv/spec
test: pytest netlist layout extract check-extracted
	signoff run signoff/qlmv.toml
	$(PYTHON) -m pytest -rxX -m after_signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

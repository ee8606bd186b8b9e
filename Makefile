# eggstack: build, check and sign off the QLMV cells

PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CELLS := tank

.PHONY: all tank netlist layout extract study signoff pytest test clean

all: tank

# main job: the tank from design point to study
tank: netlist layout extract study

netlist: $(CELLS:%=cells/%.spice)

cells/%.spice: design/%.toml eggstack/netlist.py eggstack/design.py
	$(PYTHON) -m eggstack.netlist design/$*.toml $@

layout: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: design/%.toml layout/%.py
	$(PYTHON) -m eggstack.cli layout $*

extract: $(CELLS:%=build/extract/%.spice)

build/extract/%.spice: build/gds/%.gds eggstack/extract.py
	$(PYTHON) -m eggstack.extract $*

study: netlist
	$(PYTHON) -m eggstack.study

signoff: netlist layout extract
	signoff run signoff/qlmv.toml

pytest:
	$(PYTHON) -m pytest -rxX

test: pytest netlist layout extract
	signoff run signoff/qlmv.toml
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build

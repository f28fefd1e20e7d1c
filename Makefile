# ilex-stack flow
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON3 ?= python3
VENV := .venv
VENV_HDL := .venv-hdl21
PY := $(VENV)/bin/python
PY_HDL := $(VENV_HDL)/bin/python
export PYTHONPATH := $(CURDIR)

# one cell for each file in cells/
CELLS := $(basename $(notdir $(wildcard cells/*.py)))
BUILT_VIEWS := $(foreach c,$(CELLS),build/cdl/$(c).cdl build/lef/$(c).lef)
JOBS ?= $(shell nproc)
DEPS := build/deps.mk

.PHONY: setup library netlist model verilog equivalence writebench frame rules names sticks sticks-report layout lef extract liberty datasheets block block-views views test check signoff clean FORCE
.DELETE_ON_ERROR:
# second expansion gives each netlist the imports of its own cell file
.SECONDEXPANSION:

library: setup frame rules names model equivalence writebench sticks-report lef extract liberty verilog datasheets

# imports of each module and cell file (IMPORTS.ilex.X, IMPORTS.cells.CELL) and the combinational cells
# (GATES), written by ilex.deps
ifneq ($(MAKECMDGOALS),clean)
include $(DEPS)
endif

# one Liberty for each corner of the locked limits, which the fragment names
LIBERTY := $(foreach c,$(CORNERS),build/lib/ilex_$(c).lib)
LIBERTY_TYPICAL := build/lib/ilex_$(TYPICAL).lib

# A module or cell file added or removed leaves every prerequisite older than the fragment, so the
# fragment is remade whenever its list of files read differs from the files there are.
ADDED := $(filter-out $(IMPORT_SOURCES),$(wildcard ilex/*.py cells/*.py))
REMOVED := $(filter-out $(wildcard $(IMPORT_SOURCES)),$(IMPORT_SOURCES))
$(DEPS): $(wildcard ilex/*.py cells/*.py $(IMPORT_SOURCES)) signoff/ilex.limits.toml $(if $(ADDED)$(REMOVED),FORCE)
	$(PYTHON3) -m ilex.deps --out $@

# venvs
setup: $(VENV)/.done $(VENV_HDL)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV_HDL)/.done: requirements-hdl21.txt
	rm -rf $(VENV_HDL)
	$(PYTHON3) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install -q --disable-pip-version-check -r requirements-hdl21.txt
	touch $@

# netlist
netlist: $(foreach c,$(CELLS),build/cdl/$(c).cdl)

build/cdl/%.cdl build/cells/%.json: cells/%.py $$(IMPORTS.cells.$$*) $(IMPORTS.ilex.export) $(VENV_HDL)/.done
	$(PY_HDL) -m ilex.export $* --cdl build/cdl/$*.cdl --json build/cells/$*.json

# kit frame and rules
frame: build/kit/frame.json
build/kit/frame.json: $(IMPORTS.ilex.frame) $(VENV)/.done
	$(PY) -m ilex.frame --out $@ --report build/kit/frame.txt

rules: build/kit/rules.json
build/kit/rules.json: $(IMPORTS.ilex.rules) $(VENV)/.done
	$(PY) -m ilex.rules --out $@

# name check, before anything is drawn
names: build/names/report.txt
build/names/report.txt: $(IMPORTS.ilex.names) $(foreach c,$(CELLS),build/cells/$(c).json) $(VENV)/.done
	$(PY) -m ilex.names --out $@ $(foreach c,$(CELLS),build/cells/$(c).json)

# Verilog models of the declared functions alone
model: $(foreach c,$(CELLS),build/model/$(c).v)
build/model/%.v: build/cells/%.json $(IMPORTS.ilex.verilog) $(VENV)/.done
	$(PY) -m ilex.verilog $< --out-dir build/model

# Verilog models with specify blocks from the typical Liberty. The rule is a static pattern, because a
# plain pattern rule does not apply while the Liberty is missing and make would then keep old models silently.
verilog: $(foreach c,$(CELLS),build/verilog/$(c).v)
$(foreach c,$(CELLS),build/verilog/$(c).v): build/verilog/%.v: build/cells/%.json $(LIBERTY_TYPICAL) $(IMPORTS.ilex.verilog) $(VENV)/.done
	$(PY) -m ilex.verilog $< --liberty $(LIBERTY_TYPICAL) --out-dir build/verilog

# switch-level equivalence of the combinational cells
equivalence: build/equivalence/report.txt
build/equivalence/report.txt: $(IMPORTS.ilex.equivalence) $(foreach c,$(GATES),build/cdl/$(c).cdl build/cells/$(c).json build/model/$(c).v) $(VENV)/.done
	$(PY) -m ilex.equivalence $(GATES) --cdl-dir build/cdl --cells-dir build/cells --verilog-dir build/model --out $@

# write bench of the flip-flop, which gates its layout
writebench: build/bench/write/ilex_dfsei_1.txt
build/bench/write/ilex_dfsei_1.txt: build/cdl/ilex_dfsei_1.cdl $(IMPORTS.ilex.writebench) benches/write.sp benches/paper_transfer_reference.cdl signoff/ilex.limits.toml $(VENV)/.done
	$(PY) -m ilex.writebench build/cdl/ilex_dfsei_1.cdl --out $@

# sticks, layout, LEF
sticks: $(foreach c,$(CELLS),build/sticks/$(c).json)
build/sticks/%.json: build/cdl/%.cdl build/cells/%.json $(IMPORTS.ilex.sticks) build/kit/rules.json build/kit/frame.json build/names/report.txt $(VENV)/.done
	$(PY) -m ilex.sticks $< --rules build/kit/rules.json --frame build/kit/frame.json --cell-json build/cells/$*.json --out $@ --text build/sticks/$*.txt

# one line for each cell: sites, transistors, gaps and the lower bound
sticks-report: build/sticks/report.txt
build/sticks/report.txt: $(foreach c,$(CELLS),build/sticks/$(c).json) $(IMPORTS.ilex.sticks) $(VENV)/.done
	$(PY) -m ilex.sticks report $(foreach c,$(CELLS),build/sticks/$(c).json) --out $@

layout: $(foreach c,$(CELLS),build/gds/$(c).gds)
build/gds/ilex_dfsei_1.gds: build/bench/write/ilex_dfsei_1.txt
build/gds/%.gds: build/sticks/%.json build/kit/rules.json build/kit/frame.json $(IMPORTS.ilex.layout) $(VENV)/.done
	$(PY) -m ilex.layout $< --rules build/kit/rules.json --frame build/kit/frame.json --out $@

lef: $(foreach c,$(CELLS),build/lef/$(c).lef)
build/lef/%.lef: build/gds/%.gds build/cdl/%.cdl $(IMPORTS.ilex.lef) $(VENV)/.done
	$(PY) -m ilex.lef $< --cdl build/cdl/$*.cdl --out $@

# extraction by the sign-off tool
extract: $(foreach c,$(CELLS),build/extracted/$(c).spice)
build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl signoff/ilex.toml
	signoff extract signoff/ilex.toml $*

# Liberty of every corner from the extracted cells; a cell that fails is left out and listed in failed.txt
liberty: $(LIBERTY)
$(LIBERTY) &: $(foreach c,$(CELLS),build/extracted/$(c).spice build/cdl/$(c).cdl build/cells/$(c).json build/lef/$(c).lef) $(IMPORTS.ilex.char) signoff/ilex.limits.toml $(VENV)/.done
	$(PY) -m ilex.char $(CELLS) --out-dir build/lib --run-dir build/char

# one-page datasheets from the Liberty file of every corner, the layout and the LEF
DATASHEETS := $(foreach c,$(CELLS),build/datasheets/$(c).md)
datasheets: $(DATASHEETS)
$(DATASHEETS): build/datasheets/%.md: build/cells/%.json build/gds/%.gds build/lef/%.lef $(LIBERTY) signoff/ilex.limits.toml $(IMPORTS.ilex.datasheet) $(VENV)/.done
	$(PY) -m ilex.datasheet $* --liberty-dir build/lib --json build/cells/$*.json --gds build/gds/$*.gds --lef build/lef/$*.lef --out-dir build/datasheets

# Routed block of block/ with the kit's cells and ours. It reads the own views as built and never
# builds them, so a missing one stops it before synthesis (make library builds them). Name the views
# by absolute path, which no rule makes, so that make only compares their times.
BLOCK_RESULTS := build/block/results/ihp-sg13g2/ilex_block/base
BLOCK_VIEWS := $(abspath $(foreach c,$(CELLS),build/lef/$(c).lef build/gds/$(c).gds) $(LIBERTY))
block: build/block/report.md

block-views: $(IMPORTS.ilex.block)
	$(PYTHON3) -m ilex.block views $(CELLS)

$(BLOCK_RESULTS)/6_final.odb: $(wildcard $(BLOCK_VIEWS)) $(wildcard block/*) signoff/ilex.limits.toml $(IMPORTS.ilex.block) | block-views
	$(PYTHON3) -m ilex.block flow $(CELLS)

build/block/report.md: $(BLOCK_RESULTS)/6_final.odb $(IMPORTS.ilex.block)
	$(PYTHON3) -m ilex.block report $(CELLS) --out $@

# committed views
views: $(BUILT_VIEWS) $(foreach c,$(CELLS),build/verilog/$(c).v) $(LIBERTY) $(DATASHEETS) build/block/report.md
	mkdir -p views/cdl views/lef views/verilog views/lib doc/datasheets
	cp build/cdl/*.cdl views/cdl/
	cp build/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/
	cp $(LIBERTY) views/lib/
	cp build/datasheets/* doc/datasheets/
	cp build/block/report.md doc/block.md

# tests and sign-off
test: $(VENV)/.done
	$(PY) -m pytest -q tests

signoff: library
	signoff run signoff/ilex.toml

# each stage timed, for CI and for you
check: setup
	scripts/stage netlists $(MAKE) --no-print-directory -j$(JOBS) netlist names model
	scripts/stage equivalence $(MAKE) --no-print-directory equivalence
	scripts/stage write-bench $(MAKE) --no-print-directory writebench
	scripts/stage layout $(MAKE) --no-print-directory -j$(JOBS) frame rules sticks sticks-report layout lef
	scripts/stage extraction $(MAKE) --no-print-directory extract
	scripts/stage characterisation $(MAKE) --no-print-directory liberty
	@# A cell left out of the Liberty has no model and no page; the others are still made, and the
	@# sign-off then judges every cell, so this stage does not stop the check.
	-scripts/stage models-and-datasheets $(MAKE) --no-print-directory -k -j$(JOBS) verilog datasheets
	@# A block that fails leaves the routed check of the sign-off without its files, so that check
	@# fails, and the tests and the other checks still run.
	-scripts/stage block $(MAKE) --no-print-directory block
	scripts/stage unit-tests $(MAKE) --no-print-directory test
	scripts/stage sign-off signoff run signoff/ilex.toml

clean:
	rm -rf build

# llatune: set-up, characterisation and tests.
#
#   make                 characterise the whole chain: every bench of signoff/llatune.toml at every
#                        corner, with its rows judged (signoff run), then the pending list
#   make test            pytest of measure/, the SAR's bench, then `signoff run signoff/llatune.toml`
#   make tables          gm/ID tables of the four devices into build/tables/
#   make netlist         the sizing check: each gm/ID-sized device against its budget
#   make loop CORNER=ss TEMP=-40 [CODE=512]   the loop-gain bench at one corner
#   make cal SEED=7 [CORNER=tt] [CODE=512]    the start-up trim transient with mismatch: draw SEED
#                        (signoff sim runs two samples of a draw at least), and the nominal run
#   make trim|noise|step|startup|ladder|op|drift CORNER=tt   one bench at one corner
#   make layout          the core drawn (layout/llatune_core.py): build/layout/llatune_core.gds
#   make layout-png      the layout's picture, doc/llatune_core_layout.png
#   make core            signoff run of the drawn core alone (DRC, LVS, extraction, its row)
#   make model CORNER=tt the model's block runs at one corner (signoff sim, bench `model`, nominal):
#                        build/model/<corner>/params, and the OpenVAF build build/model/llatune.osdi
#   make flow            the SAR through the stock OpenROAD flow (flow/run.sh): DRC and slacks
#   make datasheet       doc/datasheet.md and doc/plots/ from the last `make` (both signoff runs;
#                        runs them first when build/signoff holds none)
#
# Everything is built under build/ (not committed). `signoff` is on the PATH of this machine: it
# is the project's sign-off, and only a last line of SIGNOFF PASS is signed off.

SHELL   := /bin/bash
CONFIG  := signoff/llatune.toml
CORNER  ?= tt
TEMP    ?=
CODE    ?= 512
SEED    ?= 1
VENV    := build/venv
PY      := $(VENV)/bin/python
PYTHON3 ?= python3

COSIM   := build/rtl/llatune_cal_cosim.vvp
GDS     := build/layout/llatune_core.gds
TABLES  := $(foreach d,nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt,build/tables/$(d).csv)
AT_TEMP := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all venv tables netlist cosim layout layout-png core logic pytest test signoff loop cal trim noise step startup ladder op drift model flow datasheet clean

all: venv cosim layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/llatune_core.toml || status=$$?; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

tables: $(TABLES)
$(TABLES) &: design/tables.py | venv
	$(PY) design/tables.py

netlist: tables
	$(PY) design/sizing.py

cosim: $(COSIM)
$(COSIM): rtl/llatune_cal.sv rtl/llatune_cal_cosim.sv benches/cosim_build.sh
	benches/cosim_build.sh

layout: $(GDS)
$(GDS): layout/*.py layout/*.tcl | venv
	$(PY) layout/llatune_core.py

layout-png: layout
	$(PY) doc/plot_layout.py

core: venv layout
	signoff run signoff/llatune_core.toml

logic:
	tests/logic/run.sh

pytest: venv
	$(PY) -m pytest -q tests

test: pytest logic cosim layout
	status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/llatune_core.toml || status=$$?; exit $$status

loop: venv cosim layout
	signoff sim $(CONFIG) loop --corner $(CORNER) $(AT_TEMP) --at code=$(CODE) --out build/make/loop_$(CORNER)

cal: venv cosim layout
	signoff sim $(CONFIG) cal --corner $(CORNER) $(AT_TEMP) --at code=$(CODE) --seed $(SEED) --samples 2 --out build/make/cal_$(CORNER)_$(SEED)

trim noise step startup ladder op drift: venv cosim layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(AT_TEMP) --out build/make/$@_$(CORNER)

model: venv cosim layout
	rm -rf build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)/sim
	cp build/model/$(CORNER)/sim/spec/model/$(CORNER)/params build/model/$(CORNER)/params
	openvaf model/llatune.va -o build/model/llatune.osdi
	@echo "make model: build/model/$(CORNER)/params, build/model/llatune.osdi"

flow:
	SIGNOFF_DIR=build/flow/run flow/run.sh

datasheet: venv
	@if [ ! -f build/signoff/llatune/report.json ] || [ ! -f build/signoff/llatune_core/report.json ]; then \
	    echo "make datasheet: no signoff runs under build/signoff: running them first (make all)"; \
	    $(MAKE) all; fi
	$(PY) doc/datasheet.py

clean:
	rm -rf build

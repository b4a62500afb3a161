# llatune: set-up, characterisation and tests.
#
#   make                 characterise the whole chain: every bench of signoff/llatune.toml at every
#                        corner, with its rows judged (signoff run), then the pending list
#   make test            pytest of measure/, layout/pex.py's readers and doc/crossings.py, the SAR's
#                        bench, the extraction's capacitance (tests/pex_caps.py), then both signoff runs
#   make tables          gm/ID tables of the four devices into build/tables/
#   make netlist         the sizing check: each gm/ID-sized device against its budget
#   make loop CORNER=ss TEMP=-40 [CODE=512]   the loop-gain bench at one corner
#   make cal SEED=7 [CORNER=tt] [CODE=512]    the start-up trim transient with mismatch: draw SEED
#                        (signoff sim runs two samples of a draw at least), and the nominal run
#   make op|step|noise|psrr CORNER=tt [CODE=N] one bench at one corner, at its rows' codes or at CODE
#   make trim|startup|ladder|comparator|drift|trial CORNER=tt   one bench at one corner (they take no code)
#   make layout          the core drawn (layout/llatune_core.py): build/layout/llatune_core.gds and its
#                        extraction build/layout/llatune_core_pex.spice, the extraction's capacitance
#                        against Magic's flat extraction, net by net (tests/pex_caps.py, 1 %), then signoff's DRC (KLayout's
#                        deck and Magic's full rules) and LVS (Magic's extraction, netgen) of it
#                        (`signoff run signoff/llatune_core.toml --only drc,lvs`, into
#                        build/make/layout_checks/); it ends with their lines: Magic's DRC count and
#                        netgen's verdict. The benches take only the GDS and its extraction.
#   make layout-png      the layout's picture, doc/llatune_core_layout.png
#   make core            signoff run of the drawn core alone (DRC, LVS, extraction, its row)
#   make model CORNER=tt the model's block runs at one corner (signoff sim, bench `model`, nominal):
#                        build/model/<corner>/params, and the OpenVAF build build/model/llatune.osdi
#   make flow            the SAR through the stock OpenROAD flow (flow/run.sh): DRC and slacks
#   make crossings [JOBS=3]   the benches op, cm, trim, loop, startup, comparator, step, cal, trial and psrr (nominal,
#                        no mismatch) at the six crossed corners of signoff/crossings.toml, JOBS
#                        `signoff sim` runs at a time, one core each, into build/crossings/; then
#                        doc/crossings.py writes doc/crossings.md (each figure that has a row, against
#                        the row's limit, naming its run, and the supply current at the supply
#                        row's codes there and at tt, ss and ff: 15 more cal runs) and exits
#                        non-zero when any is not met or missing. Not part of `make` or `make test`.
#   make offset-draws    the cal bench on three further draws of mismatch (seeds 101, 202, 303), 20
#                        samples each, at every corner: doc/offset_draws.md (doc/offset_draws.py).
#                        Not part of `make` or `make test`.
#   make datasheet       doc/datasheet.md and doc/plots/ from the last `make` (both signoff runs);
#                        it starts no run: when build/signoff holds none it stops and names `make`
#
# The single-bench targets take:
#   CORNER=tt|ss|ff      a corner of signoff/llatune.toml (default tt)
#   TEMP=-40             a temperature in C in place of the corner's, read from make's command line
#                        only and never exported: iverilog (the cosimulation build, the logic bench)
#                        takes TEMP from its environment as its temporary folder. It reaches signoff
#                        as `--at temp=...`.
#   CODE=N               the 10-bit input code, a whole number 0..1023; anything else is refused
#                        before anything runs. loop and cal default to 512.
#   SEED=N               cal's draw of mismatch (default 1)
#   SCHEMATIC=1          the bench on the schematic core (`signoff sim --schematic`) in place of the
#                        extracted one; the layout is then not needed
# Each run has its own folder, emptied by signoff first:
#   build/make/BENCH_CORNER[_T<temp>][_C<code>][_S<seed>][_sch], e.g. build/make/loop_ss_T-40_C512
#
# Everything is built under build/ (not committed). `signoff` is on the PATH of this machine: it
# is the project's sign-off, and only a last line of SIGNOFF PASS is signed off.

SHELL   := /bin/bash
CONFIG  := signoff/llatune.toml
CORNER  ?= tt
CODE    ?=
SEED    ?= 1
SCHEMATIC ?=
JOBS    ?= 3
VENV    := build/venv
PY      := $(VENV)/bin/python
PYTHON3 ?= python3

COSIM   := build/rtl/llatune_cal_cosim.vvp
GDS     := build/layout/llatune_core.gds
TABLES  := $(foreach d,nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt,build/tables/$(d).csv)

# ---------------------------------------------------------------- the single benches' conditions

# TEMP: the user's word for the temperature, as in the specification's `make loop CORNER=ss TEMP=-40`.
# Make would export it, and iverilog reads TEMP as its temporary folder; so it is never exported,
# and one set in the environment (a temporary folder on some systems) is not read as a temperature.
ifeq ($(origin TEMP),command line)
  TEMPC := $(TEMP)
  unexport TEMP
else
  TEMPC :=
endif

CODE_BENCHES   := loop cal op step noise
NOCODE_BENCHES := trim startup ladder comparator drift trial
BENCH_GOALS    := $(filter $(CODE_BENCHES) $(NOCODE_BENCHES),$(MAKECMDGOALS))

ifneq ($(BENCH_GOALS),)
  ifneq ($(TEMPC),)
    ifeq ($(shell printf '%s\n' '$(TEMPC)' | grep -Ex -- '-?[0-9]+(\.[0-9]+)?'),)
      $(error TEMP=$(TEMPC) is not a temperature: give degrees C as a number, e.g. TEMP=-40)
    endif
  endif
  ifneq ($(CODE),)
    ifeq ($(shell printf '%s\n' '$(CODE)' | grep -Ex '0|[1-9][0-9]{0,2}|10[01][0-9]|102[0-3]'),)
      $(error CODE=$(CODE) is not a 10-bit input code: give a whole number from 0 to 1023)
    endif
    ifneq ($(filter $(NOCODE_BENCHES),$(BENCH_GOALS)),)
      ifeq ($(origin CODE),command line)
        $(error CODE=$(CODE): $(filter $(NOCODE_BENCHES),$(BENCH_GOALS)) reads no input code (those that do: $(CODE_BENCHES)))
      endif
    endif
  endif
  ifneq ($(filter-out 0 1,$(SCHEMATIC)),)
    $(error SCHEMATIC=$(SCHEMATIC): give SCHEMATIC=1 for the schematic core, or nothing)
  endif
endif

IS_SCH  := $(filter 1,$(SCHEMATIC))
# what a bench needs of the core: its drawing and extraction, unless it runs on the schematic
CORE    := $(if $(IS_SCH),,$(GDS))
SIMFLAGS = --corner $(CORNER) $(if $(TEMPC),--at temp=$(TEMPC)) $(if $(IS_SCH),--schematic)
# the run folder's name after BENCH_CORNER; $(1) is the code, or nothing
RUNTAG   = $(if $(TEMPC),_T$(TEMPC))$(if $(1),_C$(1))$(if $(IS_SCH),_sch)

.PHONY: all venv tables netlist cosim layout layout-png core logic pytest test signoff loop cal trim noise step startup ladder comparator op psrr drift model flow crossings offset-draws datasheet clean

all: venv cosim $(GDS)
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

# the drawing and its extraction (what the benches simulate)
$(GDS): layout/*.py layout/*.tcl | venv
	$(PY) layout/llatune_core.py

# the drawing, then signoff's DRC and LVS of it in a folder of its own (build/signoff/llatune_core
# holds the whole run's report, which the datasheet reads); the lines that give the verdicts last
LAYOUT_CHECKS := build/make/layout_checks
layout: $(GDS)
	$(PY) tests/pex_caps.py
	@mkdir -p build/make
	@echo "signoff run signoff/llatune_core.toml --only drc,lvs -v --out $(LAYOUT_CHECKS)"
	@status=0; signoff run signoff/llatune_core.toml --only drc,lvs -v --out $(LAYOUT_CHECKS) \
	    > $(LAYOUT_CHECKS).log 2>&1 || status=$$?; \
	cat $(LAYOUT_CHECKS).log; \
	d=$(LAYOUT_CHECKS)/drc/magic_drc.log; l=$(LAYOUT_CHECKS)/cells/llatune_core/netgen.out; \
	if grep -q '^SCRIPT FINISHED' $$d 2>/dev/null; then \
	    echo "Magic DRC, drc(full): $$(grep -c '^MARK ' $$d) violations ($$d)"; \
	else echo "Magic DRC: no finished run in $$d"; status=1; fi; \
	if grep -q '^Final result' $$l 2>/dev/null; then \
	    echo "netgen LVS: $$(grep -h '^Final result' $$l) ($$l)"; \
	else echo "netgen LVS: no verdict in $$l"; status=1; fi; \
	exit $$status

layout-png: $(GDS)
	$(PY) doc/plot_layout.py

core: venv $(GDS)
	signoff run signoff/llatune_core.toml

logic:
	tests/logic/run.sh

pytest: venv
	$(PY) -m pytest -q tests

test: pytest logic cosim $(GDS)
	$(PY) tests/pex_caps.py
	status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run signoff/llatune_core.toml || status=$$?; exit $$status

# ---------------------------------------------------------------- single benches

loop: venv cosim $(CORE)
	signoff sim $(CONFIG) loop $(SIMFLAGS) --at code=$(or $(CODE),512) \
	    --out build/make/loop_$(CORNER)$(call RUNTAG,$(or $(CODE),512))

cal: venv cosim $(CORE)
	signoff sim $(CONFIG) cal $(SIMFLAGS) --at code=$(or $(CODE),512) --seed $(SEED) --samples 2 \
	    --out build/make/cal_$(CORNER)$(call RUNTAG,$(or $(CODE),512))_S$(SEED)

op step noise psrr: venv cosim $(CORE)
	signoff sim $(CONFIG) $@ $(SIMFLAGS) $(if $(CODE),--at code=$(CODE)) \
	    --out build/make/$@_$(CORNER)$(call RUNTAG,$(CODE))

trim startup ladder comparator drift trial: venv cosim $(CORE)
	signoff sim $(CONFIG) $@ $(SIMFLAGS) --out build/make/$@_$(CORNER)$(call RUNTAG,)

model: venv cosim $(GDS)
	rm -rf build/model/$(CORNER)
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)/sim
	cp build/model/$(CORNER)/sim/spec/model/$(CORNER)/params build/model/$(CORNER)/params
	openvaf model/llatune.va -o build/model/llatune.osdi
	@echo "make model: build/model/$(CORNER)/params, build/model/llatune.osdi"

flow:
	SIGNOFF_DIR=build/flow/run flow/run.sh

# ---------------------------------------------------------------- the crossed corners

# One line a run: corner, supply, temperature, bench, code ("-" for a bench that reads none). The codes are the rows'
# (phase_margin, psrr, psrr_peak, headroom and m6_current at 0, 512, 1023; settling at 0, 384, 767; the cal rows at
# 512, the supply current at 0, 341, 512, 682, 1023); --samples 0 leaves the mismatch rows out, so
# each run is the nominal one.
CROSS_CONFIG  := signoff/crossings.toml
# Each corner with its supply and temperature as signoff/crossings.toml sets them: every run is
# given them with --at, so that a row that sign-off sweeps over both supply and temperature ends
# (headroom, m6_current, open_loop_gain, cm_error, bias_current) runs once, at the corner's own.
CROSS_CORNERS := ff_hot_low:1.62:85 ss_hot_low:1.62:85 ff_cold_high:1.98:-40 ss_cold_high:1.98:-40 \
                 ss_rc_low:1.62:-40 ff_rc_high:1.98:85
CROSS_BENCHES := op:0 op:512 op:1023 cm:- trim:- loop:0 loop:512 loop:1023 startup:- comparator:- \
                 step:0 step:384 step:767 cal:0 cal:341 cal:512 cal:682 cal:1023 trial:- \
                 psrr:0 psrr:512 psrr:1023
# the supply current at every corner (design review R35): the cal bench at the supply row's codes,
# also at the specification's own corners
SUPPLY_CORNERS := tt:1.8:27 ss:1.62:-40 ff:1.98:85
SUPPLY_BENCHES := cal:0 cal:341 cal:512 cal:682 cal:1023
# corner vdd temp bench code -> build/crossings/CORNER/BENCH[_cCODE]/ (signoff's) and .txt (what
# it printed)
CROSS_RUN := c=$$1 v=$$2 t=$$3 b=$$4 k=$$5; \
    if [ "$$k" = - ]; then at="--at vdd=$$v --at temp=$$t"; out=build/crossings/$$c/$$b; \
    else at="--at vdd=$$v --at temp=$$t --at code=$$k"; out=build/crossings/$$c/$${b}_c$$k; fi; \
    mkdir -p build/crossings/$$c; \
    echo "signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 -j 1 $$at --out $$out"; \
    signoff sim $(CROSS_CONFIG) $$b --corner $$c --samples 0 -j 1 $$at --out $$out > $$out.txt 2>&1; \
    echo "exit status $$?" >> $$out.txt; grep -E "^$$b |^exit status" $$out.txt

crossings: venv cosim $(GDS)
	rm -rf build/crossings
	mkdir -p build/crossings
	{ echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	  ch=$$(git status --porcelain -- cells benches layout rtl signoff 2>/dev/null | cut -c4- | paste -sd, -); \
	  echo "uncommitted in cells, benches, layout, rtl, signoff: $${ch:-none}"; } > build/crossings/run.txt
	{ for c in $(CROSS_CORNERS); do for r in $(CROSS_BENCHES); do \
	    echo "$$c $${r%%:*} $${r##*:}" | tr : ' '; done; done; \
	  for c in $(SUPPLY_CORNERS); do for r in $(SUPPLY_BENCHES); do \
	    echo "$$c $${r%%:*} $${r##*:}" | tr : ' '; done; done; } \
	    > build/crossings/runs.txt
	xargs -P $(JOBS) -L 1 bash -c '$(CROSS_RUN)' run < build/crossings/runs.txt || true
	echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC')" >> build/crossings/run.txt
	$(PY) doc/crossings.py --runs build/crossings --out doc/crossings.md

# ---------------------------------------------------------------- the offset row on further draws

# The cal bench at code 512 on three draws of mismatch that the project's rows never use, 20 samples
# each, at each corner (DRAW_JOBS signoff sim runs at a time, one core each), and the trim bench's
# run at each corner's own supply and temperature for its mean step; then doc/offset_draws.py writes doc/offset_draws.md
# and exits non-zero when a line misses. 180 cal runs: 50 minutes on 8 cores (the draws of
# 2026-12-26 on 4fe5de7; nine draws of 20 runs one after another, so the last ran alone).
DRAW_SEEDS := 101 202 303
# each corner with its own supply and temperature, for the trim bench's one nominal point
DRAW_CORNERS := tt:1.8:27 ss:1.62:-40 ff:1.98:85
DRAW_JOBS  ?= 8
offset-draws: venv cosim $(GDS)
	rm -rf build/offset_draws
	mkdir -p build/offset_draws
	{ echo "started $$(date -u '+%Y-%m-%d %H:%M UTC')"; echo "commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"; \
	  ch=$$(git status --porcelain -- cells benches layout rtl signoff 2>/dev/null | cut -c4- | paste -sd, -); \
	  echo "uncommitted $${ch:-none}"; } > build/offset_draws/run.txt
	{ for c in $(DRAW_CORNERS); do echo "trim $${c//:/ }"; for s in $(DRAW_SEEDS); do echo "cal $${c%%:*} $$s"; done; done; } | \
	  xargs -P $(DRAW_JOBS) -L 1 bash -c 'if [ "$$0" = trim ]; then o=build/offset_draws/trim_$$1; \
	    signoff sim $(CONFIG) trim --corner $$1 --samples 0 -j 1 --at vdd=$$2 --at temp=$$3 --out $$o > $$o.txt 2>&1; \
	  else o=build/offset_draws/$$1_s$$2; echo "signoff sim $(CONFIG) cal --corner $$1 --seed $$2 --samples 20 --at code=512"; \
	    signoff sim $(CONFIG) cal --corner $$1 --seed $$2 --samples 20 -j 1 --at code=512 --out $$o > $$o.txt 2>&1; fi; \
	  echo "exit status $$?" >> $$o.txt' || true
	echo "ended $$(date -u '+%Y-%m-%d %H:%M UTC')" >> build/offset_draws/run.txt
	$(PY) doc/offset_draws.py --runs build/offset_draws --out doc/offset_draws.md

# ---------------------------------------------------------------- datasheet

datasheet: venv
	@for r in build/signoff/llatune/report.json build/signoff/llatune_core/report.json; do \
	    [ -f $$r ] || { echo "make datasheet: $$r is missing; the signoff runs that write it are made by \`make\` (or \`make test\`), about 20 minutes"; exit 1; }; \
	done
	$(PY) doc/datasheet.py

clean:
	rm -rf build

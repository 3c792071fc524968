# 24 GHz image-reject mixer on IHP SG13G2

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK
CORNER ?= tt
VENV := build/venv
PYTHON := $(VENV)/bin/python3

KIT_XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
OSDI := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/osdi
MODELS := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/models

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
UPPER := $(wildcard spice/*.spice)

SIM_BENCHES := conversion trim

.PHONY: all build netlist venv gds sim test block clean layout trim verify-trim
.DELETE_ON_ERROR:

all: build

build: netlist venv gds

# Python for the measurement code and its tests
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy pytest
	touch $@

netlist: $(NETLISTS)

# xschem needs a ~/.xschem folder, and runs started in one second can cut a netlist short
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

build/spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  "osdi $(OSDI)/psp103.osdi" "osdi $(OSDI)/psp103_nqs.osdi" \
	  "osdi $(OSDI)/r3_cmc.osdi" "osdi $(OSDI)/mosvar.osdi" \
	  "setcs sourcepath = ( \$$sourcepath $(MODELS) $(CURDIR) )" > $@

# One deck at one corner in its own folder: title, corner, leaf netlists, then the deck's body.
# BENCH=benches/blocks/x.sp CORNER=tt; the figures land in build/run/CORNER/NAME/run.log
RUN_DIR = build/run/$(CORNER)/$(basename $(notdir $(BENCH)))
block: $(NETLISTS) build/spiceinit
	@test -n "$(BENCH)" || { echo "usage: make block BENCH=deck CORNER=tt|slow|fast"; exit 2; }
	@rm -rf $(RUN_DIR) && mkdir -p $(RUN_DIR)
	{ head -n 1 $(BENCH); cat benches/corners/$(CORNER).spice $(NETLISTS); tail -n +2 $(BENCH); } > $(RUN_DIR)/run.sp
	cp build/spiceinit $(RUN_DIR)/.spiceinit
	cd $(RUN_DIR) && SIGNOFF_DIR=$(CURDIR)/$(RUN_DIR) ngspice -b run.sp > run.log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_0-9]+ *= ' run.log | grep -v '^ *\(temp\|tnom\)' ; exit $$status

# Whole mixer at one corner: conversion (gain, power, Vce) and trim (untrimmed rejection)
sim: $(NETLISTS) build/spiceinit $(VENV)/ready
	@for bench in $(SIM_BENCHES); do \
	  dir=build/sim/$(CORNER)/$$bench; rm -rf $$dir; mkdir -p $$dir; \
	  { head -n 1 benches/$$bench.sp; cat benches/corners/$(CORNER).spice $(NETLISTS); \
	    tail -n +2 benches/$$bench.sp; } > $$dir/run.sp; \
	  cp build/spiceinit $$dir/.spiceinit; \
	  echo "$$bench at $(CORNER): ngspice in $$dir"; \
	  ( cd $$dir && ngspice -b run.sp > run.log 2>&1 ) || { tail -20 $$dir/run.log; exit 1; }; \
	  SIGNOFF_DIR=$$dir $(PYTHON) -m mixer_measure.post $$bench | tee $$dir/figures.txt || exit 1; \
	done

# Trim at one corner on the leaf schematics: make trim fits the model there and searches on it,
# make verify-trim runs the chosen codes on transistors. Sign-off's trim bench does both with the
# extracted core. LO_PHASE_ERROR=-3 turns the LO's quadrature error the other way.
TRIM_DIR := build/trim/$(CORNER)$(if $(LO_PHASE_ERROR),_lo$(LO_PHASE_ERROR))
bench_env = SIGNOFF_DIR=$(abspath $(1)) SIGNOFF_CORNER=$(CORNER) \
  SIGNOFF_HEADER=$(abspath benches/corners/$(CORNER).spice) \
  SIGNOFF_NETLIST=$(abspath $(1)/cells.spice) \
  SIGNOFF_VDD=$(shell sed -n 's/^\.param vdd=//p' benches/corners/$(CORNER).spice) \
  SIGNOFF_TEMP=$(shell sed -n 's/^\.temp //p' benches/corners/$(CORNER).spice) \
  LO_PHASE_ERROR=$(LO_PHASE_ERROR)
TRIM_ENV = $(call bench_env,$(TRIM_DIR))

trim: $(NETLISTS) $(VENV)/ready
	@test -f benches/corners/$(CORNER).spice || { echo "no corner $(CORNER)"; exit 2; }
	rm -rf $(TRIM_DIR) && mkdir -p $(TRIM_DIR)
	cat $(NETLISTS) > $(TRIM_DIR)/cells.spice
	$(TRIM_ENV) $(PYTHON) -m mixer_measure.command codes

verify-trim: $(VENV)/ready
	@test -f $(TRIM_DIR)/codes || { echo "no codes for $(CORNER): run make trim CORNER=$(CORNER)"; exit 2; }
	$(TRIM_ENV) $(PYTHON) -m mixer_measure.command verify

# The search bench's detector stages: the detector's and the comparator's benches at each corner
# on the schematic, written to tests/cases/detector/
STAGE_DIR := build/detector_stage/$(CORNER)
.PHONY: detector-cases detector-case
detector-cases:
	for corner in tt slow fast; do $(MAKE) --no-print-directory detector-case CORNER=$$corner || exit 1; done

detector-case: $(NETLISTS) $(VENV)/ready
	rm -rf $(STAGE_DIR) && mkdir -p $(STAGE_DIR)
	cat $(NETLISTS) > $(STAGE_DIR)/cells.spice
	$(call bench_env,$(STAGE_DIR)) $(PYTHON) -m mixer_measure.detector_stage \
	  tests/cases/detector/$(CORNER).params

# The detector mode's chosen codes and their four neighbours, each a whole-mixer run with the
# detector chain on transistors, ranked by the comparator against the model. Too long for CI.
CHECK_DIR := build/detector_check/$(CORNER)$(if $(LO_PHASE_ERROR),_lo$(LO_PHASE_ERROR))
.PHONY: detector-check
detector-check: $(NETLISTS) $(VENV)/ready
	@test -f benches/corners/$(CORNER).spice || { echo "no corner $(CORNER)"; exit 2; }
	rm -rf $(CHECK_DIR) && mkdir -p $(CHECK_DIR)
	cat $(NETLISTS) > $(CHECK_DIR)/cells.spice
	$(call bench_env,$(CHECK_DIR)) $(PYTHON) -m mixer_measure.detector_check > $(CHECK_DIR)/figures.txt; \
	  status=$$?; cat $(CHECK_DIR)/figures.txt; exit $$status

# Drawn Gilbert core: kit PCells and Magic's drawing. It is drawn afresh every time, because
# signoff reads whatever GDS it finds and a GDS left from an older script would pass unnoticed.
gds:
	sh layout/draw.sh

# the core's DRC, LVS, extraction, matching and gain rows
layout: $(NETLISTS) gds
	signoff run signoff/gilbert_core.toml

# every sign-off configuration, on a core drawn from the present script
.PHONY: signoff
signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

test: $(VENV)/ready $(NETLISTS)
	$(PYTHON) -m pytest -q tests

# Datasheet from the last sign-off runs of the mixer and the drawn core
.PHONY: datasheet
datasheet: $(VENV)/plots
	$(PYTHON) -m mixer_measure.datasheet --signoff build/signoff/mixer --core build/signoff/gilbert_core --out doc

# matplotlib for the datasheet's plots only
$(VENV)/plots: $(VENV)/ready
	$(VENV)/bin/pip install -q matplotlib
	touch $@

# Pictures of the core for the docs
.PHONY: pictures
pictures: doc/gilbert_core_schematic.png doc/gilbert_core_layout.png

# ImageMagick's own SVG renderer gives up after a few hundred class references, so
# the styles are written inline first. It also draws no text without a named font.
define INLINE_SVG_STYLES
import re, sys
text = open(sys.argv[1]).read()
styles = {name: " ".join(body.split()) for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", text)}
text = re.sub(r'class="(l\d+)"( style=")?',
              lambda m: 'style="' + styles[m[1]] + (" " if m[2] else '"'), text)
open(sys.argv[1], "w").write(text)
endef
export INLINE_SVG_STYLES

# Layer 13 holds the size texts, which xschem leaves unevaluated in batch mode
CORE_PICTURE_AREA := -220 -640 2020 280
doc/gilbert_core_schematic.png: xschem/gilbert_core.sch
	@mkdir -p build/pictures $(HOME)/.xschem
	xschem -q -x --rcfile $(KIT_XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set enable_layer(13) 0' \
	  --command 'xschem print svg $(abspath build/pictures/gilbert_core.svg) 3584 1472 $(CORE_PICTURE_AREA); exit' $<
	python3 -c "$$INLINE_SVG_STYLES" build/pictures/gilbert_core.svg
	convert -density 60 -font DejaVu-Sans build/pictures/gilbert_core.svg -background white -flatten $@

doc/gilbert_core_layout.png: gds layout/picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/picture.py

clean:
	rm -rf build

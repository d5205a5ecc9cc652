#-------------------------------------------------------------------------------
# Makefile  Mixer benches, layout, tests and sign-off
#-------------------------------------------------------------------------------
CONFIG  := signoff/mixer.toml
CORE    := signoff/core.toml
CORNER  ?= tt
PYTHON  ?= python3
VENV    := build/venv

# A Python that refuses pip (PEP 668) gets a virtual environment at $(VENV);
# it comes first on PATH, so the benches' post scripts (python3 -m ...) run
# in it too.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all python build layout model rtl rules test pytest signoff conversion bench \
        crossings records plots clean iq flow ideal-phases

all: test

# numpy, pytest and klayout into the Python that runs, or into $(VENV)
python:
	@tools/python-env $(PYTHON) $(VENV) >/dev/null

# The circuits are SPICE netlists read as they are; the drawn core and the
# Verilog-A model are built from source.
build: layout model rtl

# The mixer's Verilog-A model, compiled by OpenVAF for ngspice (osdi)
model: build/model/mixer.osdi

build/model/mixer.osdi: model/mixer.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# The control register compiled for Icarus, which d_cosim (simulation="ivlng")
# runs in the analog benches (ip/ctrl.sp)
rtl: build/rtl/ctrl.vvp

build/rtl/ctrl.vvp: rtl/ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The drawn core: build/layout/mixer_core.gds and doc/mixer_core_layout.png
layout:
	klayout -zz -r layout/mixer_core.py

# The project's own layout rules (LU.b, wide-metal spacing) on the drawn core
rules: layout
	python3 layout/rules.py build/layout/mixer_core.gds

pytest: python
	python3 -m pytest -q tests

signoff: build python
	signoff run $(CORE)
	signoff run $(CONFIG)

test: pytest rules signoff

# Main job: conversion gain at one corner, with the IF spectrum
conversion: build python
	signoff sim $(CONFIG) conversion --corner $(CORNER)
	SIGNOFF_DIR=build/signoff/mixer.sim.conversion/spec/conversion/$(CORNER) \
	  python3 -m mixer.measure spectrum --wave wave.txt --t-start 5e-9

# Main job of the quadrature channel: mixer_iq from power-up at one corner, its
# register written during the run, with the I and Q spectra of the window
IQ_RUN = build/signoff/mixer.sim.powerup_iq/spec/powerup_iq/$(CORNER)
iq: build python
	signoff sim $(CONFIG) powerup_iq --corner $(CORNER)
	@echo "I output, 300 to 320 ns"
	SIGNOFF_DIR=$(IQ_RUN) python3 -m mixer.measure spectrum --wave wave.txt --t-start 300e-9 --column vi
	@echo "Q output, 300 to 320 ns"
	SIGNOFF_DIR=$(IQ_RUN) python3 -m mixer.measure spectrum --wave wave.txt --t-start 300e-9 --column vq

# The quadrature core with ideal 25% phases at one corner, outside CI's
# sign-off (signoff/ideal_phases.toml): through ph_couple with vb_ph from
# bias_iq, or DIRECT=1 straight to the gates from LIFT to vdd + LIFT (LIFT=0:
# the DC-coupled reference); ARF sets the RF amplitude (compression by hand)
DIRECT ?= 0
LIFT   ?= 0
ARF    ?= 20m
ideal-phases: build python
	signoff sim signoff/ideal_phases.toml ideal_phases --corner $(CORNER) \
	  --at direct=$(DIRECT) --at lift=$(LIFT) --at arf=$(ARF)

# The control register through the kit's stock OpenROAD flow, alone:
# benches/flow.sh in build/flow, then doc/register_layout.png from its GDS
flow: python
	sh benches/flow.sh
	python3 tools/plot_register.py

# Any one bench at one corner: make bench BENCH=noise CORNER=ss_hot
bench: build python
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench at the crossings, outside CI (doc/crossings.md)
crossings: build python
	tools/crossings

# Long records on the model at tt, ff_hot and ss_cold, outside CI:
# doc/records.md and doc/records.json (make records CORNERS="tt" for fewer)
CORNERS ?= tt ff_hot ss_cold
records: build python
	python3 -m mixer.records --corners $(CORNERS)

# The datasheet's plots from doc/records.json and the last signoff run of
# $(CONFIG) (build/signoff/mixer/spec/values.csv), with matplotlib
plots: python
	@tools/python-env $(PYTHON) $(VENV) matplotlib >/dev/null
	python3 tools/plots

clean:
	rm -rf build

#-------------------------------------------------------------------------------
# Makefile  Mixer benches, tests and sign-off
#-------------------------------------------------------------------------------
CONFIG  := signoff/mixer.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all build test pytest signoff conversion bench clean

all: test

# Nothing is compiled yet: the circuits are SPICE netlists read as they are.
# The Verilog-A model (OpenVAF) joins this target when it is built.
build:
	@echo "build: SPICE sources only, nothing to compile"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: pytest signoff

# Main job: conversion gain at one corner, with the IF spectrum
conversion:
	signoff sim $(CONFIG) conversion --corner $(CORNER)
	SIGNOFF_DIR=build/signoff/mixer.sim.conversion/spec/conversion/$(CORNER) \
	  $(PYTHON) -m mixer.measure spectrum --wave wave.txt --t-start 5e-9

# Any one bench at one corner: make bench BENCH=noise CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

clean:
	rm -rf build

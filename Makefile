# Krimo: netlists, logic, tests and benches

SHELL := /bin/bash
export PDK := ihp-sg13g2
CONFIG := signoff/krimo.toml
CORNER ?= tt
BENCH ?= dc

CELLS := $(basename $(notdir $(wildcard xschem/krimo_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# Debian packages the build and tests use; the EDA tools come with the machine
PACKAGES := tcl tcllib make patch g++ rsync

.PHONY: all deps netlists logic test run sim signoff clean

all: netlists logic

deps:
	@missing=$$(for package in $(PACKAGES); do dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	@for tool in ngspice xschem verilator iverilog signoff tclsh magic klayout openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# the main job: the whole macro at tt on the default input
run: deps all
	signoff sim $(CONFIG) dc --corner tt --samples 0 --at vin=1.0

# one bench at one corner while designing: make sim BENCH=ota1 CORNER=slow_hot
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

test: deps all
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

include $(wildcard mk/*.mk)

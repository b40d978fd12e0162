# Krimo: netlists, logic, tests and benches

SHELL := /bin/bash
export PDK := ihp-sg13g2
CONFIG := signoff/krimo.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/krimo_*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic test run sim signoff clean

all: netlists logic

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch scripts/netlist.tcl
	tclsh scripts/netlist.tcl $< $@

# one bench at one corner while designing: make sim BENCH=dc
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build spec

include $(wildcard mk/*.mk)

# krimo_int1 layout: Magic draws it from layout/krimo_int1.tcl, KLayout adds EXTBlock

GDS_BUILD := build/gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: gds png pex

all: gds

gds: $(GDS_BUILD)/krimo_int1.gds

# Magic keeps going after a Tcl error, so the GDS it writes last is the check.
$(GDS_BUILD)/krimo_int1.gds: layout/krimo_int1.tcl layout/extblock.py mk/layout.mk
	rm -rf $(GDS_BUILD)/magic $@
	mkdir -p $(GDS_BUILD)/magic
	cd $(GDS_BUILD)/magic && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/krimo_int1.tcl < /dev/null > magic.log 2>&1
	@test -s $(GDS_BUILD)/magic/krimo_int1.gds || { tail -20 $(GDS_BUILD)/magic/magic.log; echo "gds: Magic wrote no GDS" >&2; exit 1; }
	klayout -zz -rd input=$(GDS_BUILD)/magic/krimo_int1.gds -rd output=$@ -r layout/extblock.py

png: doc/krimo_int1_layout.png

doc/krimo_int1_layout.png: $(GDS_BUILD)/krimo_int1.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/png.py

# Magic's extraction with the fingers folded, for every bench that holds int1
all: pex

pex: build/pex/krimo_int1.spice

build/pex/krimo_int1.spice: build/gds/krimo_int1.gds build/netlist/krimo_int1.spice scripts/pex_merge.tcl
	signoff extract signoff/krimo_int1.toml krimo_int1
	tclsh scripts/pex_merge.tcl build/extracted/krimo_int1.spice $@

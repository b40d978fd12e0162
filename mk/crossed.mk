# Crossed corners, block by block, outside CI; the table goes into the design notes

.PHONY: crossed

crossed: all
	tclsh scripts/crossed.tcl

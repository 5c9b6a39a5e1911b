# picoz top level from xschem: netlist and block diagram.
# Run from the repository root; the diagram needs xvfb-run (packages xvfb, xauth).

build/picoz.spice: xschem/picoz.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/netlist.sh circuits/picoz_routes.spice
	PDK_ROOT=$(PDK_ROOT) sh xschem/netlist.sh $@

.PHONY: diagram
diagram: xschem/picoz.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/diagram.sh
	PDK_ROOT=$(PDK_ROOT) sh xschem/diagram.sh doc/block_diagram.png

# PICOZ build and checks. Run from the repository root.

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CONFIG := signoff/picoz.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ztc function tempco trim trimmed loop startup supply zero_state
GENERATED := circuits/picoz_array.spice
# KLayout's Python where it is installed, else KLayout itself
LAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)
LAYOUTS := build/gds/picoz_core.gds build/gds/picoz_array.gds

.PHONY: all views results check test signoff diagram trim-samples layout layout-png rules crossings \
	record-startup record-tempco plots clean

all: views results

views: $(GENERATED) build/picoz.spice build/picoz_open.spice $(LAYOUTS)

$(GENERATED): circuits/generate_units.py
	$(PYTHON) circuits/generate_units.py

# drawn cells, one script for all
layout: $(LAYOUTS)

$(LAYOUTS) &: layout/picoz_layout.py
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_RUN) layout/picoz_layout.py

# sizes come from the netlists
build/gds/picoz_core.gds: circuits/picoz_core.spice
build/gds/picoz_array.gds: $(GENERATED)

layout-png: doc/picoz_core_layout.png doc/picoz_array_layout.png

# picture width in pixels, wider for the low core
PNG_WIDTH = 600
doc/picoz_core_layout.png: PNG_WIDTH = 900

doc/%_layout.png: build/gds/%.gds layout/layout_png.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@ -rd width=$(PNG_WIDTH)

include xschem/rules.mk

# top level with pg opened, for the loop and start-up benches
build/picoz_open.spice: build/picoz.spice benches/open_top.py
	$(PYTHON) benches/open_top.py build/picoz.spice $@

# typical results, one bench at a time, no mismatch samples
results: views
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

check: test rules signoff

test: views
	$(PYTHON) -m pytest -q tests

# every configuration, each run whole even when one before it fails
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# step_max_pct of 50 mismatch samples of the trim bench
trim-samples: views
	signoff sim $(CONFIG) trim --corner tt --samples 50

# own layout rules on the drawn cells, see layout/rules.py
RULE_CELLS := $(LAYOUTS)

rules:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/rules.py $(RULE_CELLS)

# crossing corners and bench variants, outside CI (build/crossings/table.md)
crossings: views
	$(PYTHON) benches/crossings.py

# long records, outside CI (doc/records/)
record-startup: views
	$(PYTHON) benches/records.py startup

record-tempco: views
	$(PYTHON) benches/records.py tempco

# datasheet plots, outside CI (doc/*.png)
plots: views layout-png
	$(PYTHON) benches/plots.py

clean:
	rm -rf build

# PICOZ build and checks. Run from the repository root.

PDK_ROOT ?= /opt/pdk
# Python packages of requirements.txt in a venv of the tree, first on PATH, so
# that signoff's bench scripts run in it too
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIG := signoff/picoz.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ztc function tempco trim slope pins trimmed two_temperature model loop startup supply zero_state
GENERATED := circuits/picoz_array.spice
# KLayout's Python where it is installed, else KLayout itself
LAYOUT_RUN ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),klayout -zz -r)
CORE_LAYOUTS := build/gds/picoz_core.gds build/gds/picoz_array.gds
BLOCK_LAYOUTS := build/gds/picoz_ota.gds build/gds/picoz_startup.gds
LAYOUTS := $(CORE_LAYOUTS) $(BLOCK_LAYOUTS)
MACRO_LAYOUT := build/gds/picoz.gds build/lef/picoz.lef
MODEL := build/picoz.osdi

.PHONY: all views results check test signoff pending diagram trim-samples layout layout-png rules crossings \
	model-cards record-trimmed record-two-temperature record-startup record-tempco plots production production-record clean

all: views results

views: $(VENV)/requirements.txt $(GENERATED) build/picoz.spice build/picoz_open.spice $(LAYOUTS) \
	$(MACRO_LAYOUT) build/picoz_macro.spice $(MODEL)

# A copy of requirements.txt marks the venv as installed.
$(VENV)/requirements.txt: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	cp requirements.txt $@

# Verilog-A model, compiled for ngspice
$(MODEL): model/picoz.va
	@mkdir -p build
	openvaf $< -o $@

$(GENERATED): circuits/generate_units.py
	$(PYTHON) circuits/generate_units.py

# drawn cells, one script for all
layout: $(LAYOUTS) $(MACRO_LAYOUT) build/picoz_macro.spice

$(CORE_LAYOUTS) &: layout/picoz_layout.py
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_RUN) layout/picoz_layout.py

$(BLOCK_LAYOUTS) &: layout/picoz_blocks.py layout/picoz_layout.py circuits/picoz_ota.spice circuits/picoz_startup.spice
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_RUN) layout/picoz_blocks.py

# top cell and its abstract, from the four drawn blocks
$(MACRO_LAYOUT) &: layout/picoz_macro.py layout/picoz_layout.py $(LAYOUTS) $(GENERATED)
	PDK_ROOT=$(PDK_ROOT) $(LAYOUT_RUN) layout/picoz_macro.py

# schematic of the drawn macro: the top level without its route loads, and every block
build/picoz_macro.spice: build/picoz.spice layout/macro_netlist.py circuits/picoz_core.spice circuits/picoz_ota.spice \
    circuits/picoz_startup.spice $(GENERATED)
	$(PYTHON) layout/macro_netlist.py

# sizes come from the netlists
build/gds/picoz_core.gds: circuits/picoz_core.spice
build/gds/picoz_array.gds: $(GENERATED)

layout-png: doc/picoz_core_layout.png doc/picoz_array_layout.png doc/picoz_layout.png

# picture width in pixels, wider for the low core
PNG_WIDTH = 600
PNG_OPTIONS =
doc/picoz_core_layout.png: PNG_WIDTH = 900
doc/picoz_layout.png: PNG_WIDTH = 450
doc/picoz_layout.png: PNG_OPTIONS = -rd upper=1

doc/%_layout.png: build/gds/%.gds layout/layout_png.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@ -rd width=$(PNG_WIDTH) $(PNG_OPTIONS)

doc/picoz_layout.png: build/gds/picoz.gds layout/layout_png.py
	PDK_ROOT=$(PDK_ROOT) klayout -zz -r layout/layout_png.py -rd gds=$< -rd png=$@ -rd width=$(PNG_WIDTH) $(PNG_OPTIONS)

include xschem/rules.mk

# top level with pg opened, for the loop and start-up benches
build/picoz_open.spice: build/picoz.spice benches/open_top.py
	$(PYTHON) benches/open_top.py build/picoz.spice $@

# typical results, one bench at a time, no mismatch samples
results: views
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --samples 0 | grep -v '^row ' || exit 1; \
	done

check: test rules signoff pending

# the open items, printed whole at the end of every check; a missing list fails
pending:
	@echo "Open items, from signoff/pending:"
	@cat signoff/pending

test: views
	$(PYTHON) -m pytest -q tests

# every configuration, each run whole even when one before it fails
signoff: views
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# step_max_pct of 50 mismatch samples of the trim bench
trim-samples: views
	signoff sim $(CONFIG) trim --corner tt --samples 50

# own layout rules on the drawn cells, see layout/rules.py
RULE_CELLS := $(LAYOUTS) build/gds/picoz.gds

rules: $(VENV)/requirements.txt $(RULE_CELLS)
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/rules.py $(RULE_CELLS)

# crossing corners and bench variants, outside CI (build/crossings/table.md)
crossings: views
	$(PYTHON) benches/crossings.py

# fitted model cards of the three corners (model/picoz_cards.lib, committed)
model-cards: views
	signoff sim $(CONFIG) model --samples 0 -j 3 --out build/model_cards
	$(PYTHON) -m picoz.model_cards build/model_cards/spec/model model/picoz_cards.lib tt ss_cold ff_hot

# trimmed accuracy of 200 mismatch samples at each corner, through the model (doc/records/trimmed_model.md)
record-trimmed: views
	$(PYTHON) benches/record_trimmed.py

# box TC and trimmed error of 200 mismatch samples at each corner after the two-temperature trim, through the
# model (doc/records/two_temperature_model.md)
record-two-temperature: views
	$(PYTHON) benches/record_two_temperature.py

# production trim of one part: CURRENT=amps, or CORNER=name with SAMPLE=n and CELLS=file if wanted;
# two temperatures: CURRENT=amps HOT=amps [HOT_TEMP=C] [SLOPE_CURRENT=amps], or TWO_POINT=1 with
# CORNER=name [SAMPLE=n] [HOT_TEMP=C]
PART = $(strip $(if $(CURRENT),--current $(CURRENT)) $(if $(HOT),--hot-current $(HOT)) \
    $(if $(HOT_TEMP),--hot-temp $(HOT_TEMP)) $(if $(SLOPE_CURRENT),--slope-current $(SLOPE_CURRENT)) \
    $(if $(CORNER),--corner $(CORNER)) $(if $(TWO_POINT),--two-point) \
    $(if $(SAMPLE),--sample $(SAMPLE)) $(if $(CELLS),--cells $(CELLS)))

production: $(VENV)/requirements.txt $(GENERATED) build/picoz.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m picoz.production $(PART)

# production trim of samples 1 to 20 at every locked corner (doc/records/production.md);
# with CELLS=file give LAYOUT_COMMIT=rev, the commit whose layout was extracted
# TWO_POINT=1: the two-temperature procedure (doc/records/production_two_temperature.md)
production-record: $(VENV)/requirements.txt $(GENERATED) build/picoz.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m picoz.production_record $(if $(CELLS),--cells $(CELLS) --layout-commit $(LAYOUT_COMMIT)) \
	    $(if $(TWO_POINT),--two-point)
	mkdir -p doc/records
	cp $(if $(TWO_POINT),build/production_two_temperature/record.md doc/records/production_two_temperature.md,build/production/record.md doc/records/production.md)

# long records, outside CI (doc/records/)
record-startup: views
	$(PYTHON) benches/records.py startup

.PHONY: record-dips record-noise record-rejection record-mismatch

record-dips: views
	$(PYTHON) benches/records.py dips

record-noise: views
	$(PYTHON) benches/records.py noise

record-rejection: views
	$(PYTHON) benches/records.py rejection

record-tempco: views
	$(PYTHON) benches/records.py tempco

# untrimmed current's mismatch by device group, on the design's netlists and on those of the three-gate
# candidate (doc/records/mismatch.md); schematic netlists, so no layout is drawn
MISMATCH_DESIGN := 50fdb05
MISMATCH_CANDIDATE := 229acfb

record-mismatch: $(VENV)/requirements.txt $(GENERATED) build/picoz.spice
	@status=0; \
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/record_mismatch.py before --netlists $(MISMATCH_DESIGN) || status=1; \
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/record_mismatch.py after --netlists $(MISMATCH_CANDIDATE) || status=1; \
	exit $$status

# slope word from the 27 C reading alone against the two-temperature word, over the locked corners, the
# crossings' corners and COUNT mismatch samples (20) at each locked corner, on the schematic netlists
# (doc/records/slope_study.md); CARDS=file for model cards other than model/picoz_cards.lib, OUT=folder for the runs
.PHONY: record-slope-study

record-slope-study: $(VENV)/requirements.txt $(GENERATED) build/picoz.spice
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) benches/record_slope_study.py $(strip $(if $(COUNT),--count $(COUNT)) \
	    $(if $(CARDS),--cards $(CARDS)) $(if $(OUT),--out $(OUT)))

# datasheet plots, outside CI (doc/*.png)
plots: views layout-png
	$(PYTHON) benches/plots.py

clean:
	rm -rf build

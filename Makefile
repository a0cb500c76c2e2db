SIGNOFF_CONFIG := signoff/rombo_front.toml
CORNER ?= tt
RUNS := build/signoff/rombo_front.sim.frontend_tran/spec/frontend_tran

.PHONY: all build layout frontend test bench signoff crossings hp-terms seq-flow model-records datasheet-runs datasheet clean

all: build

build: build/rf_seq/rf_seq.spice layout

build/rf_seq/rf_seq.spice: rtl/rf_seq.sv scripts/build_seq.py scripts/synth_seq.tcl scripts/netlist_spice.py
	python3 scripts/build_seq.py

# drawn core, from Magic Tcl scripts
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/rf_amp.gds build/layout/rf_bias.gds

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	test -s $@

# whole front end at one corner, with its plot
frontend: build
	signoff sim $(SIGNOFF_CONFIG) frontend_tran --corner $(CORNER) --samples 0
	python3 -m rombo.plot_frontend $(RUNS)/$(CORNER)/frontend_tran.txt doc/aout_frame.png

test: build
	python3 -m pytest -q tests

# one bench at one corner, e.g. make bench BENCH=amp_ac
bench: build
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build
	signoff run $(SIGNOFF_CONFIG)

# shortest bench of each block at the crossings, outside CI; writes doc/crossings.rst
crossings: build
	python3 scripts/crossings.py

# terms of the high-pass corner's spread, outside CI; writes doc/hp_terms.rst
hp-terms: build
	python3 scripts/hp_terms.py

# long records of the real-number model, outside CI; writes doc/model_records.rst
model-records: build
	python3 scripts/model_records.py $(SIGNOFF_CONFIG)

# sequencer through the OpenROAD flow, and the picture of its layout
seq-flow:
	python3 scripts/seq_flow.py
	python3 scripts/seq_layout_png.py

# datasheet figures and curves, from `make signoff` and the runs below
JOBS ?= 2
DATASHEET_BENCHES := amp_ac amp_noise amp_stb bias_stb bias_start buf_stb chan_start hp_sensitivity frontend_tran
SCHEMATIC_VALUES := $(foreach bench,$(DATASHEET_BENCHES),build/signoff/datasheet.schematic.$(bench)/spec/values.csv)
EXTRACTED_VALUES := build/signoff/rombo_front/spec/values.csv

datasheet-runs: build
	for bench in $(DATASHEET_BENCHES); do \
		signoff sim $(SIGNOFF_CONFIG) $$bench --schematic --out build/signoff/datasheet.schematic.$$bench -j $(JOBS) || exit 1; \
	done

datasheet:
	python3 -m rombo.datasheet --config signoff/rombo_front.limits.toml --config $(SIGNOFF_CONFIG) \
		--view extracted $(EXTRACTED_VALUES) --view schematic $(SCHEMATIC_VALUES) \
		--model $(EXTRACTED_VALUES) --model-row gain=model_midband --model-row hp_corner=model_hp_corner \
		-o doc/datasheet_figures.rst
	python3 -m rombo.datasheet_plots build/signoff/rombo_front/spec --doc doc

clean:
	rm -rf build

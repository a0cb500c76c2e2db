SIGNOFF_CONFIG := signoff/rombo_front.toml
CORE_CONFIG := signoff/rombo_front_core.toml
CORNER ?= tt
JOBS ?= 2
FRONTEND_OUT := build/signoff/frontend
FRONTEND_RUNS := $(FRONTEND_OUT)/spec/frontend_tran

.PHONY: all build layout frontend test bench signoff results check-results crossings hp-terms seq-flow model-records
.PHONY: datasheet-runs datasheet
.PHONY: doc-plots doc-frame doc-curves doc-layout doc-timing clean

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

# whole front end at one corner, with its plot; writes under build/ only
frontend: build
	signoff sim $(SIGNOFF_CONFIG) frontend_tran --corner $(CORNER) --samples 0 --out $(FRONTEND_OUT)
	mkdir -p build/frontend
	python3 -m rombo.plot_frontend $(FRONTEND_RUNS)/$(CORNER)/frontend_tran.txt build/frontend/aout_frame.png

test: build
	python3 -m pytest -q tests

# one bench at one corner, e.g. make bench BENCH=amp_ac
bench: build
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: build
	signoff run $(SIGNOFF_CONFIG)
	signoff run $(CORE_CONFIG)

# README's results, doc/datasheet_figures.rst and the bench figures, from the runs of `make signoff`
results:
	python3 -m rombo.results --write

check-results:
	python3 -m rombo.results --check

# shortest bench of each block at the crossings, outside CI; writes doc/crossings.rst
crossings: build
	python3 scripts/crossings.py

# terms of the high-pass corner's spread, outside CI; writes doc/hp_terms.rst
hp-terms: build
	python3 scripts/hp_terms.py

# long records of the real-number model, outside CI; writes doc/model_records.rst
# the transistor records that the model's are compared with, from the overload bench
OVERLOAD_RUNS := build/signoff/records_overload

$(OVERLOAD_RUNS)/spec/overload/tt/run.log:
	signoff sim $(SIGNOFF_CONFIG) overload --samples 0 --out $(OVERLOAD_RUNS) -j $(JOBS)

model-records: build $(OVERLOAD_RUNS)/spec/overload/tt/run.log
	python3 scripts/model_records.py $(SIGNOFF_CONFIG) --transistor-runs $(OVERLOAD_RUNS)

# sequencer through the OpenROAD flow
SEQ_GDS := build/seq_flow/results/ihp-sg13g2/rf_seq/base/6_final.gds

seq-flow:
	python3 scripts/seq_flow.py

$(SEQ_GDS): rtl/rf_seq.sv $(wildcard flow/rf_seq/*)
	python3 scripts/seq_flow.py

# schematic column of the datasheet, from the schematic runs below, outside CI
DATASHEET_BENCHES = $(shell python3 -m rombo.datasheet --deck-benches $(SIGNOFF_CONFIG))
SIGNOFF_SPEC := build/signoff/rombo_front/spec

datasheet-runs: build
	for bench in $(DATASHEET_BENCHES); do \
		signoff sim $(SIGNOFF_CONFIG) $$bench --schematic --corner tt --samples 0 --out build/signoff/datasheet.schematic.$$bench -j $(JOBS) || exit 1; \
	done

datasheet:
	python3 -m rombo.datasheet --deck-rows --commit "$$(git rev-parse --short HEAD)" \
		--config $(SIGNOFF_CONFIG) \
		--view schematic $(foreach bench,$(DATASHEET_BENCHES),build/signoff/datasheet.schematic.$(bench)/spec/values.csv) \
		-o doc/datasheet_schematic.rst

# committed pictures under doc/, each group from the runs it needs
doc-plots: doc-frame doc-curves doc-layout doc-timing

# AOUT over two frames, from frontend_tran at tt
$(FRONTEND_RUNS)/tt/frontend_tran.txt:
	$(MAKE) frontend CORNER=tt

# FRAME_RUNS may name frontend_tran's folder in a sign-off run instead
FRAME_RUNS ?= $(FRONTEND_RUNS)

doc-frame: $(FRAME_RUNS)/tt/frontend_tran.txt
	python3 -m rombo.plot_frontend $< doc/aout_frame.png

# gain, noise and corner curves, from a run of amp_ac and amp_noise at every corner (`make signoff`)
CURVES_SPEC ?= $(SIGNOFF_SPEC)

doc-curves:
	python3 -m rombo.datasheet_plots $(CURVES_SPEC) --doc doc

# drawn cells and the routed sequencer
doc-layout: layout $(SEQ_GDS)
	python3 scripts/layout_png.py build/layout/rf_amp.gds --netlist cells/rf_amp.spice -o doc/rf_amp_layout.png
	python3 scripts/layout_png.py build/layout/rf_bias.gds --netlist cells/rf_bias.spice --inches 6.5 -o doc/rf_bias_layout.png
	python3 scripts/layout_png.py $(SEQ_GDS) --layers $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp \
		--hide 126 --hide 134 --rename 'sel[0]=SEL1' --rename 'sel[1]=SEL2' \
		--rename 'sel[2]=SEL3' --rename 'sel[3]=SEL4' --rename clk=CLK --rename rst_n=RST_N --rename sync=SYNC -o doc/rf_seq_layout.png

# power-up and SETTLE timing
doc-timing:
	python3 scripts/powerup_timing.py --runs $(SIGNOFF_SPEC)/chan_start -o doc/powerup_timing.png

clean:
	rm -rf build

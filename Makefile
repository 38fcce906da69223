# Olaboost build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
IVERILOG ?= iverilog

RTL := rtl/tmctl.sv
MODEL := rtl/model/model_params.sv $(sort $(wildcard rtl/model/*_model.sv))
COSIM := $(BUILD)/rtl/tmctl_cosim.vvp
GDS := $(BUILD)/gds/hvcore.gds $(BUILD)/gds/bias.gds

.PHONY: all rtl tmbench tmreset system plots plot-startup plot-ripple plot-edges datasheet layout layout-png test unit crossings seeds flow testcode-sweep clean

all: system

# Co-simulation image of the test-mode counter
rtl: $(COSIM)

$(COSIM): $(RTL) tb/tmctl_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

# Test-mode counter benches in Icarus, outside sign-off
tmbench:
	$(PYTHON) tools/icarus_bench.py --top tmbench --figure failures --count checks --dir $(BUILD)/tmbench $(MODEL) $(RTL) tb/tmbench.sv

tmreset:
	$(PYTHON) tools/icarus_bench.py --top tmreset --figure x_outputs --count samples --dir $(BUILD)/tmreset $(RTL) tb/tmreset.sv

# Whole circuit at typical
system: rtl
	signoff sim signoff/olaboost.toml system --corner tt

# Runs behind the datasheet's plots, one folder each in build/plots
PLOTS := $(BUILD)/plots
PLOT_CORNERS := tt ss_cold ff_hot

$(PLOTS)/startup_%/done: $(COSIM) $(GDS)
	rm -rf $(dir $@)
	signoff sim signoff/olaboost.toml system --corner $* --samples 0 --at din=0 --at iload=1u --out $(dir $@)
	touch $@

$(PLOTS)/ripple_tt/done: $(COSIM) $(GDS)
	rm -rf $(dir $@)
	signoff sim signoff/olaboost.toml regulation --corner tt --samples 0 --at iload=1u --out $(dir $@)
	touch $@

$(PLOTS)/lsdelay_tt/done: $(GDS)
	rm -rf $(dir $@)
	signoff sim signoff/olaboost.toml lsdelay --corner tt --samples 0 --at vpp=5.0 --out $(dir $@)
	touch $@

# Datasheet plots in doc/img; need matplotlib
plots: plot-startup plot-ripple plot-edges

plot-startup: $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/startup_$(corner)/done)
	mkdir -p doc/img
	$(PYTHON) tools/plot_sheet.py startup doc/img/startup_corners.png \
	  $(foreach corner,$(PLOT_CORNERS),$(PLOTS)/startup_$(corner)/spec/system/*/waves.txt) \
	  --labels $(PLOT_CORNERS) --enable 2 \
	  --title "VPP at start-up, 1 uA load (system bench, runs $(PLOTS)/startup_*)"
	$(PYTHON) tools/plot_waves.py $(PLOTS)/startup_tt/spec/system/*/waves.txt doc/img/startup.png \
	  --title "Start-up and eight input edges, tt, 1 uA load (system bench, run $(PLOTS)/startup_tt)"

plot-ripple: $(PLOTS)/ripple_tt/done
	mkdir -p doc/img
	$(PYTHON) tools/plot_sheet.py ripple doc/img/ripple.png $(PLOTS)/ripple_tt/spec/regulation/*/ripple.txt \
	  --title "VPP in regulation, tt, 1 uA load (regulation bench, run $(PLOTS)/ripple_tt)"

plot-edges: $(PLOTS)/lsdelay_tt/done
	mkdir -p doc/img
	$(PYTHON) tools/plot_sheet.py edges doc/img/ls_edges.png $(PLOTS)/lsdelay_tt/spec/lsdelay/*/edges.txt \
	  --title "Level shifter and driver, extracted hvcore, tt, VPP 5.0 V (run $(PLOTS)/lsdelay_tt)"

# Table of rows in doc/datasheet.md from a sign-off run
RUN ?= $(BUILD)/signoff/olaboost
LABEL ?= the sign-off run in $(RUN)
datasheet:
	$(PYTHON) tools/datasheet_rows.py $(RUN) --label '$(LABEL)'

# hvcore and bias layouts from the kit's device generators and the placement scripts
DEVICES := $(BUILD)/devices
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(GDS)

$(DEVICES)/devices.done: layout/devices.tcl
	mkdir -p $(DEVICES)
	cd $(DEVICES) && DEVICE_DIR=$(CURDIR)/$(DEVICES) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/devices.tcl
	touch $@

$(BUILD)/gds/%.gds: layout/%.py layout/flow.py $(DEVICES)/devices.done
	DEVICE_DIR=$(DEVICES) LAYOUT_GDS=$@ $(PYTHON_EXE) layout/$*.py

# Pictures of the drawn cells for the documents
layout-png: layout
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/hvcore.gds doc/img/hvcore_layout.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/bias.gds doc/img/bias_layout.png

unit:
	$(PYTHON) -m pytest -q tests

# Everything CI runs
test: rtl layout unit
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Block benches at the crossings of the ranges, outside CI; results in build/signoff/crossings and
# build/signoff/refresh (the refresh write, the power-up and the skewed processes)
crossings: rtl layout
	signoff run crossings/crossings.toml; status=$$?; \
	signoff run crossings/refresh.toml || status=1; \
	exit $$status

# Mismatch rows with two more draws of samples, outside CI; tables in doc/mismatch_seeds.md
# Every seed is recorded, also when a row misses, so the status of each run is kept beside its table.
SEEDS := 2 3
SEED_BENCHES := regulation lsdelay refresh_sweep refresh_write detector_block lockout_block
SEED_JOBS ?=

seeds: rtl layout
	mkdir -p $(BUILD)/seeds
	for seed in $(SEEDS); do \
	  signoff sim signoff/olaboost.toml $(SEED_BENCHES) --seed $$seed $(SEED_JOBS) --out $(BUILD)/seeds/seed$$seed; \
	  echo $$? > $(BUILD)/seeds/seed$$seed.status; \
	done
	sh tools/seeds_doc.sh $(BUILD)/seeds "$(SEEDS)" "$(SEED_BENCHES)" > doc/mismatch_seeds.md

# Test counter through the stock OpenROAD flow, timed at the slow and fast corners, in build/flow
flow:
	sh flow/run.sh

# Test code against load on the model at each corner, with the transistors at 0.5 and 1 uA; run with -j6
SWEEP := $(BUILD)/sweep
SWEEP_CORNERS := tt ss_cold ff_hot

$(SWEEP)/%/model.done: $(COSIM)
	rm -rf $(SWEEP)/$*/model
	signoff sim signoff/olaboost.toml model --corner $* --samples 0 --out $(SWEEP)/$*/model
	touch $@

$(SWEEP)/%/testcode.done: $(COSIM)
	rm -rf $(SWEEP)/$*/testcode
	signoff sim signoff/olaboost.toml testcode --corner $* --samples 0 --out $(SWEEP)/$*/testcode
	touch $@

testcode-sweep: $(foreach corner,$(SWEEP_CORNERS),$(SWEEP)/$(corner)/model.done $(SWEEP)/$(corner)/testcode.done)
	$(PYTHON) tools/testcode_sweep.py $(SWEEP) doc/testcode_sweep.md --corners $(SWEEP_CORNERS) \
	  --plot doc/img/testcode.png

clean:
	rm -rf $(BUILD)

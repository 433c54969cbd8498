# ----------------------------------------------------------------------------
# Makefile : lowifpole builds, main run and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all response gmid model model-parameters unit layout extract flow signoff test crossings yield tails calibrate doc-plots datasheet clean

# main job: both sweeps of the whole filter at typical
all: response

response: extract
	mkdir -p $(BUILD)/response
	$(PYTHON) -m lowifpole.bench ac --csv $(BUILD)/response/ac.csv
	$(PYTHON) tools/plot_response.py $(BUILD)/response/ac.csv $(BUILD)/response/response.png

# sizing tables
gmid:
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid --png $(BUILD)/gmid/gmid.png

# Verilog-A model of the filter, compiled by OpenVAF
MODEL_SOURCES := $(wildcard model/*.va)
MODEL_OSDI    := $(patsubst model/%.va,$(BUILD)/model/%.osdi,$(MODEL_SOURCES))

model: $(MODEL_OSDI)

$(BUILD)/model/%.osdi: model/%.va model/lowifpole_curve.vams
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# committed default model cards and mismatch sigmas, written again outside CI
MODEL_CORNERS := tt slow_cold fast_hot

model-parameters: extract
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m lowifpole.characterise --corner $$corner \
	        --out model/lowifpole_params_$$corner.inc || exit 1; \
	done
	$(PYTHON) -m lowifpole.characterise --corner tt --mismatch 20 \
	    --out model/lowifpole_mismatch_tt.txt

unit: model
	$(PYTHON) -m pytest -q tests

# drawn pole 2, with its devices from the kit's PCells
layout:
	$(PYTHON) layout/lowifpole_pole2.py

# its capacitance extraction, which the main job simulates
extract: layout
	signoff extract signoff/lowifpole_pole2.toml

# control block through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) -m lowifpole.flow

signoff:
	signoff run signoff/lowifpole.toml
	signoff run signoff/lowifpole_pole2.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: gmid model unit layout signoff

# block and filter benches at the corner crossings, run outside CI
# The sim's own status is not used: a run that fails at a corner leaves its
# message in the log, and the table script exits non-zero on every missing figure.
CROSSINGS_CONFIG  := crossings/lowifpole_crossings.toml
CROSSINGS_BENCHES := bias pole1 pole2 buffer ac cmloop
CROSSINGS_RUN     := signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 3 --out $(BUILD)/crossings

crossings: layout
	mkdir -p $(BUILD)
	$(CROSSINGS_RUN) 2>&1 | tee $(BUILD)/crossings.log
	$(PYTHON) tools/crossings_table.py --config $(CROSSINGS_CONFIG) \
	    --log $(BUILD)/crossings.log --runs $(BUILD)/crossings/spec \
	    --command "$(CROSSINGS_RUN)" doc/crossings.rst

# 300 mismatch samples of the trimmed filter at the three corners, outside CI
YIELD_CONFIG := yield/lowifpole_yield.toml
YIELD_RUN    := signoff sim $(YIELD_CONFIG) ac -j 8 --out $(BUILD)/yield

yield: extract
	mkdir -p $(BUILD)
	$(YIELD_RUN) 2>&1 | tee $(BUILD)/yield.log
	$(PYTHON) tools/yield_table.py --config $(YIELD_CONFIG) --log $(BUILD)/yield.log \
	    --runs $(BUILD)/yield/spec/ac --command "$(YIELD_RUN)" doc/yield.rst

# irr and bw spread after trim by device group, run outside CI
# Pole 2 comes from its extraction unless TAILS_FLAGS holds --schematic, so
# run make extract first under the PCell lock.
TAILS_FLAGS ?= --corner slow_cold --samples 40

tails:
	$(PYTHON) tools/tails.py $(TAILS_FLAGS) --out $(BUILD)/tails

# whole calibration loop on transistors, outside CI
# The six runs go side by side. The sim's own status is not used: a run that
# fails leaves its message in the log, and the table script exits non-zero on
# every missing figure.
CALIBRATE_CONFIG := calibrate/lowifpole_calibrate.toml
CALIBRATE_RUN    := signoff sim $(CALIBRATE_CONFIG) calibrate -j 5 --out $(BUILD)/calibrate
CALIBRATE_50K    := signoff sim $(CALIBRATE_CONFIG) calibrate_50k --corner tt --out $(BUILD)/calibrate_50k

calibrate: extract
	mkdir -p $(BUILD)
	$(CALIBRATE_RUN) > $(BUILD)/calibrate.log 2>&1 & \
	$(CALIBRATE_50K) > $(BUILD)/calibrate_50k.log 2>&1 & \
	wait
	$(PYTHON) tools/calibration_table.py --config $(CALIBRATE_CONFIG) \
	    --runs $(BUILD)/calibrate/spec/calibrate --runs-50k $(BUILD)/calibrate_50k/spec/calibrate_50k \
	    --command "$(CALIBRATE_RUN)" --command-50k "$(CALIBRATE_50K)" doc/calibration.rst

# committed plots, made again from the runs above
doc-plots: gmid response layout
	cp $(BUILD)/gmid/gmid.png doc/gmid.png
	cp $(BUILD)/response/response.png doc/response.png
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/lowifpole_pole2.gds doc/layout.png

# datasheet curves and tables, from the run that make signoff leaves
datasheet:
	$(PYTHON) tools/datasheet.py --run $(BUILD)/signoff/lowifpole

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Makefile : lowifpole builds, main run and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all response gmid unit layout signoff test doc-plots clean

# main job: both sweeps of the whole filter at typical
all: response

response:
	mkdir -p $(BUILD)/response
	$(PYTHON) -m lowifpole.bench ac --csv $(BUILD)/response/ac.csv
	$(PYTHON) tools/plot_response.py $(BUILD)/response/ac.csv $(BUILD)/response/response.png

# sizing tables
gmid:
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid --png $(BUILD)/gmid/gmid.png

unit:
	$(PYTHON) -m pytest -q tests

# drawn pole 2, with its devices from the kit's PCells
layout:
	$(PYTHON) layout/lowifpole_pole2.py

signoff:
	signoff run signoff/lowifpole.toml
	signoff run signoff/lowifpole_pole2.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: gmid unit layout signoff

# committed plots, made again from the runs above
doc-plots: gmid response layout
	cp $(BUILD)/gmid/gmid.png doc/gmid.png
	cp $(BUILD)/response/response.png doc/response.png
	$(PYTHON) layout/plot_layout.py $(BUILD)/layout/lowifpole_pole2.gds doc/layout.png

clean:
	rm -rf $(BUILD)

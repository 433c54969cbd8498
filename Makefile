# ----------------------------------------------------------------------------
# Makefile : lowifpole builds, main run and tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build
export MPLCONFIGDIR := $(CURDIR)/$(BUILD)/matplotlib

.PHONY: all response gmid unit signoff test doc-plots clean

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

signoff:
	signoff run signoff/lowifpole.toml
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: gmid unit signoff

# committed plots, made again from the runs above
doc-plots: gmid response
	cp $(BUILD)/gmid/gmid.png doc/gmid.png
	cp $(BUILD)/response/response.png doc/response.png

clean:
	rm -rf $(BUILD)

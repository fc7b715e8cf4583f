# ------------------------------------------------------------------------------
# Makefile            Logvane build, tests and runs
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

.PHONY: all rtl gmid test signoff flow dac-table datasheet-plots model-records channel crossings review review-seeds review-inn review-settle review-whole \
        review-thd-seeds clean

all: rtl

# ---- rtl

IVERILOG ?= iverilog
RTL      := rtl/sar.sv rtl/sar_cosim.sv

rtl: $(BUILD)/rtl/sar.vvp

$(BUILD)/rtl/sar.vvp: $(RTL)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s sar_cosim -o $@ $(RTL)

# ---- gm/ID tables

gmid: $(BUILD)/gmid/sg13_hv_nmos.csv

$(BUILD)/gmid/sg13_hv_nmos.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid

# ---- layout

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
GDS           := $(BUILD)/gds/ota.gds $(BUILD)/gds/hp_section.gds

.PHONY: layout layout-png

layout: $(GDS)

$(GDS) &: layout/hp_section.py
	$(LAYOUT_PYTHON) layout/hp_section.py --out $(BUILD)/gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/plot.py $(BUILD)/gds/hp_section.gds --out doc/hp_section_layout.png

# ---- tests and sign-off

test: rtl gmid layout
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "---- signoff/pending"; cat signoff/pending

# ---- DAC table of the search's testbench

dac-table:
	$(PYTHON) tools/dac_table.py --out $(BUILD)/dac_table

# ---- OpenROAD flow of the search

flow:
	SIGNOFF_DIR=$(BUILD)/flow $(PYTHON) flow/flow.py

# ---- datasheet curves from a sign-off run
# RUN is the run's spec folder, LABEL its name in the titles.

RUN   ?= $(BUILD)/signoff/logvane/spec
LABEL ?= last sign-off run

datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(RUN) --label "$(LABEL)" --out doc

# ---- model records, outside CI
# The model bench writes each corner's parameter file, and the records run
# from it: THD against amplitude in three DC states, a long spectrum, the
# noise density by source, the calibration over a spread of g and the
# lowpass corner by code (all codes, or MODEL_CODES, such as those of the
# mismatch samples).

MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_CODES   ?=

model-records:
	signoff sim -j $(SIGNOFF_CORES) --samples 0 --out $(BUILD)/model/sim signoff/logvane.toml model \
	  --corner $(MODEL_CORNERS)
	@for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  echo "model/records.py at $$corner"; \
	  $(PYTHON) model/records.py $(BUILD)/model/sim/spec/model/$$corner/model_parameters.json \
	    --out $(BUILD)/model/records/$$corner $(if $(MODEL_CODES),--codes $(MODEL_CODES)) || exit 1; \
	done

# ---- channel at typical

channel: rtl
	$(PYTHON) tools/channel_plot.py --out doc/channel_tt.png

# ---- crossings and review runs, outside CI

SIGNOFF_CORES ?= 2
CROSSINGS     := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_high,ss_bcs,ff_wcs
SHIFTER_CROSSINGS := $(CROSSINGS),ls_ss_cold_dvdd_low,ls_ff_hot_dvdd_low,ls_ss_cold_dvdd_high,ls_ff_hot_dvdd_high

# Each run is CONFIG:BENCH:CORNERS. Every run goes on when one before it
# fails, and the target fails after. The highpass section's bench is in its
# own configuration, simulated from its schematic. stability, comparator,
# replica and the calibrated response go last, because they take their bias
# from the bias block. No run draws mismatch samples.
CROSSING_RUNS := hp_section:hp_section:$(CROSSINGS) crossings:dac:$(CROSSINGS) \
                 crossings:bias:$(CROSSINGS) crossings:level_shift:$(SHIFTER_CROSSINGS) \
                 crossings:startup:$(CROSSINGS) crossings:ota:$(CROSSINGS) \
                 crossings:stability:$(CROSSINGS) crossings:comparator:$(CROSSINGS) \
                 crossings:replica:$(CROSSINGS) crossings:response:$(CROSSINGS)

crossings:
	@failed=""; \
	for run in $(CROSSING_RUNS); do \
	  config=crossings/$${run%%:*}.toml; rest=$${run#*:}; \
	  bench=$${rest%%:*}; corners=$${rest#*:}; \
	  echo "signoff sim $$config $$bench --schematic --corner $$corners"; \
	  signoff sim -j $(SIGNOFF_CORES) --samples 0 --out $(BUILD)/crossings/$$bench $$config $$bench \
	    --schematic --corner $$corners || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings failed:$$failed"; exit 1; fi

review: review-seeds review-inn review-settle review-whole review-thd-seeds

review-seeds: rtl
	signoff sim -j $(SIGNOFF_CORES) --out $(BUILD)/review/seeds crossings/review.toml review_seeds \
	  --corner ss_cold,ff_hot --samples 20

review-inn: rtl
	signoff sim -j $(SIGNOFF_CORES) --out $(BUILD)/review/inn crossings/review.toml review_inn \
	  --corner tt,ss_cold,ff_hot

review-settle: rtl
	signoff sim -j $(SIGNOFF_CORES) --out $(BUILD)/review/settle crossings/review.toml review_settle \
	  --corner ss_cold

review-whole: rtl
	signoff sim -j $(SIGNOFF_CORES) --out $(BUILD)/review/whole crossings/review.toml review_whole \
	  --corner ss_cold,ff_hot

review-thd-seeds: rtl
	signoff sim -j $(SIGNOFF_CORES) --out $(BUILD)/review/thd_seeds crossings/review.toml review_thd_seeds \
	  --corner tt --samples 20

clean:
	rm -rf $(BUILD)

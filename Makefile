# ------------------------------------------------------------------------------
# Makefile            Logvane build, tests and runs
# ------------------------------------------------------------------------------

PYTHON ?= python3
BUILD  := build

.PHONY: all rtl gmid test signoff channel clean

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

# ---- tests and sign-off

test: rtl gmid
	$(PYTHON) -m pytest -q tests
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "---- signoff/pending"; cat signoff/pending

# ---- channel at typical

channel: rtl
	$(PYTHON) tools/channel_plot.py --out doc/channel_tt.png

clean:
	rm -rf $(BUILD)

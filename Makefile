PYTHON ?= python3
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/rdc_counter.sv rtl/rdc_counter_cosim.sv

.PHONY: all setup tables cosim layout cases test signoff check convert crossings mismatch300 clean

all: tables cosim layout

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(MAKE) all

tables: $(BUILD)/tables/tt_27/summary.txt

$(BUILD)/tables/tt_27/summary.txt: rdc/tables.py
	$(PYTHON) -m rdc.tables $(BUILD)/tables --corner tt --temp 27 > /dev/null

layout: $(BUILD)/layout/rdc_core.gds $(BUILD)/layout/rdc_ota.gds

$(BUILD)/layout/%.gds: $(wildcard layout/*.py)
	$(PYTHON) -m layout.$* $(BUILD)/layout

cosim: $(BUILD)/rdc_counter.vvp

$(BUILD)/rdc_counter.vvp: $(RTL)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL)

R ?= 1meg
CORNER ?= tt

convert: all
	$(PYTHON) -m rdc.convert --resistance '$(R)' --corner '$(CORNER)'

crossings: all
	$(PYTHON) -m rdc.crossings benches/crossings.toml $(BUILD)/crossings

mismatch300: all
	mkdir -p $(BUILD)
	signoff sim signoff/rdc.toml mismatch --samples 300 --out $(BUILD)/mismatch300 | tee $(BUILD)/mismatch300.txt

cases:
	$(PYTHON) tests/make_cases.py

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; sed 's/^/    /' signoff/pending; exit $$status

check: test signoff

clean:
	rm -rf $(BUILD)

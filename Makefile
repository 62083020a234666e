# DUITRA build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := preamp discriminator trimdac

.PHONY: all tables layout test signoff check report crossings pending clean noise-record

all: tables layout model cosim

tables:
	$(PYTHON) sizing/tables.py

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/duitra.toml

check: all test
	@status=0; for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory report || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

report:
	$(PYTHON) -m measure.dispersion build/signoff/duitra/spec/values.csv --out build/report
	$(PYTHON) -m measure.pulses build/signoff/duitra/spec/pulse --out build/report/pulse_response.png

crossings: all
	$(PYTHON) -m measure.crossings

# noise spectrum and device shares at fs_hot, on the schematic because extraction renumbers devices
noise-record: all
	signoff sim signoff/duitra.toml noise --corner fs_hot --schematic --out build/noise
	$(PYTHON) -m measure.spectrum build/noise/spec/noise/fs_hot --out doc/plots/noise_fs_hot.png

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

# trim-search controller: RTL benches, the d_cosim build for ngspice, place and route
.PHONY: logic cosim flow

logic:
	sh benches/logic/run.sh

cosim: build/cosim/trim_search

build/cosim/trim_search: rtl/trim_search_cosim.sv rtl/trim_search.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s trim_search_cosim -o $@ rtl/trim_search_cosim.sv rtl/trim_search.sv

flow:
	sh flow/run.sh

clean:
	rm -rf build

# Verilog-A model and its records
.PHONY: model model-records

model: build/model/duitra.osdi build/model/duitra.source

build/model/duitra.osdi: model/duitra.va
	mkdir -p build/model
	openvaf $< -o $@

# the source's hash, which the model bench checks in trees copied without their file times
build/model/duitra.source: build/model/duitra.osdi
	sha256sum model/duitra.va > $@

model-records: model
	$(PYTHON) -m measure.model_records $(MODEL_RECORDS)

# threshold against sensor leakage at the locked corners, with the drawn blocks extracted
.PHONY: leakage-record

LEAKAGE_OUT ?= build/leakage

leakage-record: layout
	signoff sim records/leakage.toml leakage --out $(LEAKAGE_OUT) -j 1
	$(PYTHON) -m measure.leakage $(LEAKAGE_OUT) --doc doc/leakage.md --plot doc/plots/leakage.png

# mismatch breakdown of the untrimmed threshold at fs_hot, one device group at a time
.PHONY: breakdown

breakdown: layout
	$(PYTHON) -m measure.breakdown --jobs 3

# trim DAC steps of one mismatch sample at fs_hot, from the extracted layout
.PHONY: dac-steps

DAC_STEPS_OUT ?= build/dac_steps

dac-steps: build/gds/trimdac.gds
	signoff sim records/dac_steps.toml steps --corner fs_hot --samples 2 --out $(DAC_STEPS_OUT) -j 2
	$(PYTHON) -m measure.dac_steps $(DAC_STEPS_OUT) --corner fs_hot --sample 1 --doc doc/dac_steps.md

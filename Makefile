# DUITRA build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := preamp discriminator trimdac

.PHONY: all tables layout test signoff check report crossings pending clean

all: tables layout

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

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

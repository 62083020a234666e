# DUITRA build and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test signoff check report pending clean

all: tables

tables:
	$(PYTHON) sizing/tables.py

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

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

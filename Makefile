SHELL := /bin/bash
# deltae: benches, trim procedure and checks

CONFIG := signoff/deltae.toml
PYTHON ?= python3

.PHONY: all chain trim check test signoff pending table detector-law crossings timing clean

all: chain trim

chain:
	signoff sim $(CONFIG) chain --corner tt --samples 0

trim:
	signoff sim $(CONFIG) trim --corner tt --samples 0

# the project's tests and the whole sign-off run; only SIGNOFF PASS is signed off
check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending

table:
	$(PYTHON) -m deltae.code_table > doc/code_table.rst

detector-law:
	$(PYTHON) -m deltae.detector_law

# every deck bench at the corner crossings, outside CI
crossings:
	$(PYTHON) -m deltae.crossings

clean:
	rm -rf build

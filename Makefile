SHELL := /bin/bash
# deltae: benches, trim procedure and checks

CONFIG := signoff/deltae.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all chain trim check test signoff pending table detector-law crossings timing clean layout extracted picture plots

all: chain trim

chain: extracted
	signoff sim $(CONFIG) chain --corner tt --samples 0

trim: extracted
	signoff sim $(CONFIG) trim --corner tt --samples 0

# the project's tests and the whole sign-off run; only SIGNOFF PASS is signed off
check: test pending signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: extracted
	set -o pipefail; signoff run signoff/core.toml 2>&1 | tee build/signoff_core.log
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending

table: extracted
	$(PYTHON) -m deltae.code_table > doc/code_table.rst

detector-law: extracted
	$(PYTHON) -m deltae.detector_law

# datasheet curves in doc/plot_*.png from fresh runs, outside CI
plots: extracted
	$(PYTHON) -m deltae.plots

# every deck bench at the corner crossings, outside CI
crossings: extracted
	$(PYTHON) -m deltae.crossings

clean:
	rm -rf build

# the drawn core, its Magic extraction and the folded netlist the rows simulate
layout:
	$(PYTHON_EXE) layout/core.py build/gds/core.gds

extracted: layout
	signoff extract signoff/core.toml core -D folded= --to build/magic
	$(PYTHON) -m deltae.fold build/magic/core.spice build/extracted/core_folded.spice

# picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/picture.py build/gds/core.gds doc/core_layout.png

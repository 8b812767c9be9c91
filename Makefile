SHELL := /bin/bash
# deltae: benches, trim procedure and checks

CONFIG := signoff/deltae.toml
DIFF_CONFIG := signoff/deltae_diff.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all chain diff-chain trim check test rules signoff release pending table detector-law detector-law-diff crossings timing clean layout extracted picture plots compare settling zvs-gate

# drawn blocks, each with its own analog configuration
BLOCKS := core gate_bias detector

all: chain trim

chain: extracted
	signoff sim $(CONFIG) chain --corner tt --samples 0

trim: extracted
	signoff sim $(CONFIG) trim --corner tt --samples 0

# the differential chain at tt alone, while designing
diff-chain: extracted
	signoff sim $(DIFF_CONFIG) diff_chain --corner tt --samples 0

# the project's tests and the whole sign-off run; only SIGNOFF PASS is signed off
check: test pending rules signoff

test:
	$(PYTHON) -m pytest -q tests

# The two macro configurations run side by side (design review, case 32); each log is
# printed whole when both have ended, and either one's failure fails the target.
signoff: extracted
	set -o pipefail; for block in $(BLOCKS); do \
	  signoff run signoff/$$block.toml 2>&1 | tee build/signoff_$$block.log || exit 1; done
	signoff run $(DIFF_CONFIG) > build/signoff_diff.log 2>&1 & diff_job=$$!; \
	signoff run $(CONFIG) > build/signoff.log 2>&1; status=$$?; \
	wait $$diff_job; diff_status=$$?; \
	cat build/signoff.log build/signoff_diff.log; \
	echo "signoff/deltae.toml exit $$status, signoff/deltae_diff.toml exit $$diff_status"; \
	[ $$status -eq 0 ] && [ $$diff_status -eq 0 ]

# the release bars on every configuration, outside CI; each verdict is kept in build/release_*.log
release: extracted
	status=0; for config in $(BLOCKS) deltae deltae_diff; do \
	  signoff run signoff/$$config.toml --release 2>&1 | tee build/release_$$config.log; \
	  [ $${PIPESTATUS[0]} -eq 0 ] || status=1; done; \
	grep -H '^SIGNOFF' build/release_*.log; exit $$status

pending:
	@echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending

table: extracted
	$(PYTHON) -m deltae.code_table > doc/code_table.rst

detector-law: extracted
	$(PYTHON) -m deltae.detector_law

detector-law-diff: extracted
	$(PYTHON) -m deltae.detector_law --testbench benches/diff_chain_tb.sp --deck benches/diff_chain.sp \
	  --output deltae/detector_law_diff.csv --workdir build/detector_law_diff

# datasheet curves in doc/plot_*.png from fresh runs, outside CI
plots: extracted
	$(PYTHON) -m deltae.plots
	$(PYTHON) -m deltae.plots_diff

# every deck bench of deltae and the differential chain at the corner crossings, outside CI
crossings: extracted
	$(PYTHON) -m deltae.crossings
	$(PYTHON) -m deltae.crossings --config crossings/deltae_diff.toml --benches diff_chain \
	  --section "Differential mode" --workdir build/crossings_diff

# the fifth turn-on voltage record: shaped gate waveforms on the extracted core at tt, outside CI
zvs-gate: extracted
	$(PYTHON) -m deltae.zvs_gate --workdir build/zvs_gate --replay 8 --restart 0,8,15

# the stepped search against restarted 2 ps searches at the five corners, outside CI
compare: extracted
	$(PYTHON) -m deltae.compare

# the gate biases' time constants and the turn-on time, outside CI
settling: extracted
	$(PYTHON) -m deltae.settling

clean:
	rm -rf build

# the drawn blocks and their Magic extraction; the core's fingers are folded back into its
# multi-finger devices, since the kit's model does not treat Magic's one-finger devices as
# fingers of one device and they simulate 20 times slower,
# while the bias replicas stay separate devices with their own mismatch draws
layout:
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py build/gds/$$block.gds || exit 1; done

extracted: layout
	signoff extract signoff/core.toml core -D folded= --to build/magic
	$(PYTHON) -m deltae.fold build/magic/core.spice build/extracted/core_folded.spice
	signoff extract signoff/gate_bias.toml gate_bias
	signoff extract signoff/detector.toml detector

# two kit rules that the sign-off's DRC run does not flag (TM2.bR, and LU.b for every part of
# N+ active), measured on every drawn block; any item fails
rules: layout
	$(PYTHON_EXE) layout/rules.py $(foreach block,$(BLOCKS),build/gds/$(block).gds)

# pictures of the drawn blocks for the documents
picture: layout
	for block in $(BLOCKS); do $(PYTHON_EXE) layout/picture.py build/gds/$$block.gds doc/$${block}_layout.png || exit 1; done

# ---------------------------------------------------------------------------
# Makefile   oloid-rms simulation, tables and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/oloid_rms.toml
STAMP   := build/.setup
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: setup sim gmid layout test review clean

# ---------------------------------------------------------------------------
# Pinned Python packages
# ---------------------------------------------------------------------------
setup: $(STAMP)

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ---------------------------------------------------------------------------
# Main job: the converter at tt with a 1 nA-RMS 1 kHz sine
# ---------------------------------------------------------------------------
sim: setup
	signoff sim $(CONFIG) function --corner tt

gmid: setup
	$(PYTHON) -m oloid_rms.gmid --out build/gmid

# ---------------------------------------------------------------------------
# Drawn core, written to build/gds
# ---------------------------------------------------------------------------
layout: setup
	$(PYTHON) layout/core.py

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

# ---------------------------------------------------------------------------
# Block benches of the design review, logged to build/review
# ---------------------------------------------------------------------------
REVIEW_BENCHES := rectifier_dc rectifier_step squarer lpf bias trim

review: setup
	mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
	  signoff sim benches/review.toml $$bench --corner tt | tee build/review/$$bench.txt || exit 1; \
	done
	signoff sim benches/review.toml headroom --corner ss_cold | tee build/review/headroom.txt
	signoff sim benches/review_gmin.toml function --corner tt | tee build/review/function_gmin.txt

clean:
	rm -rf build spec

# ---------------------------------------------------------------------------
# Makefile   oloid-rms simulation, tables and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CONFIG  := signoff/oloid_rms.toml
STAMP   := build/.setup
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: setup sim gmid layout model test review mismatch stability-mismatch breakdown supply-blocks crossings records curves plots clean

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
# Verilog-A model, written to build/model
# ---------------------------------------------------------------------------
model: build/model/oloid_rms.osdi

build/model/oloid_rms.osdi: model/oloid_rms.va
	@mkdir -p build/model
	openvaf $< -o $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------
test: setup layout model
	$(PYTHON) -m pytest -q tests
	signoff run signoff/core.toml
	signoff run $(CONFIG)
	cat signoff/pending

# ---------------------------------------------------------------------------
# Block benches of the design review, logged to build/review
# ---------------------------------------------------------------------------
REVIEW_BENCHES := rectifier_dc rectifier_step input_node squarer lpf bias trim

review: setup
	mkdir -p build/review
	for bench in $(REVIEW_BENCHES); do \
	  signoff sim benches/review.toml $$bench --corner tt | tee build/review/$$bench.txt || exit 1; \
	done
	signoff sim benches/review.toml headroom --corner ss_cold | tee build/review/headroom.txt
	signoff sim benches/review.toml branches --corner ss_cold,tt,ff_hot --out build/signoff/branches \
	  | tee build/review/branches.txt
	signoff sim benches/review_gmin.toml function --corner tt | tee build/review/function_gmin.txt

# ---------------------------------------------------------------------------
# Longer records, outside CI
# ---------------------------------------------------------------------------
# Each block's share of sigma(G) from threshold sensitivities, the phase
# margin over ten mismatch samples, each block's share of the sine against
# DC error at ss_cold, the squarer current shift with the ripple on one
# block's supply at a time, and each block's shortest bench at the
# crossings of the ranges.
CROSSING_BENCHES := rectifier_dc rectifier_step input_node squarer lpf bias trim
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_passive_low,ff_hot_passive_high

mismatch: setup
	mkdir -p build/review
	signoff sim benches/review.toml mismatch --corner ss_cold -j 4 | tee build/review/mismatch.txt

# Each sample's run uses two ngspice threads, hence -j 1. The last line is
# the sample of least margin.
stability-mismatch: setup layout
	mkdir -p build/review
	signoff sim $(CONFIG) stability --corner ss_cold,ff_hot --samples 10 -j 1 \
	  --out build/signoff/stability_mismatch | tee build/review/stability_mismatch.txt
	grep -H '^pm_deg = ' build/signoff/stability_mismatch/spec/stability/*_sample_*/command.log \
	  | sort -g -t= -k2 | head -1 | tee -a build/review/stability_mismatch.txt

breakdown: setup
	mkdir -p build/review
	signoff sim benches/review.toml breakdown --corner ss_cold | tee build/review/breakdown.txt

supply-blocks: setup
	mkdir -p build/review
	signoff sim benches/review.toml supply_blocks --corner tt | tee build/review/supply_blocks.txt

crossings: setup
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	    --out build/signoff/crossings.$$bench | tee build/crossings/$$bench.txt || exit 1; \
	done

# Linearity and crest factor on the model fitted at each corner, and the
# after-trim DC error of 30 trimmed mismatch samples at ss_cold and ff_hot.
records: setup layout
	mkdir -p build/records
	signoff sim benches/records.toml model --corner tt,ss_cold,ff_hot \
	  --out build/signoff/records.model | tee build/records/model.txt
	signoff sim benches/records.toml trimmed --corner ss_cold,ff_hot \
	  --out build/signoff/records.trimmed | tee build/records/trimmed.txt

# ---------------------------------------------------------------------------
# Datasheet curves: DC transfer and trim law on the extracted core at tt,
# then the plots, with the settle and startup records of the last sign-off run
# ---------------------------------------------------------------------------
curves: setup layout
	signoff sim benches/datasheet.toml curves --corner tt --out build/signoff/datasheet

plots: setup
	$(PYTHON) -m oloid_rms.plots

clean:
	rm -rf build spec

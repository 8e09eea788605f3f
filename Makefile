# Elltune
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/elltune.toml
SIM := signoff sim $(CONFIG)

.PHONY: test pytest signoff typ tune corners crossings matching stability lags soa layout rules picture lvs pex model datasheet

# Run the unit tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: benches/soa.sp layout rules
	signoff run signoff/cccfa.toml
	signoff run $(CONFIG)

# Print f0, Q, peak gain and THD at the code nearest 5 MHz, typical corner
# The thd bench finds the code, takes its response and one transient. A missed row makes signoff sim exit
# non-zero, which must not hide the figures; the report fails on a missing one.
typ: layout
	@mkdir -p build
	$(SIM) thd --corner tt --samples 0 -j 1 | tee build/typ_thd.log || true
	python3 -m elltune.report typ build/typ_thd.log

# Print the frequency response at one code
tune: layout
	@python3 -m elltune.report check-code "$(CODE)"
	@mkdir -p build
	$(SIM) tune --corner tt --samples 0 --at code=$(CODE) | tee build/tune.log || true
	python3 -m elltune.report tune build/signoff/elltune.sim.tune/spec

# Every corner and the mismatch samples
corners: layout
	signoff run $(CONFIG) --only spec
	$(MAKE) matching

# Shortest bench of each block at the crossings of the specification's ranges, outside make test
crossings: layout
	@mkdir -p build
	signoff run sweeps/crossings.toml -j 4 | tee build/crossings.log

# Spread of IB, Rx, alpha, f0, Q and peak gain over 30 mismatch samples at tt
matching: layout
	@mkdir -p build
	$(SIM) tune match --corner tt --samples 30 --at code=5 --out build/matching | tee build/matching_sim.log; \
	  simulated=$$?; python3 -m elltune.matching build/matching | tee build/matching.log && exit $$simulated

# Measure the lags of the I1 copy and of the z halves at 5 MHz, on the schematic conveyor with extracted wire loads
lags: layout
	@mkdir -p build
	signoff extract signoff/cccfa.toml
	python3 benches/make_lag.py build/extracted/cccfa.spice
	$(SIM) lag --corner tt,slow_cold,fast_hot --samples 0 --out build/lags | tee build/lags.log
	$(SIM) lag --corner slow_cold --samples 0 --at code=8 --out build/lags_code8 | tee build/lags_code8.log

# Find the smallest stable z capacitance of the conveyor follower at three corners
stability: layout
	@mkdir -p build
	python3 -m elltune.stability --corners tt,slow_cold,fast_hot | tee build/stability.log

# Regenerate the SOA bench from the block netlists
benches/soa.sp: benches/make_soa.py spice/*.spice
	python3 benches/make_soa.py

# Draw the CC-CFA core, and its picture for the documents
# The kit's cell library writes each preprocessed cell to one fixed name in the temporary folder and deletes it
# after loading, so two KLayout runs at once (the planted faults build in parallel) can delete each other's file.
# Each run therefore gets a temporary folder of its own.
define klayout_run
tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $(1); \
	  status=$$?; rm -rf "$$tmp"; exit $$status
endef

layout:
	$(call klayout_run,layout/cccfa.py)

# Measure LU.b and the wide-metal spacing rules on the drawn core
RULES_PYTHON := $(or $(PYTHON_EXE),python3)

rules: layout
	$(RULES_PYTHON) layout/rules.py build/gds/cccfa.gds

picture: layout
	$(call klayout_run,layout/picture.py)

# Match the core against its schematic, then extract it
lvs: layout
	signoff extract signoff/cccfa.toml

pex: layout
	signoff run signoff/cccfa.toml --only drc,lvs,pex

# Long records on the Verilog-A model filter, outside make test
# Runs the model bench at tt, fits the copy lag to the transistors' 20 mVpp tone, then the grid of codes,
# temperatures and supplies, the spot checks and the long spectra, two at a time.
model: layout
	@mkdir -p build
	python3 benches/model_records.py | tee build/model_records.log

# Write the datasheet and its figures from a whole sign-off run, the model records and the pending list
# The core picture is drawn again first, so that it shows the layout of the work tree.
SIGNOFF_SPEC ?= build/signoff/elltune/spec

datasheet: picture
	python3 benches/make_datasheet.py --spec $(SIGNOFF_SPEC)

# Elltune
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIG := signoff/elltune.toml
SIM := signoff sim $(CONFIG)

.PHONY: test pytest signoff typ tune corners soa layout lvs pex model datasheet

# Run the unit tests, then the whole sign-off
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: benches/soa.sp
	signoff run $(CONFIG)

# Print f0, Q, peak gain and THD at the typical corner
typ:
	@mkdir -p build
	$(SIM) codes --corner tt --samples 0 | tee build/typ_codes.log
	$(SIM) thd --corner tt --samples 0 | tee build/typ_thd.log
	python3 -m elltune.report typ build/typ_codes.log build/typ_thd.log

# Print the frequency response at one code
tune:
	@python3 -m elltune.report check-code "$(CODE)"
	@mkdir -p build
	$(SIM) tune --corner tt --samples 0 --at code=$(CODE) | tee build/tune.log
	python3 -m elltune.report tune build/signoff/elltune.sim.tune/spec

# Every corner and the mismatch samples
corners:
	signoff run $(CONFIG) --only spec

# Regenerate the SOA bench from the block netlists
benches/soa.sp: benches/make_soa.py spice/*.spice
	python3 benches/make_soa.py

layout lvs pex model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

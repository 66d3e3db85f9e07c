# imara-pulse

PYTHON ?= python3
RANGE ?= low
IS ?= 2n
CONFIG := signoff/imara_pulse.toml

.PHONY: typ check test signoff bench plots crossings clean

# whole circuit at the typical corner
typ:
	$(PYTHON) -m imara.run --range $(RANGE) --is $(IS)

# one sign-off bench at one corner, such as make bench BENCH=leak CORNER=fast
BENCH ?= typ
CORNER ?= typ
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the project's test command
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# the drawn core first, then every row of the converter
signoff: core-gds
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# core layout and the netlists that lvs compares it with, under build/layout
core-gds:
	$(PYTHON) layout/core.py

# drawn core: layout script, then DRC, LVS, extraction and the extracted bench
.PHONY: layout core-gds
layout: core-gds
	signoff run signoff/core.toml

# extracted core, for runs outside sign-off
.PHONY: core-extract
core-extract: core-gds
	signoff extract signoff/core.toml core

# whole-circuit gain error of a few mismatch samples beside the block figure, outside CI (hours)
SEEDS ?= 1,2,3
.PHONY: mismatch-loop
mismatch-loop: core-extract
	$(PYTHON) -m imara.mismatch loop --seeds $(SEEDS)

# block benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings:
	$(PYTHON) -m imara.crossings

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/imara_pulse

clean:
	rm -rf build

# imara-pulse

PYTHON ?= python3
RANGE ?= low
IS ?= 2n
CONFIG := signoff/imara_pulse.toml

.PHONY: typ check test signoff bench plots clean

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

signoff:
	signoff run $(CONFIG)

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/imara_pulse

clean:
	rm -rf build

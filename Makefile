# imara-pulse

PYTHON ?= python3
RANGE ?= low
IS ?= 2n
CONFIG := signoff/imara_pulse.toml

.PHONY: typ check test signoff bench plots crossings clean

# whole circuit at the typical corner, with the gated counter
typ: counter-lib
	$(PYTHON) -m imara.run --range $(RANGE) --is $(IS)

# Gated counter as a library that d_cosim loads, built by ngspice's vlnggen script with Verilator.
# Verilator is two-state, so without --x-initial-edge the counter never sees rst_q_n fall at the
# start of a run and begins unreset. The link gives vlnggen the .v name that it takes the library
# name from. The library is built beside its final folder and then moved there, so that a run
# starting meanwhile never loads a half-built one.
COUNTER_DIR ?= build/counter
COUNTER := $(COUNTER_DIR)/gated_counter.so
.PHONY: counter-lib
counter-lib: $(COUNTER)
$(COUNTER): rtl/gated_counter.sv
	rm -rf $(COUNTER_DIR).new
	mkdir -p $(COUNTER_DIR).new
	ln -s $(abspath rtl/gated_counter.sv) $(COUNTER_DIR).new/gated_counter.v
	cd $(COUNTER_DIR).new && ngspice -b vlnggen -- -sv --x-initial-edge --top-module gated_counter gated_counter.v > vlnggen.log 2>&1 \
		|| { tail -n 20 vlnggen.log; exit 1; }
	@test -f $(COUNTER_DIR).new/gated_counter.so || { tail -n 20 $(COUNTER_DIR).new/vlnggen.log; echo "error: vlnggen made no library"; exit 1; }
	rm -rf $(COUNTER_DIR)
	mv $(COUNTER_DIR).new $(COUNTER_DIR)

# whole-circuit runs with the counter, recorded in doc/counter_runs.rst (about 25 and 60 min)
.PHONY: reset-release range-switch
reset-release: counter-lib
	$(PYTHON) -m imara.cosim reset-release

range-switch: counter-lib
	$(PYTHON) -m imara.cosim range-switch

# one sign-off bench at one corner, such as make bench BENCH=leak CORNER=fast
BENCH ?= typ
CORNER ?= typ
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the project's test command
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# The drawn core first, then every row of the converter. signoff starts as many benches at once as
# it is given cores, and each whole-circuit bench holds one to six transients of 20 min or more, so
# with eight the last two of its ten long benches would start only when the others end. Sixteen
# start them all at once; the transients then share the machine's cores.
SIGNOFF_JOBS ?= 16
signoff: core-gds
	signoff run signoff/core.toml
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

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

# Block method of gain_mismatch over 20 samples at each corner, recorded in doc/mismatch_corners.rst
# (about 5 min a corner). The corners run one after another on three cores. Every corner is
# simulated even when one fails, and the target then fails after the record is written.
MISMATCH_CORNERS ?= typ slow fast
MISMATCH_DIR := build/mismatch_corners
MISMATCH_SIM := signoff sim $(CONFIG) gain_mismatch --samples 20 -j 3
.PHONY: mismatch-corners
mismatch-corners: core-gds
	mkdir -p $(MISMATCH_DIR)
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
		echo "$(MISMATCH_SIM) --corner $$corner --out $(MISMATCH_DIR)/$$corner"; \
		start=$$(date +%s); \
		$(MISMATCH_SIM) --corner $$corner --out $(MISMATCH_DIR)/$$corner > $(MISMATCH_DIR)/$$corner.log 2>&1; \
		result=$$?; \
		grep '^row ' $(MISMATCH_DIR)/$$corner.log; \
		echo "$$corner: signoff sim exited with $$result after $$(( $$(date +%s) - start )) s, log in $(MISMATCH_DIR)/$$corner.log"; \
		test $$result -eq 0 || status=1; \
	done; \
	$(PYTHON) -m imara.mismatch corners --reports $(MISMATCH_DIR) --corners "$(MISMATCH_CORNERS)" --samples 20 \
		--made-by "make mismatch-corners" --simulation "$(MISMATCH_SIM) --corner CORNER --out $(MISMATCH_DIR)/CORNER" \
		--record doc/mismatch_corners.rst || status=1; \
	exit $$status

# block benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings:
	$(PYTHON) -m imara.crossings

# behavioural model: typical-corner parameters from the block runs of the bench model_inl
.PHONY: model-params model-plots
model-params: core-gds
	signoff sim $(CONFIG) model_inl --corner typ --out build/model_params
	$(PYTHON) -m imara.parameters copy build/model_params/spec/model_inl/typ/model.toml imara/data/typ.toml \
		"make model-params (the block runs of signoff sim signoff/imara_pulse.toml model_inl --corner typ)"

# datasheet plots of the model from the committed typical-corner parameters
model-plots:
	$(PYTHON) doc/model_plots.py

# gated counter through the kit's OpenROAD flow, outputs under build/flow
.PHONY: flow
flow:
	$(PYTHON) -m imara.flow

# datasheet plots from the last sign-off run
plots:
	$(PYTHON) doc/plots.py build/signoff/imara_pulse

clean:
	rm -rf build

# input loop over a grid of cells at three corners, recorded in doc/stability_cells.rst (about 3 min)
.PHONY: stability-cells
stability-cells: core-extract
	$(PYTHON) -m imara.cells --corners typ,slow,fast --record doc/stability_cells.rst

# Held input stage from its schematic: hold of we at DC and the input loop over the grid of cells at three
# corners, noise against Cdl at typ and slow, recovery from a step of I_S at typ, and we over 2 s at
# I_S = 0 with and without the cell at three corners, recorded in doc/held_stage.rst (about a minute and a
# half with six runs at once). The record is written even when points give no figure, and the target then
# fails.
.PHONY: held-stage
held-stage:
	$(PYTHON) -m imara.held --corners typ,slow,fast --record doc/held_stage.rst

# ---------------------------------------------------------------------------
# Makefile  BAYREX build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/bayrex.toml

include rtl/Makefile.inc

.PHONY: all main test check signoff pending crossed start-state model-fit layout extract picture plots flow clean

all: cosim

# ---------------------------------------------------------------- main job
# Whole circuit with its logic, low range, typical corner: searches, locks,
# and prints the locked code and the PCE ratio.
main: cosim extract
	$(SIGNOFF) sim $(CONFIG) lock_low --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: cosim
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# Every configuration in signoff/. KLayout's DRC of the drawn array runs on
# one thread, which signoff gives it only with -j 1, so the drawn array's
# configuration runs beside the whole IP's, and its report is printed after.
signoff: cosim extract
	@mkdir -p build
	$(SIGNOFF) run signoff/bayrex_array.toml -j 1 > build/bayrex_array.signoff.log 2>&1 & drawn=$$!; \
	$(SIGNOFF) run $(CONFIG); whole=$$?; \
	wait $$drawn; array=$$?; \
	cat build/bayrex_array.signoff.log; \
	test $$whole -eq 0 && test $$array -eq 0

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ---------------------------------------------------------------- crossed corners
# Short benches through signoff sim at the corners of benches/crossed.toml.
# Runs outside CI and writes doc/crossed.rst.
crossed: cosim extract
	$(PYTHON) benches/crossed.py

# ---------------------------------------------------------------- start state
# Settled rectifier state for the PCE and lock benches; writes
# benches/start_state.json. Run it again when a rectifier cell changes.
start-state: extract
	$(PYTHON) benches/start_state.py --all -j 7

# ---------------------------------------------------------------- model fit
# Fitted model figures for the logic bench; writes bayrex/model_fit.json.
# Run it again when a cell of the array, comparator or discharge changes.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUNS    := build/signoff/model_fit.sim.model_fit/spec/model_fit

model-fit: cosim extract
	@mkdir -p build/model
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim benches/model_fit.toml model_fit --corner $$corner --samples 0 || exit 1; \
	  cp $(MODEL_RUNS)/$$corner/model_fit.json build/model/$$corner.json || exit 1; \
	done
	$(PYTHON) benches/model.py --merge bayrex/model_fit.json $(MODEL_CORNERS:%=build/model/%.json)

# ---------------------------------------------------------------- layout
# Drawn rectifier array. Its simulated netlist is Magic's extraction, taken
# through signoff extract, with each sink's segments and each device's
# fingers merged, because every res_xhigh_po instance costs time at every
# step.
layout: build/layout/bayrex_array.gds

build/layout/bayrex_array.gds: layout/bayrex_array.py
	$(PYTHON) layout/bayrex_array.py build/layout

extract: build/layout/bayrex_array.sim.spice

# datasheet plots from the model fit and the runs' figures (committed)
plots:
	$(PYTHON) doc/plots.py

# layout picture for the documents (committed, so not part of check)
picture: build/layout/bayrex_array.gds
	$(PYTHON) layout/plot.py build/layout/bayrex_array.gds doc/bayrex_array.png 1600

build/layout/bayrex_array.sim.spice: build/layout/bayrex_array.gds layout/merge_extracted.py $(wildcard cells/bayrex_*.spice)
	$(SIGNOFF) extract signoff/bayrex_array.toml -D simulated=
	$(PYTHON) layout/merge_extracted.py build/extracted/bayrex_array.spice $@

# ---------------------------------------------------------------- logic flow
# Search logic through the stock OpenROAD flow on sky130hd, in build/flow.
# The sign-off's flow bench reads these results, and runs the flow itself
# when they are missing or older than their inputs.
flow:
	flow/flow.sh build

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Makefile  BAYREX build, tests and sign-off
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/bayrex.toml

include rtl/Makefile.inc

.PHONY: all main test check signoff pending crossed start-state clean

all: cosim

# ---------------------------------------------------------------- main job
# Whole circuit with its logic, low range, typical corner: searches, locks,
# and prints the locked code and the PCE ratio.
main: cosim
	$(SIGNOFF) sim $(CONFIG) lock_low --corner tt --samples 0

# ---------------------------------------------------------------- tests
test: cosim
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

check: test signoff pending

# ---------------------------------------------------------------- crossed corners
# Short benches once at crossed corners, outside CI; writes doc/crossed.rst.
crossed: cosim
	$(PYTHON) benches/crossed.py

# ---------------------------------------------------------------- start state
# Settled rectifier state for the PCE and lock benches; writes
# benches/start_state.json. Run it again when a rectifier cell changes.
start-state:
	$(PYTHON) benches/start_state.py --all -j 7

clean:
	rm -rf build

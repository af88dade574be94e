# ---------------------------------------------------------------------------
# Makefile.inc  Search logic build for ngspice d_cosim
# ---------------------------------------------------------------------------
# Paths are taken from this file's own location, so the fragment works both
# when included by the top Makefile and when run with make -f from anywhere.
BAYREX_RTL_DIR   := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
BAYREX_ROOT      := $(patsubst %/,%,$(dir $(abspath $(BAYREX_RTL_DIR))))
BAYREX_RTL_BUILD := $(BAYREX_ROOT)/build/rtl

IVERILOG ?= iverilog

BAYREX_SEARCH_SOURCES := $(BAYREX_ROOT)/rtl/bayrex_search.sv
BAYREX_COSIM_SOURCES  := $(BAYREX_SEARCH_SOURCES) $(BAYREX_ROOT)/rtl/bayrex_cosim.sv
BAYREX_COSIM_VVP      := $(BAYREX_RTL_BUILD)/bayrex_cosim.vvp

# ---------------------------------------------------------------------------
# Cosimulation image
# ---------------------------------------------------------------------------
# ivlng.so and ivlng.vpi ship with ngspice, so the compiled image is the only
# thing d_cosim needs from this tree.
.PHONY: cosim
cosim: $(BAYREX_COSIM_VVP)

$(BAYREX_COSIM_VVP): $(BAYREX_COSIM_SOURCES) | $(BAYREX_RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s bayrex_cosim -o $@.tmp $(BAYREX_COSIM_SOURCES)
	mv $@.tmp $@

$(BAYREX_RTL_BUILD):
	mkdir -p $@

# ==============================================================================
# Makefile    Build and test of the pixel preamplifier
# ==============================================================================

CELLS    := csa_core range_sw krum_fb bias_gate
PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN    := csa_core krum_fb
LVS      := $(DRAWN:%=build/lvs/%.spice)

.PHONY: all netlists lvs-netlists run test test-measure signoff clean

all: netlists

include tools/xschem.mk

netlists: $(NETLISTS)

lvs-netlists: $(LVS)

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------
run: netlists
	$(SIGNOFF) sim signoff/preamp.toml function --corner tt
	$(SIGNOFF) sim signoff/preamp.toml noise --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: netlists test-measure signoff

test-measure:
	cd tests && $(PYTHON) -m pytest -q

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build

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
LAID     := csa_core krum_fb
GDS      := $(LAID:%=build/gds/%.gds)
PICTURES := $(LAID:%=doc/%_layout.png)

.PHONY: all netlists lvs-netlists layout pictures run test test-measure signoff records clean

all: netlists

include tools/xschem.mk
include tools/layout.mk

netlists: $(NETLISTS)

lvs-netlists: $(LVS)

layout: $(GDS)

pictures: $(PICTURES)

# ------------------------------------------------------------------------------
# Whole amplifier at typical
# ------------------------------------------------------------------------------
run: netlists layout
	$(SIGNOFF) sim signoff/preamp.toml function --corner tt
	$(SIGNOFF) sim signoff/preamp.toml noise --corner tt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: netlists test-measure signoff

test-measure:
	cd tests && $(PYTHON) -m pytest -q

# The configurations run side by side, because the drawn cells' short runs
# then fill the cores that the whole amplifier's last testbenches leave idle.
# Each log is printed whole once every run has ended.
signoff: netlists lvs-netlists layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
CROSSING_BENCHES := function wake bias_start
CROSSING_CORNERS := ff_1v08_40c ss_1v32_40c ss_bcs ff_wcs

crossings: netlists layout
	@status=0; for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim tools/crossings.toml $(CROSSING_BENCHES) --corner $$corner \
	    --out build/crossings/$$corner || status=1; \
	done; exit $$status

# ------------------------------------------------------------------------------
# Time over threshold and overload records, outside CI
# ------------------------------------------------------------------------------
RECORD_BENCHES := tot overload
RECORD_CORNERS := tt fast_hot

records: netlists layout
	@status=0; for corner in $(RECORD_CORNERS); do \
	  $(SIGNOFF) sim tools/records.toml $(RECORD_BENCHES) --corner $$corner -j 2 \
	    --out build/records/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build

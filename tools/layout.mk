# ==============================================================================
# layout.mk    Magic layouts of the drawn cells and their pictures
# ==============================================================================

MAGIC       ?= magic
MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PY  ?= $(PYTHON_EXE)

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------
# Magic exits with status 0 after a Tcl error in the script, which then stops
# before its gds write, so the rule checks that the GDS was written. Magic
# also leaves EXTBlock and nSD off its rhigh resistors, which are then added
# to the GDS.
build/gds/%.gds: layout/%.tcl tools/rhigh_layers.py
	@mkdir -p $(@D)
	rm -f $@
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) \
	  $< </dev/null >$(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; echo "no GDS written for $*"; exit 1; }
	@test -n "$(KLAYOUT_PY)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PY) tools/rhigh_layers.py $@

# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------
doc/%_layout.png: build/gds/%.gds tools/layout_png.py
	@test -n "$(KLAYOUT_PY)" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(KLAYOUT_PY) tools/layout_png.py $< $@ 400

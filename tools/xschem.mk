# ==============================================================================
# xschem.mk    xschem netlists of the leaf cells
# ==============================================================================

PDK_ROOT    ?= /opt/pdk
XSCHEM      ?= xschem
XSCHEM_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := build/xschem_home

# xschem segfaults without HOME and writes recent_files into it, so it gets a
# private one. PDK is forced because the kit xschemrc builds its library path
# and sources its menus from $PDK, and the shell may name another kit there.
XSCHEM_ENV = HOME=$(abspath $(XSCHEM_HOME)) PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2

# xschem keeps only the last --tcl option, so all settings share one string.
XSCHEM_SIM_TCL = set top_is_subckt 1; set undo_type memory
XSCHEM_LVS_TCL = set lvs_netlist 1; set lvs_ignore 1; set undo_type memory

# ------------------------------------------------------------------------------
# Simulation netlist
# ------------------------------------------------------------------------------

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem $(@D)
	$(XSCHEM_ENV) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl '$(XSCHEM_SIM_TCL)' -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# LVS netlist
# ------------------------------------------------------------------------------

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem $(@D)
	$(XSCHEM_ENV) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl '$(XSCHEM_LVS_TCL)' -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }

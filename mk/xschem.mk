# ---------------------------------------------------------------------------
# xschem.mk  netlisting of hand-drawn schematics
# ---------------------------------------------------------------------------

PDK_ROOT       ?= /opt/pdk
XSCHEM         ?= xschem
XSCHEMRC       ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# top_is_subckt makes the top level a .subckt, with ports ordered by the
# sim_pinnumber attribute of each pin. The undo buffer is kept in memory so
# that parallel runs do not share files under ~/.xschem.
XSCHEM_FLAGS   ?= -n -s -q -x --rcfile $(XSCHEMRC) \
                  --tcl 'set top_is_subckt 1; set undo_type memory'

# ---------------------------------------------------------------------------
# SPICE netlists
# ---------------------------------------------------------------------------

# xschem can exit 1 without writing a netlist when ~/.xschem is missing, so
# the folder is created first and the result is checked for the .subckt line.
build/spice/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) $(XSCHEM) $(XSCHEM_FLAGS) -o $(@D) -N $(@F) $<
	@test -s $@ || { echo "xschem.mk: no netlist written for $<" >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || \
	  { echo "xschem.mk: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

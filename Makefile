# ---------------------------------------------------------------------------
# Makefile  views, tests and sign-off of wicklay
# ---------------------------------------------------------------------------

PYTHON ?= python3

BUILD   := build
SOURCES := $(shell find wicklay -name '*.py' 2>/dev/null)
CELLS   := $(wildcard cells/*.yaml)

# Netlists typed out by generators
TYPED := bitcell_quad $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *mirror' cells/*.yaml))

# Netlists drawn in xschem
SCHEMATICS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))

SPICE := $(SCHEMATICS:%=$(BUILD)/spice/%.spice) $(TYPED:%=$(BUILD)/spice/%.spice)

.PHONY: all gds spice lef test check check-rings signoff figures clean

all: gds lef spice

include mk/xschem.mk

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# One run of the builder writes every GDS and the LEF of every tile, so a
# stamp stands for the whole set.

gds: $(BUILD)/gds/.built

$(BUILD)/gds/.built: $(SOURCES) $(CELLS)
	$(PYTHON) -m wicklay build --all
	@mkdir -p $(@D)
	@touch $@

lef: gds

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

spice: $(SPICE)

$(TYPED:%=$(BUILD)/spice/%.spice): $(BUILD)/spice/%.spice: $(SOURCES) $(CELLS)
	$(PYTHON) -m wicklay netlist $*

# ---------------------------------------------------------------------------
# Verification
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: gds
	$(PYTHON) -m wicklay check

check-rings: gds
	$(PYTHON) -m wicklay check rings

signoff: all
	signoff run signoff/sram.toml

# ---------------------------------------------------------------------------
# Datasheet figures
# ---------------------------------------------------------------------------
# Drawn from the tt runs that the last sign-off left in its build folder.

RUNS := $(BUILD)/signoff/sram/spec

figures:
	$(PYTHON) -m wicklay.views.plot --title "bitcell_asym6t, extracted, tt, 1.8 V, 27 C" \
	  doc/figures/butterfly_tt.png \
	  hold=$(RUNS)/hold/tt/butterfly.txt read=$(RUNS)/read/tt/butterfly.txt

clean:
	rm -rf $(BUILD)

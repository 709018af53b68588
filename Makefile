# ---------------------------------------------------------------------------
# Makefile  views, tests and sign-off of wicklay
# ---------------------------------------------------------------------------

PYTHON ?= python3

BUILD   := build
SOURCES := $(shell find wicklay -name '*.py' 2>/dev/null)
CELLS   := $(wildcard cells/*.yaml)

# Netlists typed out by generators
TYPED := bitcell_quad $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *\(mirror\|array\|assisted\)' cells/*.yaml))

# Netlists drawn in xschem
SCHEMATICS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))

SPICE := $(SCHEMATICS:%=$(BUILD)/spice/%.spice) $(TYPED:%=$(BUILD)/spice/%.spice)

# Behavioural models of the arrays
ARRAYS  := $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *array' cells/*.yaml))
VERILOG := $(ARRAYS:%=$(BUILD)/verilog/%.v)

# Descriptions of a user's own folder, with typed netlists
EXAMPLES := $(patsubst examples/cells/%.yaml,%,$(wildcard examples/cells/*.yaml))
EXAMPLE  := $(PYTHON) -m wicklay --root examples --out $(BUILD)/example

.PHONY: all gds spice lef verilog example benches test check check-rings signoff figures clean

all: gds lef spice verilog example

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
# Examples
# ---------------------------------------------------------------------------

example: $(BUILD)/example/.built

$(BUILD)/example/.built: $(SOURCES) $(wildcard examples/cells/*.yaml)
	$(EXAMPLE) build --all
	$(EXAMPLE) netlist $(EXAMPLES)
	@touch $@

# ---------------------------------------------------------------------------
# Behavioural models
# ---------------------------------------------------------------------------

verilog: $(VERILOG)

$(BUILD)/verilog/%.v: cells/%.yaml $(SOURCES)
	$(PYTHON) -m wicklay verilog $*

# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# The pattern decks are committed; a test holds them to their generator.

benches:
	$(PYTHON) -m wicklay.measure.pattern benches

# ---------------------------------------------------------------------------
# Verification
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: gds spice example
	$(PYTHON) -m wicklay check
	$(EXAMPLE) check pins taps rings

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
	$(PYTHON) -m wicklay.views.waves --title "array_8x8, extracted, tt, 1.8 V, 27 C, word 3, bit 5" \
	  doc/figures/pattern_tt.png $(RUNS)/pattern/tt/pattern.txt --word 3 --bit 5

clean:
	rm -rf $(BUILD)

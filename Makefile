# ---------------------------------------------------------------------------
# Makefile  views, tests and sign-off of wicklay
# ---------------------------------------------------------------------------

PYTHON ?= python3

BUILD   := build
SOURCES := $(shell find wicklay -name '*.py' 2>/dev/null)
CELLS   := $(wildcard cells/*.yaml)

# Inverter chains and their mirror blocks, sized on extracted loads. A
# driver built on the chain generator is drawn with the chains.
SIZED  := $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *chain' cells/*.yaml))
CHAINS := $(sort $(patsubst cells/%.yaml,%,$(wildcard cells/chain_*.yaml)) $(SIZED))
LOADS  := $(sort $(shell sed -n 's/^load:.*cell: *\([A-Za-z0-9_]*\).*/\1/p' cells/*.yaml))

# Netlists typed out by generators
TYPED := bitcell_quad $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *\(mirror\|array\|assisted\)' cells/*.yaml))
TYPED := $(filter-out $(CHAINS),$(TYPED))

# Netlists drawn in xschem
SCHEMATICS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))

BASE  := $(SCHEMATICS:%=$(BUILD)/spice/%.spice) $(TYPED:%=$(BUILD)/spice/%.spice)
SPICE := $(BASE) $(CHAINS:%=$(BUILD)/spice/%.spice)

# Behavioural models of the arrays
ARRAYS  := $(patsubst cells/%.yaml,%,$(shell grep -l '^generator: *array' cells/*.yaml))
VERILOG := $(ARRAYS:%=$(BUILD)/verilog/%.v)

# Descriptions of a user's own folder, with typed netlists
EXAMPLES := $(patsubst examples/cells/%.yaml,%,$(wildcard examples/cells/*.yaml))
EXAMPLE  := $(PYTHON) -m wicklay --root examples --out $(BUILD)/example

.PHONY: all gds chains spice lef verilog example benches extract test check check-rings check-chains signoff figures clean

all: gds chains lef spice verilog example

include mk/xschem.mk

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
# One run of the builder writes every GDS but the chains' and the LEF of
# every tile, so a stamp stands for the whole set.

gds: $(BUILD)/gds/.built

$(BUILD)/gds/.built: $(SOURCES) $(CELLS)
	$(PYTHON) -m wicklay build $(filter-out $(CHAINS),$(CELLS:cells/%.yaml=%))
	@mkdir -p $(@D)
	@touch $@

lef: gds

# ---------------------------------------------------------------------------
# Chains
# ---------------------------------------------------------------------------
# A chain is sized on the extracted capacitance of its own output, which
# follows its layout. The chains are drawn twice, first with no output
# wiring and then with the wiring of the first layout, and the second is
# extracted, so that a clean build always ends in the same place. A third
# pass is left out because it moves no width of a sound chain (a test holds
# that), while a chain whose widths grow faster than its load, as with f
# inverted, would grow with every pass.

chains: $(BUILD)/gds/.chains

CHAIN_PASS = $(PYTHON) -m wicklay build $(CHAINS) && $(PYTHON) -m wicklay netlist $(CHAINS)

$(BUILD)/gds/.chains: $(BUILD)/gds/.built $(BASE)
	signoff extract signoff/sram.toml $(LOADS)
	rm -f $(SIZED:%=$(BUILD)/extracted/%.spice)
	$(CHAIN_PASS)
	signoff extract signoff/sram.toml $(SIZED)
	$(CHAIN_PASS)
	signoff extract signoff/sram.toml $(SIZED)
	@touch $@

$(CHAINS:%=$(BUILD)/spice/%.spice): $(BUILD)/gds/.chains ;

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
# Extraction
# ---------------------------------------------------------------------------
# The chain check reads the extracted netlist of each chain and of each cell
# that loads one. The list is made in the recipe rather than by $(shell), so
# that a failing lister stops make instead of extracting nothing.

LISTED := from wicklay.checks import chain; print(*chain.extracted("."))

extract: gds chains spice
	@cells="$$($(PYTHON) -c '$(LISTED)')" && \
	if [ -n "$$cells" ]; then \
	  echo "signoff extract signoff/sram.toml $$cells"; \
	  signoff extract signoff/sram.toml $$cells; \
	else \
	  echo "no chain is described, so nothing is extracted"; \
	fi

# ---------------------------------------------------------------------------
# Verification
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

check: gds chains spice example extract
	$(PYTHON) -m wicklay check
	$(EXAMPLE) check pins taps rings

check-rings: gds
	$(PYTHON) -m wicklay check rings

check-chains: extract
	$(PYTHON) -m wicklay check chain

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

# ============================================================================
# Makefile : chainsizer build from source into build/
# ============================================================================

PYTHON ?= python3
JOBS   ?= 2
CELLS    := vco_pair vco_tail vco_varactor vco_bias vco_core
BENCHES  := tb_startup tb_tuning tb_negr
DRAWN    := vco_pair vco_tail vco_varactor

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

.PHONY: all tables size design models schematic netlists layout test signoff check clean \
        varactor-cv

all: size models schematic netlists layout

# ---------------------------------------------------------------------------
# Tables and sizing
# ---------------------------------------------------------------------------
# design/ holds the committed sizes. `make size` writes a fresh copy under
# build/design/ for the sign-off's rebuilt check, `make design` replaces the
# committed one.

TABLES := build/tables/manifest.json
SIZES  := build/design/vco_sizes.json
MODEL  := build/models/inductor3.spice

tables: $(TABLES)

$(TABLES): chainsizer/sweep.py chainsizer/corners.py signoff/vco.limits.toml
	$(PYTHON) -m chainsizer sweep --limits signoff/vco.limits.toml --out build/tables --jobs $(JOBS)

size: $(SIZES)

ITF := $(PDK_ROOT)/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf

$(SIZES): $(TABLES) design/vco.yaml chainsizer/*.py $(ITF)
	@mkdir -p build/design
	$(PYTHON) -m chainsizer size design/vco.yaml --tables build/tables \
	    --out $@ --report build/design/vco_sizing.txt > /dev/null
	@echo "sizes: $@"

design: $(SIZES) $(MODEL)
	cp $(SIZES) build/design/vco_sizing.txt design/
	cp $(MODEL) models/
	$(PYTHON) -m chainsizer schematic $(SIZES) --out xschem

# ---------------------------------------------------------------------------
# Spiral model
# ---------------------------------------------------------------------------
# models/ holds the committed subcircuit, build/models/ the fresh copy for
# the sign-off's rebuilt check.

models: $(MODEL)

$(MODEL): chainsizer/spiral.py $(ITF)
	$(PYTHON) -m chainsizer inductor --spice $@

# ---------------------------------------------------------------------------
# Schematics and netlists
# ---------------------------------------------------------------------------
# The schematics are written from the committed sizes into build/xschem/,
# which the netlists are made from. xschem/ holds the committed copy for the
# sign-off's rebuilt check, and `make design` renews it.
# xschem needs a writable .xschem folder in HOME and in-memory undo when
# several runs start together, so each run gets a private HOME under build/.

XSCHEM := build/xschem/stamp

schematic: $(XSCHEM)

$(XSCHEM): design/vco_sizes.json chainsizer/*.py xschem/xschemrc
	$(PYTHON) -m chainsizer schematic design/vco_sizes.json --out build/xschem > /dev/null
	cp xschem/xschemrc build/xschem/
	@touch $@

netlists: $(NETLISTS)

XSCHEM_RUN = cd build/netlist && HOME=$(abspath build/home) PDK=ihp-sg13g2 xschem -n -s -q -x \
    --rcfile ../xschem/xschemrc

build/netlist/tb_%.spice: $(XSCHEM)
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM_RUN) --tcl 'set undo_type memory' -o . -N tb_$*.spice ../xschem/tb_$*.sch
	@grep -q '^xdut ' $@ || { echo "xschem wrote no core instance in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a cell of $@"; rm -f $@; exit 1; }

build/netlist/%.spice: $(XSCHEM)
	@mkdir -p build/netlist build/home/.xschem
	$(XSCHEM_RUN) --tcl 'set top_is_subckt 1; set undo_type memory' -o . -N $*.spice ../xschem/$*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "xschem found no symbol for a cell of $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/*.py design/vco_sizes.json
	$(PYTHON) layout/build.py build/gds

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: $(TABLES)
	CHAINSIZER_TABLES=$(abspath build/tables) $(PYTHON) -m pytest -q tests

signoff: size models schematic netlists layout
	signoff run signoff/vco.toml

check: test signoff

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Studies outside CI
# ---------------------------------------------------------------------------

varactor-cv: build/netlist/vco_varactor.spice bench/varactor_cv.spice
	@mkdir -p build/bench
	rm -f build/bench/varactor_cv.txt build/bench/varactor_charge.txt
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bench/
	cd build/bench && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../bench/varactor_cv.spice > varactor_cv.log
	cat build/bench/varactor_cv.txt build/bench/varactor_charge.txt

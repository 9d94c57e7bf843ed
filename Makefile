# ============================================================================
# Makefile : chainsizer build from source into build/
# ============================================================================

PYTHON ?= python3
JOBS   ?= 2
CELLS    := vco_pair vco_tail vco_varactor vco_bias vco_core
BENCHES  := tb_startup tb_tuning tb_negr tb_pushing tb_noise
DRAWN    := vco_pair vco_tail vco_varactor vco_bias vco_core

NETLISTS := $(CELLS:%=build/netlist/%.spice) $(BENCHES:%=build/netlist/%.spice)
LAYOUTS  := $(DRAWN:%=build/gds/%.gds)

.PHONY: all tables size design models schematic netlists layout rules extraction test signoff \
        check schematic-table clean varactor-cv mc crossings noise

all: size models schematic netlists layout extraction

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
# Own layout rules
# ---------------------------------------------------------------------------
# LU.b, the wide-line spacing and the pair's closed substrate ring, on every
# drawn cell.

rules: $(LAYOUTS)
	$(PYTHON) layout/rules.py $(LAYOUTS)

# ---------------------------------------------------------------------------
# Extraction
# ---------------------------------------------------------------------------
# Magic would see the spiral as metal shorting OUTP, OUTN and VDD, so the
# core is extracted without it and the inductor3 instance is appended with
# its drawn parameters.

PEX := build/pex/vco_core.spice

extraction: $(PEX)

$(PEX): build/gds/vco_core.gds extract/*
	$(PYTHON) extract/pex.py build/gds/vco_core.gds --out $@

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: $(TABLES)
	CHAINSIZER_TABLES=$(abspath build/tables) $(PYTHON) -m pytest -q tests

signoff: size models schematic netlists layout extraction
	signoff run signoff/vco.toml

check: test rules signoff schematic-table

# signoff holds the rows on the extracted core only, so every bench also runs
# on the schematic at the rows' own corners and samples. A binding row missed
# there, or any row not measured, fails unless signoff/pending lists it as
# chainsizer:schematic_table:ROW. signoff sim exits 1 on such a miss, so its
# status is handed to the table, which checks it against its own verdict.
# signoff sim empties its --out folder first, so its output is kept in a
# variable and written into the folder afterwards.
TABLE_RUN := signoff sim signoff/vco.toml $(BENCHES:tb_%=%) --schematic -j $(JOBS) \
             --out build/schematic_table

schematic-table: $(NETLISTS) $(MODEL)
	@revision="$(REVISION)"; start=$$(date +%s); \
	log=$$(OMP_NUM_THREADS=1 $(TABLE_RUN) 2>&1); status=$$?; \
	mkdir -p build/schematic_table; printf '%s\n' "$$log" > build/schematic_table/sim.log; \
	$(PYTHON) -m chainsizer.schematic_table build/schematic_table \
	    --command "$(strip $(TABLE_RUN))" --revision "$$revision" --sim-status $$status; \
	table=$$?; echo "schematic-table: $$(( $$(date +%s) - start )) s"; exit $$table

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

# The mismatch and crossing studies run signoff sim on the schematic and write
# their reports with chainsizer/report.py. Only the decks they run are built,
# so an unfinished bench elsewhere does not stop them.

STUDY_JOBS  ?= 2
STUDY_DECKS := $(CELLS:%=build/netlist/%.spice) build/netlist/tb_startup.spice \
               build/netlist/tb_negr.spice
REVISION     = $$(git rev-parse --short HEAD)$$(git --no-optional-locks status --porcelain \
               --untracked-files=no | grep -q . && echo ' with uncommitted changes')

# Power at ff_cold has little margin, so it is also run under mismatch there,
# from the start-up samples of the amplitude_mismatch row.
MC_SAMPLES    := 60
POWER_SAMPLES := 20
MC_RUN        := signoff sim signoff/vco.toml startup negr --schematic --corner tt \
                 --samples $(MC_SAMPLES) -j $(STUDY_JOBS) --out build/mc
POWER_RUN     := signoff sim signoff/vco.toml startup --schematic --corner ff_cold \
                 --samples $(POWER_SAMPLES) -j $(STUDY_JOBS) --out build/mc/ff_cold

# signoff sim empties its --out folder first, so its output is kept in a
# variable and written into the folder afterwards.
mc: $(STUDY_DECKS)
	@revision="$(REVISION)"; \
	log=$$(OMP_NUM_THREADS=1 $(MC_RUN) 2>&1); status=$$?; \
	mkdir -p build/mc; printf '%s\n' "$$log" | tee build/mc/sim.log; \
	log=$$(OMP_NUM_THREADS=1 $(POWER_RUN) 2>&1); power=$$?; \
	mkdir -p build/mc/ff_cold; printf '%s\n' "$$log" | tee build/mc/ff_cold/sim.log; \
	$(PYTHON) -m chainsizer.report mc build/mc --samples $(MC_SAMPLES) --corner tt \
	    --power-folder build/mc/ff_cold --power-corner ff_cold --power-samples $(POWER_SAMPLES) \
	    --command "$(strip $(MC_RUN))" --power-command "$(strip $(POWER_RUN))" \
	    --revision "$$revision" || exit 1; \
	test $$status -eq 0 -a $$power -eq 0 || \
	    { echo "signoff sim exited $$status and $$power"; exit 1; }

CROSSINGS     := ss_cold,ff_hot_low,ss_bcs,ff_wcs
CROSSINGS_RUN := signoff sim signoff/crossings.toml startup negr --schematic \
                 --corner $(CROSSINGS) -j $(STUDY_JOBS) --out build/crossings

# signoff sim exits 1 at every crossing, because the negr post script's
# prediction knows only the specification's corners, so the report judges
# each run from its folder instead.
crossings: $(STUDY_DECKS) signoff/crossings.toml
	@revision="$(REVISION)"; \
	log=$$(OMP_NUM_THREADS=1 $(CROSSINGS_RUN) 2>&1); \
	mkdir -p build/crossings; printf '%s\n' "$$log" | tee build/crossings/sim.log; \
	$(PYTHON) -m chainsizer.report crossings build/crossings --config signoff/crossings.toml \
	    --corners $(CROSSINGS) --command "$(strip $(CROSSINGS_RUN))" --revision "$$revision"

# The noise testbench runs first, then six transients of 1.06 us on three
# workers, about 18 minutes in all.
noise: netlists bench/noise_density.spice bench/noise_transient.spice
	@mkdir -p build/noise
	$(PYTHON) -m chainsizer.crosscheck --out build/noise

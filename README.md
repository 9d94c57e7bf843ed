# chainsizer

chainsizer is a Python sizing tool for cross-coupled LC VCOs. It codes the
negative-resistance method of the X-band paper (Design and Simulation of an X
Band LC VCO, sections II and III) and sizes the devices from gm/ID tables swept
in ngspice in place of the paper's square-law width. The tool proves itself
with an X-band VCO core on IHP SG13G2 with 1.2 V sg13_lv devices, drawn in
xschem, laid out with klayout.db scripts and signed off after the kit's DRC,
LVS and parasitic extraction. The LO buffer beside the VCO follows.

The sizing tool, the lumped model of the kit's inductor3 spiral, the VCO core
with its start-up, tuning, loop-gain, supply-pushing and phase-noise
testbenches, the mismatch, corner-crossing and transient-noise studies, the
whole layout of the core and the project's own R and C extraction of it are
built so far. The tool writes design/vco_sizes.json from design/vco.yaml, with
the tank's parasitics read from the extraction of the drawn core, the
spiral's ngspice subcircuit models/inductor3.spice, and the schematics of the
core, its cells and its testbenches under xschem/. On the extracted core the
sign-off holds every binding row at tt, ss_hot and ff_cold, with the mismatch
rows (doc/vco_core.md, section 5). The stretch row device_voltage is met
once the gate-bias taps have settled, and fails while they settle after
power-up (section 5 of the datasheet).
On the schematic, which carries none of the layout's capacitance, every
binding row but f_low is met at the same corners.

## 1. Set-up

The main job sweeps the device tables, sizes the core and builds every
netlist and layout from source into build/:

    make JOBS=4

The test command runs the unit tests, the own layout rules on every drawn
cell, the sign-off whole and the schematic table:

    make check

`signoff` is a required tool. Only a last line of SIGNOFF PASS from
`signoff run signoff/vco.toml` means signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason, and that
list is printed by CI (.ci/run).

## 2. Tools

The following versions were found on the build machine and are the ones the
flow was run with.

| Tool                  | Version  | Used for                               |
|-----------------------|----------|----------------------------------------|
| xschem                | 3.4.7    | schematics, symbols, netlists          |
| KLayout               | 0.30.8   | DRC deck of the kit (through signoff)  |
| klayout (Python)      | 0.30.12  | layout scripts under layout/           |
| Magic                 | 8.3.629  | extraction (through signoff)           |
| Netgen                | 1.5.321  | LVS (through signoff)                  |
| ngspice               | 45       | studies and benches                    |
| signoff               | 1.6c     | sign-off                               |
| IHP SG13G2 PDK        | 0.3.0    | kit under PDK_ROOT                     |
| Python                | 3.11.7   | sizing tool, layout scripts, tests     |
| numpy                 | 2.4.6    | sizing tool                            |
| scipy                 | 1.17.1   | table interpolation                    |
| spicelib              | 1.6.4    | ngspice runs of the sweep              |
| PyYAML                | 6.0.3    | design inputs                          |
| pytest                | 9.2.0    | unit tests                             |

CI installs the Python packages from PyPI with `pip install -e '.[test]'`.

## 3. Sizing tool

The tool is run from the project's root as `python3 -m chainsizer`. Its
commands are listed below, and the flow, its inputs and its figures are
described in doc/sizing.md.

| Command                                  | Result                                                  |
|------------------------------------------|---------------------------------------------------------|
| `sweep [--jobs N]`                       | gm/ID, varactor and cap_cmim tables in build/tables/    |
| `size design/vco.yaml`                   | design/vco_sizes.json and the report vco_sizing.txt     |
| `predict design/vco_sizes.json --corner tt` | centre frequency, alpha and amplitude at a corner    |
| `inductor --w 7 --s 5 --d 190`           | L, R, Q and self-resonance of an inductor3 geometry     |
| `inductor --spice models/inductor3.spice` | the ngspice subcircuit inductor3                       |
| `inductor --propose 1.9`                 | two-turn geometries near 1.9 nH, best Q first           |
| `paper`                                  | the X-band paper's FOM and FOM_T, the ISM-band example  |
| `schematic [design/vco_sizes.json]`      | the core, cell and testbench schematics under xschem/   |
| `measure startup\|tuning\|negr\|pushing\|noise` | figures of a testbench run, from its folder  |

`make size` writes the sizes and the report under build/design/, and `make
models` writes the spiral's subcircuit under build/models/. The sign-off
compares them with the committed copies. `make design` replaces the committed
copies after a change of inputs or code. The spiral model, its sources and its
limits are described in doc/spiral_model.md.

## 4. Core and cells

The core is drawn once in xschem/vco_core.sch, and `python3 -m chainsizer
schematic` writes it, its cells, their symbols and the testbenches from the
committed sizes. `make schematic` writes them under build/xschem/, from which
`make netlists` makes the netlists, and the sign-off compares them with the
committed copies under xschem/. `make design` renews both the sizes and the
committed schematics. The blocks of the core are listed below, and
doc/vco_core.md is the core's datasheet.

| Cell         | Ports                          | Devices                                                      |
|--------------|--------------------------------|--------------------------------------------------------------|
| vco_core     | VDD VSS OUTP OUTN VTUNE IBIAS  | the cells below, the inductor3 spiral, coupling and fixed cap_cmim, gate rppd |
| vco_pair     | OUTP OUTN TAIL VSS             | two sg13_lv_nmos, w 28.8 um, l 0.13 um, ng 8, and two dummies |
| vco_tail     | TAIL IBIAS VSS                 | tail w 114 um, ng 40 and reference w 5.7 um, ng 2, l 1 um     |
| vco_varactor | VG VTUNE VDD VSS               | one sg13_lv_pmos, w 17.55 um, l 0.3 um, ng 9                 |
| vco_bias     | IBIAS VG1 VG2 VG3 VDD VSS      | NMOS copy, PMOS mirror, 19 rppd units and bypass cap_cmim    |

Every cell and the core itself are laid out by scripts under layout/, which
read their sizes from design/vco_sizes.json and draw from own primitives
(multi-finger MOS, substrate ring, n-well tie ring, via stacks up to
TopMetal2, cap_cmim and rppd). The pair is drawn as two-finger units in the
order ABBA, repeated, sharing the TAIL source, with a dummy finger at each
end, and sits in a closed p+ substrate ring. The tail row has the reference
fingers in the middle, with half the tail fingers and one dummy on each side.
The varactor half is used in inversion mode: the gate VG is AC-coupled to
the tank, source and drain are driven by VTUNE, and the n-well is held at VDD
by its own tie ring inside an outer substrate ring. vco_bias draws each
320 kohm string unit as seven straight rppd segments in series. vco_core
places the kit's inductor3 PCell and the tank strip along its feeds, the
tail below the pair and the bias cell further out (doc/vco_core.md,
section 14). `make extraction` writes the core's own extraction,
build/pex/vco_core.spice, which every row simulates (extract/README.md and
doc/vco_core.md, section 15).

The testbenches startup, tuning, negr, pushing and noise are [[bench]]
entries of signoff/vco.toml. Each is netlisted from its schematic under
build/xschem/, and its post script `python3 -m chainsizer measure BENCH`
reads the files the deck wrote. The tuning and negr post scripts compare the
tool's prediction for the corner (doc/vco_core.md, section 11).

Two checks of `make check` stand beside the sign-off. `make rules` runs
layout/rules.py on every GDS of `make layout` for LU.b, the wide-line spacing
rules and the pair's closed substrate ring (doc/vco_core.md, section 14.1).
`make schematic-table` runs every bench on the netlisted schematic with
`signoff sim --schematic` at tt, ss_hot and ff_cold, with the mismatch
samples, and writes build/schematic_table/table.md. It fails where a
binding row is missed or a row is not measured, unless signoff/pending lists
the row as chainsizer:schematic_table:ROW with its best figure.

## 5. Sign-off figures

The following figures were reported by `signoff run signoff/vco.toml`
(signoff 1.6c) on commit 9b4b75a. Area is the layout's, matched devices are
counted by LVS after parallel fingers are merged, and wiring capacitance is
the total of the netlist that the rows simulate (for vco_core the project's
own extraction, 646 resistors with it).

| Cell         | Area (um2) | Matched devices | Drawn fingers | Wiring (fF) |
|--------------|------------|-----------------|---------------|-------------|
| vco_pair     | 91.48      | 4               | 18            | 17.54       |
| vco_tail     | 397.64     | 4               | 44            | 51.43       |
| vco_varactor | 109.63     | 1               | 9             | 5.08        |
| vco_bias     | 34,289     | 25              | 50            | 1,491       |
| vco_core     | 160,756    | 53              | 166           | 1,773       |

The rows of the specification on the extracted core, from the same run, are
given in doc/vco_core.md, section 5, beside the schematic's. Every binding row
is met at every corner, with the 20 mismatch samples at tt and the project's
own row of power under 20 mismatch samples at ff_cold (1.627 mW at most).
All seven faults are caught in the same run and in the CI run of section 6.

## 6. Runs

The .ci/run on a clean clone of commit 9b4b75a, with an empty HOME on an
8-core machine, passed in 978 s. Its stage times are listed in the following
table. In the check stage 1215 unit tests passed with seven listed misses,
`make rules` found no violation in the five cells, and `signoff run
signoff/vco.toml` ended in SIGNOFF PASS: rebuilt (18 views), drc, lvs and
pex passed for the five cells, every row was met on the extracted core at its
corners, and all seven faults were caught. The lock check was not
applicable, because the clone has no lock folder beside it. `make
schematic-table` then held every binding row on the schematic but the listed
f_low (10.258 GHz). The figures of section 5 and of the datasheet come from
`signoff run signoff/vco.toml` on commit 9b4b75a and `make schematic-table`
on the same design, and the CI run gave the same rows in both tables. The
commits after 9b4b75a change documents and add one rule test.

| Stage | Time (s) | Share of the plan's 60 minutes |
|---|---|---|
| install | 6 | install and tables, 3 min |
| tables | 27 | install and tables, 3 min |
| build (sizes, spiral model, schematics, netlists, layouts, extraction) | 30 | 4 min |
| check: unit tests | 233 | 2 min |
| check: own layout rules | about 1, timed alone | none planned |
| check: sign-off DRC, LVS, extraction and rebuilt views | 26 | 10 min |
| check: benches at three corners on the extracted core, with 20 mismatch samples at tt and 20 at ff_cold | 256 | 20 min |
| check: faults | 233 | 15 min |
| check: schematic table, every bench at three corners on the schematic with the mismatch samples | 188 | none planned |

The check stage took 915 s in all, so the schematic table is a fifth of it
and of the whole run. The whole run took 68.3 min of user CPU time, so CI
needs about 35 min on the two-core machine of the plan if both cores are
kept busy. The unit tests now exceed their
planned share, because the extraction tests build and extract the core. On
the extracted netlist a transient runs about four times slower than on the
schematic (doc/vco_core.md, section 11), and the pushing and noise benches
take 190 s to 250 s a corner, the longest of the benches.

The studies below run outside CI. Each writes its report under build/, and
its figures are given in the datasheet or the design review with the run
that made them.

| Command | Time | Report | Figures |
|---|---|---|---|
| `make mc` | 5 min on two workers, commit 3f5b7ce | build/mc/report.md | 60 mismatch samples of startup and negr at tt, 20 startup samples at ff_cold (doc/vco_core.md, section 9) |
| `make crossings` | 15 s on two workers, commit 3f5b7ce | build/crossings/report.md | startup and negr at the four corner crossings of signoff/crossings.toml (doc/vco_core.md, section 10) |
| `make noise` | 11 min on three workers, commit ab051ce | build/noise/report.md | transient-noise cross-check of the noise bench at tt (doc/vco_core.md, section 7.1) |
| `make varactor-cv` | a few seconds | build/bench/varactor_cv.txt | one varactor half over VTUNE at tt (doc/design_review.rst, section 3) |

`make mc` and `make crossings` exit non-zero when a binding row is missed,
after writing their reports. The mismatch and crossing studies ran on the
schematic of commit 3f5b7ce, and the noise cross-check on the schematic of
commit ab051ce. The varactor study sweeps one varactor half in the
cell's connection and in a direct tie, and measures the cell's value at both
ends a second way, as the charge taken by a small gate step.
tests/test_varactor_cv.py runs it with the unit tests.

## 7. Known issues

The miss below is not reported by `signoff run signoff/vco.toml`. It stands
under the name that the flow which reported it gives it, and it is not in
signoff/pending.

| Name | Case | Figure |
|---|---|---|
| vco:lvs:vco_core | The spiral's metal runs from LA through LC to LB, so an extraction that reads the inductor3 PCell as wiring puts OUTP, OUTN and VDD on one net. That net ties every n-well of the core, and LVS on such an extraction reports the three ports shorted through each well. The kit's Magic technology lists no inductor device and keeps the IND marker as a comment layer, so Magic reads the spiral this way (datasheet, section 15), and no layout of a centre-tapped spiral passes there. The wells were counted and placed in build/gds/vco_core.gds of commit 9b4b75a by a KLayout connectivity run outside the project. | Three ports on one net at 7 n-wells, the PMOS mirror well of vco_bias at (-17.28, -202.63) um and the six varactor section wells at y = -37.94 um. The sign-off's LVS of vco_core, in which the kit's KLayout deck extracts the spiral as an inductor3 device, matches 53 devices and 6 ports. |

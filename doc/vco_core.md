# vco_core datasheet

## 1. Design

vco_core is an X-band LC VCO core on IHP SG13G2 with 1.2 V sg13_lv devices.
An NMOS cross-coupled pair (vco_pair) drives a two-turn inductor3 spiral whose
centre tap is on VDD. The pair's sources meet at a long-channel tail device
(vco_tail), which mirrors the reference current that enters at IBIAS by a
ratio of 20. Each tank node carries three inversion-mode sg13_lv_pmos
varactor sections (vco_varactor), each AC-coupled through cap_cmim and biased
through rppd from its tap of the gate-bias network (vco_bias). A fixed
cap_cmim across the tank sets the coarse centre frequency.

The sizes are written by `python3 -m chainsizer size design/vco.yaml` into
design/vco_sizes.json (doc/sizing.md), and `python3 -m chainsizer schematic`
writes them into the schematics and symbols under xschem/. No schematic is
edited by hand, and no ideal element is placed in the core. The kit's
inductor3 symbol is used with the project's subcircuit models/inductor3.spice
(doc/spiral_model.md). Its instance carries its own netlist format without
m, because an m on the project's own subcircuit can be dropped by ngspice.

The core is laid out whole (section 14) from klayout.db scripts that read the
same sizes, and every row of the specification is signed off on the
project's own R and C extraction of that layout (section 15). The sizing
tool reads the capacitance and series resistance that the extraction puts on
each tank node and on each varactor gate, so the sizes below are those of
the drawn core.

## 2. Ports

The ports of the core are listed in the following table, in the order of its
subcircuit.

| Port  | Direction | Function |
|-------|-----------|----------|
| VDD   | supply    | 1.2 V nominal, 1.08 V to 1.32 V, centre tap of the spiral and the varactors' n-well |
| VSS   | supply    | ground and substrate |
| OUTP  | output    | tank node, positive |
| OUTN  | output    | tank node, negative |
| VTUNE | input     | tuning voltage, 0 V to VDD, frequency falling as it rises |
| IBIAS | input     | 52.0 uA reference current into the diode-connected mirror device, supplied from VDD |

## 3. Devices

The devices below are those of design/vco_sizes.json at commit 908695a.
Widths are totals over the fingers.

| Block | Device | Size |
|---|---|---|
| Spiral | inductor3 | w 10 um, s 5 um, d 190 um, two turns (1.779 nH, Q 18.7 at tt, 13.3 at ss_hot, 26.8 at ff_cold) |
| vco_pair | M1, M2 | sg13_lv_nmos, w 28.8 um, l 0.13 um, ng 8, and one dummy finger at each end |
| vco_tail | M1 (tail) | sg13_lv_nmos, w 114 um, l 1 um, ng 40 |
| vco_tail | M2 (reference) | sg13_lv_nmos, w 5.7 um, l 1 um, ng 2 |
| vco_varactor | M1, six per core | sg13_lv_pmos, w 17.55 um, l 0.3 um, ng 9 |
| Coupling | CC1 to CC3, each node | cap_cmim 18.31 um, 17.93 um and 16.42 um a side (506 fF, 485 fF and 407 fF at tt) |
| Gate resistors | RG1 to RG3, each node | rppd, w 0.5 um, l 14.32 um (7.5 kohm) |
| Fixed capacitor | CF | cap_cmim 2.17 um a side (7.4 fF at tt) |
| vco_bias | string and mirror | section 4 |

The spiral was chosen among the two-turn geometries of w 5 um to 10 um and d
170 um to 190 um, which passed the kit's DRC and LVS. The widest line gave the
most start-up margin (alpha 1.050 times its requirement over the corners,
against 1.036 for d 180 um), because most of the tank's loss at ss_hot is the
spiral's.

## 4. Gate bias

The varactor sections are biased at 0.44 V, 0.6 V and 0.76 V, so that the
step of each section's capacitance, where VTUNE rises a threshold above its
gate, falls at a different point of the tuning range. The lowest bias is set
by the gate oxide of its section, whose n-well sits on VDD (section 5.1). The
biases are taps 11, 15 and 19 of a string of 19 equal rppd units (w 0.5 um,
l 622.5 um, 320 kohm) from a 0.125 uA current. That current is copied from
IBIAS by an NMOS (w 0.66 um, l 1 um, scaled from the drawn reference) into a
PMOS mirror of ratio 48 (w 48 um and 1 um, l 1 um), so the taps follow IBIAS
and the resistors but not VDD. Each tap is bypassed to VSS by one cap_cmim
square, 49.06 um on VG1, 42 um on VG2 and 37.32 um on VG3. The branches draw
6.1 uA from VDD at tt.

The string current, the gate resistors and the bypass pole are set by the
noise of the network at 1 MHz, which frequency-modulates the tank through
each gate's tuning gain (section 7). The 7.5 kohm gate resistors load the
tank.

The taps and the poles of their bypass are listed in the following table.
They come from operating-point and AC runs (a 1 A probe at each tap) of the
netlisted vco_bias with vco_tail of commit 908695a at the three corners, in
the connection of the decks of tests/test_schematic.py, run once outside the
tests. The tests hold the tt taps within 3 % of their targets and the tt
poles within 5 % of a nodal calculation of the string.

| Tap | Target (V) | tt (V) | ss_hot (V) | ff_cold (V) | Pole at tt (kHz) | Pole at ss_hot (kHz) | Pole at ff_cold (kHz) |
|---|---|---|---|---|---|---|---|
| VG1 | 0.44 | 0.436 | 0.461 | 0.430 | 4.8 | 4.0 | 6.0 |
| VG2 | 0.60 | 0.594 | 0.629 | 0.586 | 4.6 | 3.8 | 5.8 |
| VG3 | 0.76 | 0.753 | 0.796 | 0.743 | 4.8 | 4.0 | 5.9 |

## 5. Specification

Every row of the specification is held by `signoff run signoff/vco.toml` on
the project's extraction of the laid-out core (section 15) at each corner.
The extracted figures below come from that run on commit 9b4b75a
(build/signoff/vco/spec/values.csv). The schematic figures come from `make
schematic-table` on the same design, which runs `signoff sim
signoff/vco.toml startup tuning negr pushing noise --schematic` on the
netlisted schematic at the same corners and writes
build/schematic_table/table.md. The least or greatest value over tune 0,
0.5 and 1 is given where the row is held at those points.

| Row | Limit | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|---|
| alpha, least | at least 2 | 3.22 | 3.82 | 2.33 | 2.84 | 4.35 | 5.10 |
| power, greatest (mW) | at most 1.8 | 1.383 | 1.383 | 1.195 | 1.195 | 1.592 | 1.588 |
| f_low (GHz) | at most 9.5 | 9.350 | 10.258 (missed) | | | | |
| f_high (GHz) | at least 10.5 | 10.767 | 12.33 | | | | |
| span (GHz) | at least 0.8 | 1.417 | 2.071 | 1.156 | 1.728 | 1.583 | 2.264 |
| amplitude, least (V) | at least 0.4 | 0.902 | 0.960 | 0.757 | 0.824 | 1.044 | 1.124 |
| prediction (%) | at most 8 | 0.06 | 1.40 | 0.74 | 0.32 | 0.68 | 2.42 |
| alpha_prediction (%) | at most 25 | 1.50 | 0.92 | 1.48 | 1.23 | 1.58 | 0.49 |
| tuning_monotonic | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |

Under mismatch, 20 samples with fixed seeds gave on the extracted core alpha
from 3.79 to 3.93 and amplitude from 1.010 V to 1.048 V at tt, and power from
1.548 mW to 1.627 mW at ff_cold, tune 0.5 (the own row power_mismatch). On the
schematic the same samples gave alpha down to 4.82, amplitude down to 1.070 V
and power up to 1.635 mW.

The tuning window is placed on the extracted tank node, because the sign-off
judges the extracted netlist. The schematic carries none of the layout's
capacitance (about 36 fF on each node and 10 fF on each varactor gate), so
it runs 10 % to 15 % higher, and its f_low of 10.258 GHz misses 9.5 GHz at
tt. The tool predicts the schematic without the parasitics, so the
prediction rows are met on both netlists. `make check` runs the schematic
table in CI. It fails on any missed binding row except f_low, which
signoff/pending lists as chainsizer:schematic_table:f_low with its best
figure. Holding f_low on the schematic and f_high on the extraction together
needs a tuning ratio of about 1.53 on the schematic against 1.42 on the
extraction (chainsizer VCO design review, section 10, case 2), and no such
sizing was tried here.

The stretch rows, which gate nothing, are listed in the following table from
the extracted run.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| phase_noise, Leeson at tune 0.5 (dBc/Hz) | at most -100 | -107.05 | -104.76 | -108.86 |
| fom, tune 0.5 (dBc/Hz) | at most -188.95 | -186.14 | -184.62 | -187.12 |
| pushing, VTUNE held at 0.6 V (MHz/V) | at most 150 | 262 | 326 | 237 |
| device_voltage, greatest with the taps settled (V) | at most 1.5 | 1.267 | 1.249 | 1.430 |
| phase_noise_bias, worse of two points (dBc/Hz) | at most -100 | -102.13 | -101.00 | -103.39 |

The FOM row is missed at every corner, because the noise factor of the tank
at its operating point is well above the Leeson assumption (section 7). The
pushing row is missed because the varactors' n-wells sit on VDD, so the body
effect moves their capacitance with the supply. On the schematic, which
lacks the layout's capacitance on the varactor gates, device_voltage reaches
1.503 V at ff_cold and phase_noise_bias -99.1 dBc/Hz at tt, so both stretch
rows are missed there.

The device_voltage row takes the largest magnitude over the whole start-up
run of every transistor's drain-source and gate-source voltage, the pair's
gate-drain voltage and each varactor section's gate-to-well voltage (the
probes of section 11). On the extracted core the largest is 1.430 V at
ff_cold, tune 0, on the gate-to-well voltage of the section on the 0.44 V tap
(probe vs_var1n_gw), and over the 20 mismatch samples at ff_cold, tune 0.5,
it reaches 1.451 V. At tt and ss_hot the largest is the gate-source voltage
of the section on the 0.76 V tap at tune 0 (vs_var3n_gs). The pair's
drain-source and gate-drain voltages stay below 1.18 V at every corner. The
tank node itself peaks at 1.90 V against VSS at ff_cold, tune 0 (1.74 V at tt
and 1.55 V at ss_hot), which falls on the pair's drain junction and not on
an oxide, so it is outside the row.

The startup bench starts from the settled operating point. After power-up,
or when IBIAS is applied with VDD up, the core reaches full swing while the
gate-bias taps are still rising from 0 V, and device_voltage fails at
ff_cold and tt until the taps have settled. Until then the frequency also
lies below the tuning table of section 6.

### 5.1 Device stress

The n-wells of the varactors sit on VDD, so the gate oxide of a section sees
VDD less its tap plus the swing that its coupling cap passes to the gate.
With the taps at 0.1 V, 0.3 V and 0.5 V (commit 36af40e) this reached
1.786 V at ff_cold, tune 0, on the section on the lowest tap. At tune 0 the
highest tap bounds the other side, because its gate-source voltage is the
tap plus the same swing. With about 0.57 V of coupled swing at ff_cold, the
lowest tap must be at least 0.39 V and the highest at most about 0.93 V. A
lower coupling ratio alone was estimated with the tool's model to leave about
1.7 V, because the tool widens the varactor to keep the span, and was not
simulated.

Two designs were tried on the extracted core with `signoff sim
signoff/vco.toml startup tuning negr` at the three corners. Their figures
are listed in the following table, from the vco_core device-stress study
(section 4) and, for the first design, the sign-off run.

| Design | Commit | device_voltage, ff_cold (V) | alpha, least | power, greatest (mW) | span, least (GHz) |
|---|---|---|---|---|---|
| taps 0.1 V, 0.3 V, 0.5 V, 1.56 mW | 36af40e | 1.786 | 2.40 | 1.712 | 1.309 |
| taps 0.44 V, 0.6 V, 0.76 V, 1.56 mW | 1c4a24c | 1.458 | 2.40 | 1.707 | 1.149 |
| taps 0.44 V, 0.6 V, 0.76 V, 1.45 mW | 49918d5 | 1.430 | 2.33 | 1.592 | 1.156 |

The last design is the one signed off. It keeps 70 mV below the row on the
extracted core once the taps have settled and trades 0.06 of alpha at
ss_hot for 0.12 mW of power margin at ff_cold. The raised taps move the last
section's step towards the top of VTUNE, which cuts the span at ss_hot
(section 6).

The figures of sections 6 to 8 come from the same sign-off run, except the
transient-noise cross-check of section 7.1, which runs on the schematic.
Sections 7.1, 9, 10 and 13 name the run of each of their figures.

## 6. Tuning

The tuning bench runs the core at nine points of VTUNE from 0 V to VDD. The
figures below come from the extracted core in the sign-off run of commit
9b4b75a. The curves of the same run are plotted in doc/vco_tuning.svg, which
doc/tuning_plot.py writes from the run's figures, and listed in the following
table.

| VTUNE / VDD | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) |
|---|---|---|---|
| 0     | 10.767 | 10.858 | 10.625 |
| 0.125 | 10.743 | 10.839 | 10.595 |
| 0.25  | 10.718 | 10.820 | 10.565 |
| 0.375 | 10.684 | 10.799 | 10.495 |
| 0.5   | 10.583 | 10.750 | 10.322 |
| 0.625 | 10.380 | 10.627 | 10.033 |
| 0.75  | 10.069 | 10.405 | 9.657 |
| 0.875 | 9.680 | 10.074 | 9.283 |
| 1     | 9.350 | 9.703 | 9.041 |

The peak tuning gain is 2.59 GHz/V at tt, 2.75 GHz/V at ss_hot and
2.28 GHz/V at ff_cold, between adjacent points. At ss_hot VTUNE reaches only
1.08 V, and the step of the section on the 0.76 V tap (0.796 V at that
corner) is not complete at the top of the range, so the curve still falls at
its peak gain there. The span is 1.156 GHz at that corner.

![Tuning curves](vco_tuning.svg)

## 7. Phase noise

The noise bench estimates the phase noise at 1 MHz offset in two parts, at
mid tuning (tune 0.5) and at the middle of the corner's steepest tuning
segment. The tank's part follows Leeson (eq. 8 of the X-band paper). The
noise current density S_i across the tank comes from a .noise run at the
operating point, referred to the differential kick source, and is taken at
the oscillation frequency. The tank's capacitance and Q come from the slope
of its admittance at the small-signal resonance, with the loss read with
IBIAS off, and the noise factor is S_i / (4kT G). The signal power is that of
the simulated differential amplitude in the tank's loss. No flicker corner is
applied.

The second part is the frequency modulation of the tank by the noise of the
gate-bias network. Each section's gate gain K_i is measured by transients in
which a 1 uA current is fed into both gates of one section and drawn from its
tap, so that only those two gates move. The covariance of the gate voltages
at 1 MHz comes from .noise runs of the section sums and their pairwise sums,
and the density S_f = sum K_i K_j M_ij gives L = S_f / (2 fm^2).

The figures of the sign-off run named in section 5 are listed in the
following table.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Leeson at tune 0.5 (dBc/Hz) | -107.05 | -104.76 | -108.86 |
| Leeson at the steepest point (dBc/Hz) | -105.45 | -102.92 | -107.72 |
| Bias FM at tune 0.5 (dBc/Hz) | -110.79 | -113.30 | -109.66 |
| Bias FM at the steepest point (dBc/Hz) | -102.13 | -101.00 | -103.39 |
| Sum of both, worse point (dBc/Hz) | -100.47 | -98.84 | -102.03 |
| Steepest point (tune) | 0.8125 | 0.9375 | 0.6875 |
| Noise factor, tune 0.5 | 4.74 | 3.72 | 5.77 |
| Tank Q, tune 0.5 | 12.7 | 10.3 | 15.2 |
| Tank capacitance, differential (fF) | 124.9 | 122.9 | 127.2 |
| S_i at the carrier (A^2/Hz) | 5.18e-23 | 6.60e-23 | 4.11e-23 |
| Gate gains at tune 0.5, sections 1 to 3 (GHz/V a gate) | 0.28, 0.10, 0.00 | 0.18, 0.01, -0.01 | 0.32, 0.22, 0.04 |
| Gate gains at the steepest point, sections 1 to 3 (GHz/V a gate) | 0.44, 0.39, 0.29 | 0.40, 0.44, 0.32 | 0.40, 0.33, 0.25 |

With the raised taps most of the sections sit below their step at tune 0.5,
so the bias FM there is small, and the steepest point lies high in the
range, where all three gates move the tank. At ss_hot the sum of both parts
at that point is -98.84 dBc/Hz, which no row holds (the phase_noise row takes
the Leeson part, the phase_noise_bias row the bias FM).

The figures of merit of the core at tune 0.5 are given beside the X-band
paper's own in the following table. FOM_T takes the tuning range of the noise
bench's grid over the oscillation frequency at tune 0.5, as the paper does.

| Figure | X-band paper | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| FOM (dBc/Hz) | -188.95 | -186.14 | -184.62 | -187.12 |
| FTR (%) | 12.0 | 13.4 | 10.8 | 15.3 |
| FOM_T (dBc/Hz) | -190.5 | -188.68 | -185.24 | -190.84 |

Before the gate-bias network was resized, the bias FM was -97.48 dBc/Hz at tt
and -95.66 dBc/Hz at ss_hot at the steepest point, with 20 kohm gate
resistors, a 1 uA string and a 100 kHz bypass target. At 1 MHz the PMOS
mirror output then carried about 40 % of the FM density and the gate
resistors about half. The lower string current cuts the mirror's noise and,
with the same bypass capacitors, puts the taps' poles eight times lower. The
gate resistors set the remaining floor, and their loading took alpha at
ss_hot, tune 1 from 2.78 to 2.61 and the tank Q at tt from 16.0 to 13.4
(doc/design_review.rst, section 7).

The transient-noise cross-check is given in section 7.1.

### 7.1 Transient-noise cross-check

`make noise` runs outside CI and cross-checks the noise bench at tt, tune
0.5. It runs the noise bench, sizes noise currents from .noise densities at
the operating point, and simulates the core for 1.06 us in 2 ps steps with
those currents in place of the core's own noise. A current between OUTP and
OUTN carries the tank's density S_i, a current across each rppd resistor of
the bias network carries 4kT/R, and a current into the top tap carries the
mirror devices' noise at 1 MHz. The phase noise at 1 MHz is read from the
excess phase of the rising zero crossings (chainsizer/phase.py), with a
cubic trend removed because the taps are still settling, and the bins from
about 3 MHz to 10 MHz are scaled to 1 MHz at -20 dB/decade. Four seeds are
averaged. The figures of its run on the schematic of commit ab051ce are
listed in the following table (build/noise/report.md, 11.0 min on three
workers).

| Figure | Value |
|---|---|
| Transient, mean of seeds 1 to 4 (dBc/Hz) | -99.77 |
| Seeds 1 to 4 (dBc/Hz) | -97.80, -101.62, -100.24, -100.33 |
| Leeson plus bias FM of the noise bench at tune 0.5 (dBc/Hz) | -102.66 |
| Transient less the bench (dB) | +2.90 |
| Simulator's own floor, every source at zero (dBc/Hz) | -121.1 |
| Seed 1 at ten times the densities, less at one time (dB) | +0.44 |
| Slope over the fitted bins (dB/decade) | -27.4 |

The transient lies 2.9 dB above the bench, inside the 3.8 dB between its
best and worst seed. At the sizes of commit 48d9970 the same run gave
+1.53 dB and a slope of -16.5 dB/decade. The slope now falls faster than the
-20 dB/decade of white FM, and the cause was not studied. The sources are
stationary and sized at the operating point, so the cross-check tests the
Leeson arithmetic and the gate gains of the bias FM, not the noise factor of
the oscillating pair. The sources are trrandom currents, not trnoise,
because ngspice 45 seeds trnoise from its process and no seed option repeats
it. The run uses reltol 1e-4, because at the default of 1e-3 the simulator's
own phase wander reaches about -104 dBc/Hz at 1 MHz.

![Phase noise spectrum](vco_noise_spectrum.svg)

## 8. Supply pushing

The pushing bench steps VDD by 50 mV each way about the corner's supply and
measures the frequency over the last 10 ns of each 25 ns transient. VTUNE is
held at 0.6 V (half the nominal supply) for the row, held at the middle of
the corner's steepest grid segment, and once made to follow the supply
(VTUNE = 0.5 VDD) to show how much the tuning input itself adds. The
figures of the sign-off run named in section 5 are listed in the following
table. With VTUNE held at 0.6 V the frequency rises with the supply at every
corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VTUNE held at 0.6 V (MHz/V) | 262 | 326 | 237 |
| VTUNE held at the steepest point (MHz/V) | 721 | 899 | 549 |
| VTUNE following the supply (MHz/V) | 240 | 27 | 408 |
| Steepest point, VTUNE (V) | 0.975 | 1.013 | 0.908 |
| Tuning gain there (GHz/V) | 2.59 | 2.75 | 2.28 |

The n-wells of the varactors are tied to VDD, so a supply step changes their
body bias and moves the capacitance at a fixed VTUNE. A well that follows
VTUNE or a filtered bias would remove that term (doc/design_review.rst,
section 7).

## 9. Mismatch

The rows alpha_mismatch and amplitude_mismatch run 20 samples with fixed
seeds at tt in CI, on the negr bench and on the startup bench at tune 0.5
without any shortening (a 30 ns transient in 2 ps steps). `make mc` runs 60
samples of both benches at tt and 20 startup samples at ff_cold outside CI,
on the schematic, and writes build/mc/report.md with a histogram of each
row. The histograms of its run on commit 3f5b7ce are doc/vco_mc_alpha.svg,
doc/vco_mc_amplitude.svg and doc/vco_mc_power.svg, written by
chainsizer/report.py. The figures of that run are listed in the following
table, with the margin of the worst sample to the limit and the standard
deviation over the samples.

| Row | Corner | Samples | Worst sample | Margin | Mean | Sigma |
|---|---|---|---|---|---|---|
| alpha_mismatch (at least 2) | tt | 60 | 4.772 (sample 29) | 2.772 | 4.867 | 0.049 |
| amplitude_mismatch (at least 0.4 V) | tt | 60 | 1.065 V (sample 37) | 0.665 V | 1.099 V | 0.016 V |
| power_mismatch (at most 1.8 mW) | ff_cold | 20 | 1.635 mW (sample 4) | 0.165 mW | 1.588 mW | 0.019 mW |

Every sample holds its row. At the sizes of commit 48d9970, before the
layout, power under mismatch at ff_cold had missed the limit in one sample
of twenty (1.847 mW), and the design power was lowered since. The same
samples at ff_cold gave a device stress of 1.413 V to 1.537 V on the
schematic, which lacks the layout's capacitance on the varactor gates. On
the extracted core the 20 sign-off samples at ff_cold reach 1.451 V
(section 5).

![alpha under mismatch](vco_mc_alpha.svg)

![Amplitude under mismatch](vco_mc_amplitude.svg)

![Power under mismatch at ff_cold](vco_mc_power.svg)

## 10. Corner crossings

The startup bench at tune 0.5 and the negr bench were run once on the
schematic at the crossings that the specification's ranges allow, outside
CI, by `make crossings` on commit 3f5b7ce (signoff/crossings.toml, report in
build/crossings/report.md). Each crossing is listed in the following table
with its figures.

| Crossing | Process | VDD (V) | Temp (C) | Passives | tm2_scale | Power (mW) | Amplitude (V) | alpha | v_stress_v (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | wcs | 1.318 | 1.177 | 1.168 | 5.29 | 1.259 |
| ff_hot_low | ff | 1.08 | 125 | bcs | 0.682 | 1.231 | 0.983 | 4.38 | 1.118 |
| ss_bcs | ss | 1.08 | 125 | bcs | 0.682 | 1.189 | 1.067 | 4.27 | 1.219 |
| ff_wcs | ff | 1.32 | -40 | wcs | 1.318 | 1.588 | 1.134 | 5.44 | 1.360 |

Every binding row that these benches print (power at most 1.8 mW, amplitude
at least 0.4 V, alpha at least 2) holds at every crossing. The tool's
prediction covers only the specification's corners, so the negr bench's post
script stops with "no corner" at the crossings and alpha_prediction is not
measured there. The report takes alpha from the negr bench's records with
the measurement code of the sign-off's post script.

## 11. Testbenches

Each testbench is an xschem schematic, written with the core by
`python3 -m chainsizer schematic`, that netlists to a plain ngspice deck.
Every bench feeds the core from {vdd}, sets VTUNE from its tuning parameter,
draws IBIAS from VDD so that the reference branch counts in power, and loads
each output with 15 fF. Its post script, `python3 -m chainsizer measure BENCH`,
reads the files the deck wrote and, for tuning and negr, calls the tool's
prediction for the corner. The benches are listed in the following table,
with the time of one run on the schematic at each corner, measured with
`signoff sim signoff/vco.toml BENCH --schematic --samples 0` on an 8-core
machine (one ngspice thread, the sign-off's own start included).

| Bench | Analysis | Figures | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|---|---|
| startup | transient of 30 ns in 2 ps steps after a 20 uA, 100 ps current kick | power_mw, vdiff_pk_v, t_start_ns, f_osc_ghz, v_stress_v | 5.9 | 7.8 | 6.3 |
| tuning | nine transients of 25 ns in 2 ps steps | f_min_ghz, f_max_ghz, span_ghz, f_centre_ghz, slope_reversals, kvco_peak_ghz_per_v, f0_error_pct | 35.3 | 33.1 | 32.2 |
| negr | AC from 6 GHz to 14 GHz, 401 points, with IBIAS on and off | alpha, alpha_error_pct, f_res_ghz, g_tank_ms, g_pair_ms | 1.5 | 1.5 | 1.6 |
| pushing | the nine-point grid, then six transients of 25 ns with VDD stepped by 50 mV | mhz_per_v, mhz_per_v_steep, mhz_per_v_following, steep_tune, kvco_steep_ghz_per_v | about 100 | about 100 | about 100 |
| noise | the nine-point grid, then at two points an AC pair, .noise of the tank and of the six gate sums, and four transients of 25 ns | pn_1mhz_dbc, fom_dbc, pn_bias_1mhz_dbc, pn_total_1mhz_dbc, noise_factor, tank_q, fom_t_dbc | 130 | 134 | 127 |

The startup, tuning and negr times were measured at commit 7a85987. The
pushing time is a third of the 5.1 min of CPU time that its three corners
took in one `signoff sim` run, and the noise times are those of one such run.

On the extracted netlist of commit 57b4e67 the same runs take the times in
the following table, from `signoff sim signoff/vco.toml startup tuning negr
pushing noise --corner tt,ss_hot,ff_cold --samples 0 -j 3` on the 8-core
machine while other simulations held its load near 7. Each time runs from
the deck's start to the end of its post script. The extracted netlist holds
the same transistors with ng as the schematic, and its 576 resistors and 269
capacitors make a transient about four times slower.

| Bench | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|
| startup, each tuning point | 24 to 26 | 24 to 25 | 26 to 27 |
| tuning | 135 | 129 | 136 |
| negr, each tuning point | 4 | 4 | 3 to 4 |
| pushing | 203 | 190 | 199 |
| noise | 239 | 239 | 248 |

Frequency is measured from the rising zero crossings of the differential
output over the last 10 ns. Power is averaged over whole periods of that
window, and the amplitude is half the peak-to-peak differential voltage in
it. The start-up time is the first time the differential output reaches 90 %
of that amplitude. v_stress_v is the largest magnitude over the whole run of
the stress probes, which the following table lists.

| Probe | Voltage |
|---|---|
| vs_pair_ds_p, vs_pair_ds_n | each pair device's drain to the tail node, which is also the other device's gate-source voltage |
| vs_pair_gd | OUTP less OUTN, a pair device's gate-drain voltage |
| vs_tail_ds, vs_tail_gs | the tail node and IBIAS against VSS |
| vs_varNp_gs, vs_varNn_gs | varactor section N's gate less VTUNE on each side |
| vs_varNp_gw, vs_varNn_gw | varactor section N's gate less VDD, its n-well |


The negr bench drives both outputs differentially about VDD and takes the
admittance of one node. The small-signal resonance is where its susceptance
crosses zero. The tank's loss is the conductance at that frequency with
IBIAS off, and alpha is the pair's negative conductance (on less off) over
it. With IBIAS off the gate-bias string is off as well, so the varactor gates
sit at 0 V in the off run. The conductance is still read at the on run's
resonance, where the spiral's loss dominates.

The pushing and noise benches first run the nine-point tuning grid at the
corner's supply and choose the middle of its steepest segment inside the
deck, from ngspice measures over the last 10 ns of each transient. The post
script measures the grid again from its records and fails unless the deck's
segment lies within 2 % of the steepest slope.

## 12. Faults

The faults of the specification that concern this block are listed in the
following table with the result of `signoff run signoff/vco.toml` on commit
9b4b75a. Each is a patch under tests/faults/ that the sign-off
applies to a copy of the project. The size faults are written by
tests/faults/make_size_patches.py and rebuild the schematics, netlists,
layouts and the extraction in the copy, so their rows are simulated on the
patched layout.

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| half_tail_amplitude | tail width halved in design/vco_sizes.json | spec:amplitude | caught: 0.348 V at ss_hot, tune 1 |
| half_tail_alpha | the same patch | spec:alpha | caught: 1.40 at ss_hot, tune 1 |
| cut_varactor | varactor fingers cut to a quarter | spec:span | caught: 0.432 GHz at ss_hot |
| swap_rs_rp | Rs and Rp exchanged in the eq. 6 function | spec:alpha_prediction | caught: 99.75 % at ff_cold |
| open_gate | one cross-coupled gate connection left out of vco_pair's layout | lvs:vco_pair | caught |
| spiral_spacing | the spiral's spacing cut to 1.9 um in design/vco_sizes.json | drc:vco_core | caught: 30 TM2.b errors inside the spiral |
| guard_ring | the pair's substrate ring left out of layout/vco_pair.py | `make rules` says closed ring | caught: closed ring in vco_pair and vco_core, LU.b in vco_pair alone, exit 2 |

## 13. Limits

The tool's eq. 5 puts the top of the tt range above the oscillating core.
In tests/test_prediction_sim.py, with the extracted parasitics as
capacitors, the core oscillates at 10.711 GHz at tune 0 against 10.799 GHz
predicted (+0.82 %), inside the test's 1 % tolerance since the raised taps
(commit cc0bd48). At the taps of commit 57b4e67 the error was +1.05 %, a
listed miss. The sizing keeps 0.3 GHz above the window at tt.

The describing function of the pair over-predicts the amplitude where the
tail leaves saturation. At ff_cold, tune 0, it gives 1.95 V against 1.51 V
simulated at the sizes of commit ba9829e. At tt, tune 1, it agrees within
1.6 %.

The benches read the frequency 15 ns to 25 ns after a kick from the
operating point. The varactor gates rectify part of the tank's swing, and
their bias network carries that charge away through the taps' bypass with
time constants of tens of microseconds, so the frequency of a long transient
still drifts after the benches' window. The noise cross-check of section 7.1
removes that drift before it reads the phase.

The noise bench reads the bias FM at tune 0.5 and at the steepest grid
segment only. Before the resize, a point at tune 0.625 of tt was 0.5 dB
worse than the steepest segment's middle, so the worst point of the curve
can lie between the two that the bench reads.

## 14. Layout

The core is drawn by layout/vco_core.py from own primitives (layout/primitives.py)
and the cell scripts vco_pair, vco_tail, vco_varactor and vco_bias, which all
read design/vco_sizes.json. The spiral is the kit's SG13_dev inductor3 PCell,
placed as an instance with the sizes' w, s, d and turns. Its keep-out box
(IND, 30 um beyond the outer turn, with PWell.block and no-fill layers) holds
no device or ring. Its feeds LA (OUTP), LC (VDD, centre tap) and LB (OUTN)
leave its lower edge 15 um apart, and the tank strip is placed along that
edge, mirrored about the centre line. The OUTN half is drawn as the exact
reflection of the OUTP half.

The blocks of the floorplan are listed in the following table. Coordinates
are in um with the spiral's keep-out above y = 0 and the centre line at
x = 0.

| Block | Placement |
|---|---|
| inductor3 | x -150.0 to 150.0, y -1 to 300.0 |
| TopMetal1 tank bus, each side | below the feeds, y -7 to -3, out to the last coupling cap |
| vco_pair | on the centre line under the feeds, drain rails landed up to TopMetal1 |
| Fixed cap CF | under the pair, top plate on OUTP, bottom plate bridged to OUTN |
| Coupling caps | three a side under the bus, Metal5 bottom plates on the tank node |
| Varactor sections | one under each coupling cap, gate island from the top plate down to the gate bar |
| Gate resistors | beside each section, on its outer side |
| vco_tail | under the fixed cap, its TAIL rail on the centre line |
| Supply and bias lines | VTUNE (TopMetal1), VG1 to VG3 (Metal3), VDD (TopMetal2, from the centre tap), VSS and IBIAS (Metal3) |
| vco_bias | below the lines, 314.3 um by 109.1 um, taps up on Metal4 |

The cell is 314.3 um wide and 511.4 um tall (160,756 um2, the sign-off's
vco_core.area_um2), of which the spiral's keep-out takes 301 um and the bias
cell's bypass caps most of the rest. Every port and every probed inner net
(TAIL, G1P to G3N, VG1 to VG3) is labelled on metal in the top cell, and
OUTP, OUTN and VDD are labelled on the feed metal where the routes meet the
spiral's pins.

![vco_core layout](vco_core_layout.png)

The picture is written by doc/layout_picture.py from build/gds/vco_core.gds
(`python3 doc/layout_picture.py build/gds/vco_core.gds doc/vco_core_layout.png`),
with the spiral's keep-out and fill markers hidden.

The cells pass the kit's DRC deck and LVS in `signoff run
signoff/vco.toml`. For vco_core the sign-off runs the kit's KLayout LVS
deck, which sees the PCell as an inductor3 device. Magic reads the spiral
as wiring, so LVS on its extraction of the core reports OUTP, OUTN and VDD
shorted (chainsizer README, section 7). The areas reported there
are listed in the following table.

| Cell | Area (um2) | Drawn size (um) |
|---|---|---|
| vco_pair | 91.5 | 11.9 by 7.7 |
| vco_tail | 397.6 | 63.4 by 6.3 |
| vco_varactor | 109.6 | 12.1 by 9.1 |
| vco_bias | 34,289 | 314.3 by 109.1 |
| vco_core | 160,756 | 314.3 by 511.4 |

### 14.1 Own layout rules

Three rules that the sign-off's DRC run does not hold are checked by
layout/rules.py, which `make rules` runs on every GDS that `make layout`
writes and `make check` runs in CI. It prints one line for each violation
and exits non-zero on any, and on a missing or unreadable GDS or one without
Activ. The values are those of the SG13G2 Layout Rules, listed in the
following table.

| Rule | Section of the layout rules | Check |
|---|---|---|
| LU.b | 7.2.2, substrate and n-well ties | every part of N+ Activ in PWell at most 20 um from a pSD tie in PWell |
| M1.e, M1.f | 5.16, Metal1 | 0.22 um beside a line wider than 0.3 um over a run above 1 um, 0.60 um beside one wider than 10 um over a run above 10 um |
| Mn.e, Mn.f | 5.17, Metal2 to Metal5 | 0.24 um beside a line wider than 0.39 um over a run above 1 um, 0.60 um beside one wider than 10 um over a run above 10 um |
| TM2.bR | 5.25, TopMetal2 | 5 um beside a line wider than 5 um over a run above 50 um, the wide line taken outside the IND marker only |
| closed ring | (own) | every placed vco_pair inside the hole of one closed substrate-tie ring |

The spacing rules are measured on the outline of the merged metal, so a
notch inside one shape counts as a space beside its wide sides, where the
kit's deck measures between separate shapes only. In vco_pair the gate
stubs of neighbouring units of one device are wide lines on drains 1.02 um
apart, so they are drawn 0.78 um wide to leave the Mn.e space of 0.24 um
between them.

The ring check stands beside LU.b because the tail's ring lies close enough
to keep every finger of the pair within 20 um of a tie once the pair's own
ring is gone. On commit 9b4b75a every cell of `make layout` has no violation
and the pair in vco_pair and in vco_core sits in a closed ring.

## 15. Extraction

Magic would read the spiral as metal that shorts OUTP, OUTN and VDD, so the
core is extracted by the project's own flow (extract/pex.py, `make
extraction`). It writes a copy of the top cell without the spiral, whose cut
routes keep the labels OUTP, OUTN and VDD at the spiral's pins, extracts its
resistance and capacitance with Magic and the kit's tech, and writes
build/pex/vco_core.spice with the inductor3 instance appended with the drawn
parameters read from the PCell. The spiral's own capacitance stays inside the
project's inductor3 model, so it is counted once. Parallel fingers of one
device are merged into one instance with ng, and resistors under 1 ohm off
the tank nets are shorted. extract/README.md gives the method and the
corrections made to Magic's output. On commit 9b4b75a the netlist holds 34
devices (166 fingers merged), 646 resistors and 264 capacitors on 321 nodes.

The tank figures below come from `python3 extract/tank.py
build/pex/vco_core.spice --split` on that netlist (tt, tune 0.5, 10 GHz),
beside the figures that design/vco.yaml gives the sizing tool. The node's
own capacitance counts its coupling to every AC-ground net and twice its
coupling to the other tank node. The coupling parasitic lies in parallel with
a coupling cap, and the gate-node capacitance in parallel with its varactor
section behind that cap.

| Figure | OUTP | OUTN | Sizes |
|---|---|---|---|
| Node's own capacitance (fF) | 35.6 | 36.3 | 36.4 |
| Coupling parasitic, sections 1, 2, 3 (fF) | 4.4, 3.8, 3.3 | 4.4, 3.8, 3.3 | 4.4, 3.8, 3.3 |
| Gate-node capacitance, sections 1, 2, 3 (fF) | 10.3, 10.6, 10.4 | 10.3, 10.6, 10.4 | 10.3, 10.6, 10.4 |
| Series resistance at tune 0.5 (ohm) | 0.238 | 0.236 | 0.231 |

The series resistance is the resistance that, in series with the node's whole
capacitance, gives the loss of the extracted network at 10 GHz. It is
0.238 ohm on OUTP, over the plan's budget of 0.2 ohm a node, and the sizes
carry 0.231 ohm, read on the extraction of commit 49918d5 before the last
re-size, so the tool's loss is 3 % optimistic. On the netlist of commit
57b4e67 a second method, an AC run of the whole core, gave 0.148 ohm at tune
0.5, 0.206 ohm at tune 0 and 0.126 ohm at tune 1 (OUTP, the same command with
--tune), against 0.178 ohm by the first, and it was not rerun here.

Three limits of the extraction are known. Magic's rppd body capacitance is
also in the kit's rppd model, so about 780 fF are counted twice on the bias
string and the gate resistors. They are kept because the sign-off holds the
netlist to at least half of Magic's capacitance. The wiring resistances are
typical values at 27 C and do not follow the corners. Magic leaves the
coupling capacitors on the feed node, where no resistance is in series.

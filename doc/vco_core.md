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

The core is held on the schematic so far. It has no layout of its own yet,
and its cells vco_pair, vco_tail and vco_varactor are laid out and pass the
kit's DRC and LVS at these sizes.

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
| IBIAS | input     | 57.0 uA reference current into the diode-connected mirror device, supplied from VDD |

## 3. Devices

The devices below are those of design/vco_sizes.json at commit 7a85987. Widths
are totals over the fingers.

| Block | Device | Size |
|---|---|---|
| Spiral | inductor3 | w 10 um, s 5 um, d 190 um, two turns (1.779 nH, Q 18.7 at tt, 13.3 at ss_hot, 26.8 at ff_cold) |
| vco_pair | M1, M2 | sg13_lv_nmos, w 31.6 um, l 0.13 um, ng 8, and one dummy finger at each end |
| vco_tail | M1 (tail) | sg13_lv_nmos, w 68 um, l 0.5 um, ng 40 |
| vco_tail | M2 (reference) | sg13_lv_nmos, w 3.4 um, l 0.5 um, ng 2 |
| vco_varactor | M1, six per core | sg13_lv_pmos, w 17.55 um, l 0.3 um, ng 9 |
| Coupling | CC1 to CC3, each node | cap_cmim 18.48 um, 18.44 um and 18.22 um a side (515 fF, 513 fF and 501 fF at tt) |
| Gate resistors | RG1 to RG3, each node | rppd, w 0.5 um, l 38.65 um (20 kohm) |
| Fixed capacitor | CF | cap_cmim 3.68 um a side (20.9 fF at tt) |
| vco_bias | string and mirror | section 4 |

The spiral was chosen among the two-turn geometries of w 5 um to 10 um and d
170 um to 190 um, which passed the kit's DRC and LVS. The widest line gave the
most start-up margin (alpha 1.255 times its requirement over the corners,
against 1.074 for w 7 um), because most of the tank's loss at ss_hot is the
spiral's.

## 4. Gate bias

The varactor sections are biased at 0.1 V, 0.3 V and 0.5 V, so that the step
of each section's capacitance, where VTUNE rises a threshold above its gate,
falls at a different point of the tuning range. The biases are taps of a
string of five equal rppd units (w 0.5 um, l 194.34 um, 100 kohm) from a
1 uA current. That current is copied from IBIAS by an NMOS (w 0.51 um, l 1 um)
into a PMOS mirror of ratio 6 (w 6 um and 1 um, l 1 um), so the taps follow
IBIAS and the resistors but not VDD. Each tap is bypassed to VSS by cap_cmim
squares: three of 59.42 um on the 0.1 V tap, one of 59.42 um on the 0.3 V
tap and one of 46.02 um on the 0.5 V tap. The branches draw 7 uA from VDD.

The taps and the poles of their bypass are listed in the following table.
They come from ngspice runs of the netlisted vco_bias with vco_tail at commit
7a85987, with the decks of tests/test_schematic.py (operating point, and a
1 A AC probe at each tap). The ss_hot column was run once with the same deck
outside the tests. The poles at tt agree within 5 % with a nodal calculation
of the string in that test.

| Tap | Target (V) | tt (V) | ss_hot (V) | ff_cold (V) | Pole at tt (kHz) | Pole at ff_cold (kHz) |
|---|---|---|---|---|---|---|
| VG1 | 0.1 | 0.098 | 0.096 | 0.103 | 62.6 | 78.1 |
| VG2 | 0.3 | 0.295 | 0.288 | 0.310 | 48.8 | 60.9 |
| VG3 | 0.5 | 0.491 | 0.480 | 0.516 | 52.3 | 65.3 |

## 5. Specification on the schematic

The rows of the specification are held on the schematic by `signoff run
signoff/vco.toml`, whose ROW/schematic items simulate the netlisted core at
each corner while it has no layout. The figures below come from the run that
.ci/run started on a clean clone of commit 7a85987
(build/signoff/vco/spec/table.md and values.csv). The least or greatest value
over tune 0, 0.5 and 1 is given where the row is held at those points.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| alpha, least | at least 2 | 4.25 | 2.78 | 6.23 |
| power, greatest (mW) | at most 1.8 | 1.508 | 1.301 | 1.732 |
| f_low (GHz) | at most 9.5 | 9.270 | | |
| f_high (GHz) | at least 10.5 | 11.076 | | |
| span (GHz) | at least 0.8 | 1.805 | 1.771 | 1.804 |
| amplitude, least (V) | at least 0.4 | 1.117 | 0.910 | 1.289 |
| prediction (%) | at most 8 | 1.48 | 2.78 | 0.01 |
| alpha_prediction (%) | at most 25 | 2.35 | 1.01 | 3.86 |
| tuning_monotonic | at most 0 | 0 | 0 | 0 |
| device_voltage, stretch (V) | at most 1.5 | 1.614 | 1.409 | 1.830 |

Under mismatch at tt, 20 samples with fixed seeds gave alpha from 5.27 to
5.59 (at least 2) and amplitude from 1.099 V to 1.167 V (at least 0.4 V).

The device_voltage stretch row is missed at tune 1 of tt and ff_cold. Its
largest figure is the gate-source voltage of the varactor section biased at
0.1 V, where VTUNE is at VDD and the coupled swing adds to the 1.2 V between
source and gate. The pair's drain-source voltage stays at or under 1.52 V.

## 6. Tuning

The tuning bench runs the core at nine points of VTUNE from 0 V to VDD. The
curves of the same run are plotted in doc/vco_tuning.svg, which
doc/tuning_plot.py writes from the run's figures, and listed in the following
table.

| VTUNE / VDD | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) |
|---|---|---|---|
| 0     | 11.076 | 11.248 | 10.870 |
| 0.125 | 10.997 | 11.199 | 10.749 |
| 0.25  | 10.841 | 11.085 | 10.543 |
| 0.375 | 10.604 | 10.890 | 10.264 |
| 0.5   | 10.304 | 10.615 | 9.953 |
| 0.625 | 9.967 | 10.274 | 9.634 |
| 0.75  | 9.643 | 9.925 | 9.354 |
| 0.875 | 9.410 | 9.653 | 9.168 |
| 1     | 9.270 | 9.477 | 9.067 |

The peak tuning gain is 2.24 GHz/V at tt, 2.58 GHz/V at ss_hot and
1.93 GHz/V at ff_cold, between adjacent points.

![Tuning curves](vco_tuning.svg)

## 7. Testbenches

Each testbench is an xschem schematic, written with the core by
`python3 -m chainsizer schematic`, that netlists to a plain ngspice deck.
Every bench feeds the core from {vdd}, sets VTUNE from its tuning parameter,
draws IBIAS from VDD so that the reference branch counts in power, and loads
each output with 15 fF. Its post script, `python3 -m chainsizer measure BENCH`,
reads the files the deck wrote and calls the tool's prediction for the
corner. The benches are listed in the following table, with the time of one
run on the schematic at each corner, measured with `signoff sim
signoff/vco.toml BENCH --schematic --samples 0` on an 8-core machine (one
ngspice thread, the sign-off's own start included).

| Bench | Analysis | Figures | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|---|---|
| startup | transient of 30 ns in 2 ps steps after a 20 uA, 100 ps current kick | power_mw, vdiff_pk_v, t_start_ns, f_osc_ghz, v_stress_v | 5.9 | 7.8 | 6.3 |
| tuning | nine transients of 25 ns in 2 ps steps | f_min_ghz, f_max_ghz, span_ghz, f_centre_ghz, slope_reversals, kvco_peak_ghz_per_v, f0_error_pct | 35.3 | 33.1 | 32.2 |
| negr | AC from 6 GHz to 14 GHz, 401 points, with IBIAS on and off | alpha, alpha_error_pct, f_res_ghz, g_tank_ms, g_pair_ms | 1.5 | 1.5 | 1.6 |

Frequency is measured from the rising zero crossings of the differential
output over the last 10 ns. Power is averaged over whole periods of that
window, and the amplitude is half the peak-to-peak differential voltage in
it. The start-up time is the first time the differential output reaches 90 %
of that amplitude. v_stress_v is the largest drain-source or gate-source
voltage of the pair, the tail and the varactors over the whole run.

The negr bench drives both outputs differentially about VDD and takes the
admittance of one node. The small-signal resonance is where its susceptance
crosses zero. The tank's loss is the conductance at that frequency with
IBIAS off, and alpha is the pair's negative conductance (on less off) over
it. With IBIAS off the gate-bias string is off as well, so the varactor gates
sit at 0 V in the off run. The conductance is still read at the on run's
resonance, where the spiral's loss dominates.

## 8. Faults

The faults of the specification that concern this block are listed in the
following table with the result of the sign-off run on commit 7a85987. Each
is a patch under tests/faults/ that the sign-off applies to a copy of the
project. The size faults are written by tests/faults/make_size_patches.py.

| Fault | Patch | Must fail | Result |
|---|---|---|---|
| half_tail_amplitude | tail width halved in design/vco_sizes.json | spec:amplitude/schematic | not caught: 0.475 V at ss_hot, tune 1, a listed miss |
| half_tail_alpha | the same patch | spec:alpha/schematic | caught |
| cut_varactor | varactor fingers cut to a quarter | spec:span/schematic | caught |
| swap_rs_rp | Rs and Rp exchanged in the eq. 6 function | spec:alpha_prediction/schematic | caught |
| open_gate | one cross-coupled gate connection left out of vco_pair's layout | lvs:vco_pair | caught |

The halved tail still gives 0.475 V of amplitude, because the design's
margin over the 0.4 V limit exceeds a factor of 2 in tail current at ss_hot.
The design is not weakened to catch it, and it stands in signoff/pending as
vco:faults:half_tail_amplitude.

## 9. Limits

The tool's small-signal eq. 5 puts the top of the tt range above the
oscillating core. In tests/test_prediction_sim.py the core with the 20 fF
wiring estimate oscillates at 10.653 GHz at tune 0 against 10.998 GHz
predicted (+3.2 %), a listed miss, while tune 1 agrees within 0.4 %. The
sizing therefore keeps 0.5 GHz above the window at tt. The window is held
with the wiring estimate at its top and without it at its bottom, because
the schematic carries no wiring.

The describing function of the pair over-predicts the amplitude where the
tail leaves saturation. At ff_cold, tune 0, it gives 1.95 V against 1.51 V
simulated. At tt, tune 1, it agrees within 1.6 %.

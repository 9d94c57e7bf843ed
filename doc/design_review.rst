=============================
chainsizer VCO design review
=============================

1. Plan review
==============

The twelve findings below are those of the plan's design review record
(Design review of the chainsizer plan), which reports a review before design
work by reviewers given only the requirements and the plan. That review and
its ngspice checks were read, not repeated here. The table keeps each finding
in the project's terms with the fix taken and the test or run that covers it.
A covering item that is not built yet stands in signoff/pending under the key
given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - With 1.0 nH and 400 ohm differential Rp, alpha 2 at ss_hot needs a pair
       of 250 um to 300 um a device, whose capacitance alone exceeds the tank
       and pulls the oscillation to 8.6 GHz to 9.0 GHz.
     - high
     - Tank raised to about 2 nH differential. Inductance, gm and capacitance
       are solved together, and the flow stops with "no solution" when the
       fixed capacitor falls below the smallest cap_cmim. The sized pair is
       31.6 um a device with a 1.78 nH spiral.
     - tests/test_sizing.py, where the first budget
       (tests/cases/first_budget.yaml) ends in "no solution". tuning and
       negr benches on the schematic (doc/vco_core.md, section 5): tt range
       9.27 GHz to 11.08 GHz, least alpha 2.78 at ss_hot.
   * - 2
     - Eq. 4 and eq. 6 used with differential values give twice the swing
       (0.85 V in place of 0.441 V) and half the gm.
     - high
     - Every function of eqs. 2 to 6 uses the half circuit and states it.
     - tests/test_eq4_switch.py (eq. 4 against an ideal-switch transient,
       within 2 %). The ss_hot gm against the negr bench
       (vco:spec:alpha_prediction).
   * - 3
     - The pair's gds is left out of eq. 6, so alpha reads 1.97 where the
       bench gives 1.76 at ss_hot.
     - medium
     - gds is counted against gm in sizing and prediction, with a stated
       corner margin on alpha (1.05, doc/sizing.md section 3).
     - negr bench at ss_hot and the alpha_prediction row, 1.0 % at ss_hot on
       the schematic (vco:spec:alpha_prediction until the core is laid
       out).
   * - 4
     - Near alpha 2 the pair does not switch fully, so amplitude is 0.38 V
       where (4/pi) I Rp gives 0.62 V.
     - high
     - Amplitude is predicted from the large-signal pair current in the
       tables, net of gds, and sized at ss_hot with margin.
     - startup bench at ss_hot, 0.91 V at tune 1 on the schematic.
       tests/test_predict.py compares the describing function with eq. 4,
       and tests/test_prediction_sim.py with a transient of the netlisted
       core (1.6 % at tt, tune 1).
   * - 5
     - The kit's varactor model has Q of 1,500 to 5,300 at 10 GHz, so a tool
       assuming Q 30 mispredicts alpha by up to 49 %.
     - high
     - The tool uses the loss of the simulated model and keeps the channel
       resistance of a real varactor as a stated margin.
     - tests/test_prediction_sim.py compares alpha against an AC run of the
       netlisted core (3.7 %) and the tank's Q against an AC run of the core
       without its pair (2.0 %), each within 10 %.
   * - 6
     - A varactor tied directly to the tank sees up to 1.97 V across its oxide
       at ff_cold.
     - medium
     - The gate is AC-coupled through cap_cmim. With the connection of
       section 2, case 2, the gate sits at mid-supply and source and drain
       follow VTUNE.
     - startup bench, device_voltage stretch row: the varactors' gate-source
       voltage reaches 1.83 V at ff_cold, tune 1 (section 5).
   * - 7
     - With a 0.13 um mirror the tail current grows to 1.30 mA (1.71 mW) in
       oscillation at ff_cold.
     - medium
     - Tail and reference are drawn at l 0.5 um in vco_tail.
     - startup bench power at ff_cold, 1.73 mW at most on the schematic.
   * - 8
     - Size faults built with ``make schematic layout`` leave the extracted
       netlist stale, so the rows simulate the unpatched design.
     - high
     - Size faults build with ``make schematic netlists layout``. While the
       core has no layout they are held to the rows on the schematic, which
       simulate the netlists written from the patched sizes. The extraction
       joins the build when the core is laid out. The open_gate fault needs
       only ``make layout`` because the sign-off extracts from the GDS it
       judges.
     - open_gate, half_tail_alpha and cut_varactor caught in the sign-off run
       named in the README, section 6. half_tail_amplitude is not caught
       (vco:faults:half_tail_amplitude, section 5).
   * - 9
     - Post scripts calling an installed ``chainsizer`` run the original
       package, never the fault copy's.
     - medium
     - Post scripts call ``python3 -m chainsizer`` from the project's root.
     - swap_rs_rp fault caught in CI (alpha_prediction 99.7 % at tt).
   * - 10
     - The kit deck applies TM2.bR only outside the inductor marker, so a cut
       from 5 um to 4 um stays clean.
     - medium
     - The spiral fault cuts the spacing to 1.9 um, under TopMetal2's 2.0 um.
     - DRC on the fault copy (chainsizer:fault:spiral_spacing) and the own
       rule script (chainsizer:own_rules).
   * - 11
     - One PSP instance a finger makes a 40 ns transient take 63 s, so CI
       overruns 60 minutes on two cores.
     - high
     - Still open. The sign-off's own extraction writes one instance a
       finger (18 for vco_pair in the sign-off run named in the README), so
       the merge with ng has to come from an own extraction given to the
       sign-off, or the bench lengths have to be cut. Stage times are
       printed by .ci/run.
     - Bench times on the extracted core when the benches land
       (chainsizer:schematic_table, vco:spec rows).
   * - 12
     - The pushing bench moved VTUNE with the supply and read 443 MHz/V in
       place of 1,048 MHz/V.
     - low
     - VTUNE is held at half the nominal supply in the pushing bench, and
       the following case is printed beside it.
     - pushing bench: 345 MHz/V held and 862 MHz/V following at tt
       (doc/vco_core.md, section 8).

2. Second review of the plan
============================

Three more cases were raised by reading the plan. Each was checked by the
shortest run that shows it, where a run was possible.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - No bench or sizing step puts a load on OUTP and OUTN. At tt only
       6.4 fF per node can be added before the top of the range falls below
       10.5 GHz, and a buffer input with wiring is 15 fF per node.
     - high
     - Every VCO bench and the tool's capacitance budget carry 15 fF on each
       output, the LO buffer's largest input capacitance. The sizing budget
       holds it (output_ff in design/vco.yaml). The benches are not built
       yet.
     - tuning bench rows (vco:spec:f_high, vco:spec:f_low, vco:spec:span).
       tests/test_sizing.py checks that the load is in the committed node
       capacitance.
   * - 2
     - With source, drain and well near 0.6 V and the gate on VTUNE, the
       capacitance falls to a minimum inside the control range and rises
       again, so the tuning curve folds.
     - high
     - Confirmed by ``make varactor-cv`` at tt (section 3). The varactor
       half is connected in inversion mode: gate VG AC-coupled to the tank
       and biased at mid-supply, source and drain on VTUNE, n-well on VDD.
       Its capacitance then rises monotonically with VTUNE.
     - ``make varactor-cv``. Own row tuning_monotonic fails on any sign
       change of the frequency slope (vco:spec:tuning_monotonic).
   * - 3
     - A 300 kohm mid-supply divider has 75 kohm source resistance and
       35 nV/rtHz, which at 1.08 GHz/V gives about -91 dBc/Hz at 1 MHz. The
       Leeson estimate has no term for it.
     - medium
     - The arithmetic was recomputed and holds. The divider is bypassed by a
       MIM capacitor with its pole well below 1 MHz, the noise bench adds
       bias noise times each gate's tuning gain, and the trnoise run gives
       the bias resistors their own sources (section 7, case 1).
     - Own stretch row phase_noise_bias of the noise bench, and ``make
       noise``.

3. Varactor connection study
============================

``make varactor-cv`` sweeps the gate capacitance of one varactor half at
1 GHz over VTUNE at tt and 27 C, in the cell's connection and in the direct
tie. The figures below come from that target run on 2026-12-25 with ngspice
45, when the cell still had its first-pass size of w 40 um, l 0.3 um, ng 20,
as the direct tie has. The study was not run again at the sized cell.

.. list-table::
   :header-rows: 1

   * - VTUNE (V)
     - vco_varactor (fF)
     - Direct tie (fF)
   * - 0.0
     - 45.0
     - 138.2
   * - 0.45
     - 48.1
     - 52.9
   * - 0.85
     - 50.9
     - 55.2
   * - 1.0
     - 88.6
     - 57.8
   * - 1.2
     - 138.2
     - 65.8

The direct tie has its minimum at 0.45 V and rises by 13 fF towards 1.2 V.
The cell's curve is monotonic, but most of its change lies between 0.85 V
and 1.15 V, where the gate bias plus the threshold is reached.

4. Review of the amended plan
=============================

The amendment (varactor in inversion mode with its n-well on VDD, 15 fF load
per output, bypassed bias divider, first-pass sizes) was reviewed by a fresh
reviewer given only the requirements, the plan and the amendment. Its figures
are the reviewer's own ngspice runs, which were not repeated here. Those runs
used kit devices and cap_cmim with an ideal spiral of two
0.95 nH halves at the plan's Q, 25 fF of estimated wiring per node and 1 pF
coupling capacitors. Power (1.66 mW at ff_cold), amplitude (0.59 V or more),
tail headroom and the fixed capacitor with the 15 fF load held in those runs.
The faults are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - At ss_hot and VTUNE = VDD the varactor is at its peak, the small-signal
       resonance falls to 9.25 GHz, and alpha is 1.70 (negative conductance
       2.74 mS against 1.61 mS of loss). At tune 0 and 0.5 alpha is only
       2.11 and 2.09.
     - high
     - The sizing step closes eq. 6 at the lowest small-signal resonance of
       each corner, not at f0. Power at ff_cold caps the tail near 1.2 mA, so
       the margin comes from spiral Q and pair width.
     - negr bench at ss_hot, tune 1: alpha 2.78 on the schematic.
       tests/test_sizing.py holds the committed design to alpha 2.21 at the
       lowest resonance of every corner (2.77 at ss_hot in
       design/vco_sizing.txt).
   * - 2
     - The first-pass varactor with 1 pF coupling tunes 9.476 GHz to
       10.530 GHz at tt, only 24 MHz and 30 MHz outside the window, and with
       0.5 pF it misses the window (9.373 GHz to 10.274 GHz).
     - high
     - The varactor width, the coupling capacitors and the fixed capacitor
       are solved together by the sizing tool with the 15 fF load and a
       wiring estimate of 20 fF per node. The window is held with the
       estimate at its top and without it at its bottom, because the
       schematic draws no wiring. The coupling capacitors come out near
       510 fF in three staggered sections.
     - tuning bench at tt: 9.27 GHz to 11.08 GHz on the schematic.
       tests/test_sizing.py has the fixed-capacitor limit and the bottom of
       the window just past and just short of the design's own figures.
   * - 3
     - The bypass filters only the divider. The series rppd resistor to each
       gate has its pole with the coupling and varactor capacitance near
       7 MHz to 14 MHz, so 10 kohm gives -93.8 dBc/Hz at ss_hot from bias
       noise alone, at a tuning gain of 2.77 GHz/V near VTUNE 1.0 V. A noise
       bench at mid-tune only (0.39 GHz/V) hides it.
     - medium
     - The noise bench runs at the steepest grid segment of each corner as
       well as at mid tuning, and the gate-bias network was resized for it
       (section 7, case 1).
     - Own stretch row phase_noise_bias: -100.69 dBc/Hz at ss_hot, tune
       0.6875, after the resize.
   * - 4
     - With the gate bias taken from VDD/2, pushing is 265 MHz/V at tt and
       388 MHz/V at ss_hot at VTUNE 0.6 V, and 1.19 GHz/V to 2.0 GHz/V at
       VTUNE 1.0 V.
     - medium
     - The gate bias is taken from IBIAS by vco_bias: an NMOS copy, a PMOS
       mirror and a string of rppd units (doc/vco_core.md, section 4). The
       n-well body effect still moves the capacitance with VDD.
     - pushing bench at mid tuning and at the steepest point: 345 MHz/V and
       405 MHz/V at tt, 487 MHz/V and 571 MHz/V at ss_hot (section 7,
       case 2).
   * - 5
     - At ff_cold, tune 0.5, the amplitude is 1.48 V differential, OUTP
       peaks at 2.18 V, and VDS reaches 1.50 V at the lv rating.
     - medium
     - No fix. Limiting the amplitude at ff_cold would take margin from
       alpha at ss_hot. The row is to be printed as unmet with its figure.
     - device_voltage stretch row of the startup bench.
   * - 6
     - The budget capacitances of 127 fF, 112 fF and 145 fF imply 2.0 nH,
       and 1.9 nH with 145 fF resonates at 9.59 GHz.
     - low
     - The sizing tool derives inductance and capacitance itself, so the
       plan's budget table is not used as input.
     - design/vco_sizing.txt, whose candidates are three inductor3
       geometries of 1.86 nH to 1.90 nH from the spiral model.

5. Findings on the schematic benches
====================================

The cases below were found by the startup, tuning and negr benches on the
core's schematic at tt, ss_hot and ff_cold and by the unit tests that compare
the tool with the netlisted core. Each was shown by the run named in the
covering column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The schematic draws none of the 20 fF wiring per node that the tool
       budgets, so with the window placed on the estimate alone the tt range
       ran from 9.59 GHz to 10.99 GHz on the schematic and missed 9.5 GHz.
     - high
     - The tool holds the bottom of the window without the estimate and the
       top with it, which widens the varactor sections from 12.6 um to
       17.55 um.
     - tuning bench at tt on the schematic (9.27 GHz). tests/test_sizing.py,
       the window's bottom just past and just short of its limit.
   * - 2
     - At tune 0 the oscillating core runs 3.2 % under the tool's eq. 5
       (10.653 GHz against 10.998 GHz with the wiring capacitors), where
       1.7 % had been carried. With 0.35 GHz above the window the top at tt
       came to 10.518 GHz, 18 MHz over the limit, with the full estimate.
     - medium
     - The margin above the window is 0.5 GHz.
     - tests/test_prediction_sim.py, tune 0, a listed miss
       (chainsizer:prediction).
   * - 3
     - With IBIAS off the negr bench also turns off the gate-bias string, so
       the varactor gates sit at 0 V in the run that gives the tank's loss.
       At tune 0.5 the off run resonates 0.9 GHz below the on run, and a tank Q
       taken at its own resonance read 9.1 % under the tool's.
     - medium
     - The tank's conductance is read at the on run's resonance, where the
       spiral's loss dominates (alpha within 4 % of the tool at every corner).
       The unit test takes the tank's Q from a copy of the core without its
       pair, where the gate bias stays on (2.0 %).
     - negr bench, alpha_prediction row. tests/test_prediction_sim.py,
       test_tank_quality.
   * - 4
     - The varactor section biased at 0.1 V sees 1.83 V between gate and
       source at ff_cold, tune 1, and 1.61 V at tt, over the 1.5 V rating.
     - medium
     - None yet. The gate bias places each section's capacitance step in the
       tuning range at ss_hot, which a higher bias of the first section would
       give up. The device_voltage stretch row prints it.
     - startup bench, device_voltage stretch row.
   * - 5
     - The halved tail still oscillates at 0.475 V at ss_hot, tune 1, so the
       amplitude row does not catch the half_tail_amplitude fault.
     - low
     - None. The design is not weakened to catch the fault. The alpha row
       catches the same patch (half_tail_alpha).
     - faults check, vco:faults:half_tail_amplitude.
   * - 6
     - The describing function over-predicts the amplitude where the tail
       leaves saturation: 1.95 V against 1.51 V at ff_cold, tune 0.
     - low
     - None. The amplitude row binds at ss_hot, where the prediction is 12 %
       under the simulation (0.80 V against 0.91 V at tune 1).
     - tests/test_prediction_sim.py at tt, tune 1 (1.6 %). doc/sizing.md,
       section 6.

6. Review of the gate-bias amendment
====================================

The gate-bias network from IBIAS (vco_bias), the window held with and without
the wiring estimate, the spiral range, the sizes and the negr method were
reviewed by a fresh reviewer given only the requirements, the plan and a
statement of the amendment. The reviewer's runs used the kit's devices and
passives with an ideal spiral of the model's L and Q and were not repeated
here, apart from the figures named in the covering column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - If the tool predicted alpha as gm / (G + gds) while the negr bench
       measures (gm - gds) / G, alpha_prediction would read 44 % at
       ff_cold, tune 0. The 20 kohm gate resistors add 0.13 mS to 0.16 mS
       to the tank's loss.
     - high
     - None needed. The tool already counts gds against gm, (gm - gds) / G,
       and its varactor admittance holds the gate resistor.
     - alpha_prediction on the schematic, 3.9 % at most (ff_cold).
   * - 2
     - The 20 kohm gate resistors lie after the tap bypass, and the PMOS
       mirror's noise reaches the 0.5 V tap. At tt, tune 0.625, the bias
       network alone gives -96.5 dBc/Hz at 1 MHz (-100.4 dBc/Hz from the gate
       resistors alone).
     - medium
     - The noise bench adds the bias network's noise times each gate's
       tuning gain, and the network was resized (section 7, case 1).
     - Stretch rows phase_noise and phase_noise_bias of the noise bench.
   * - 3
     - At ff_cold the tail carries 1.23 mA against 1.14 mA sized, because its
       VDS is 0.69 V against the reference's 0.47 V, so power has under 10 %
       margin (1.71 mW in the reviewer's run).
     - medium
     - None in this issue. The sign-off run gives 1.732 mW at ff_cold,
       3.8 % under the limit. The tool's budget of 1.59 mW at rest times
       1.10 in oscillation (1.75 mW) holds the mirror's error only inside
       that factor.
     - startup bench, power row at ff_cold.
   * - 4
     - Device voltages pass 1.5 V at ff_cold: the varactor's gate-source
       voltage reaches 1.83 V at tune 1, its gate-to-well voltage 1.94 V at
       tune 0, and the pair's gate-drain voltage 1.77 V in the reviewer's
       run.
     - medium
     - None yet (section 5, case 4). v_stress_v follows the row's
       definition, drain-source and gate-source, and includes the varactors.
       The gate-to-well and gate-drain voltages are not measured.
     - device_voltage stretch row, 1.83 V at ff_cold, tune 1.
   * - 5
     - The halved tail gives at least 0.502 V with the wiring estimate, so
       half_tail_amplitude is not caught.
     - medium
     - None. Listed as a miss (section 5, case 5).
     - vco:faults:half_tail_amplitude.
   * - 6
     - The bottom plates of the coupling cap_cmim lie on the tank nodes and
       are not in the kit's model. From Magic's Metal5 coefficients they add
       about 14.8 fF per node after extraction, which would take the top of
       the tt range to about 10.38 GHz with the full wiring estimate.
     - medium
     - Still open. The plates' capacitance has to be named in the sizing
       budget before the core is laid out, and the window held on the
       extracted netlist. A top plate on the tank moves the plate to the
       gate node, where it still reaches the tank through the coupling
       capacitor.
     - f_high on the extracted netlist (vco:spec:f_high).

7. Findings of the pushing and noise benches
============================================

The cases below were found by the pushing and noise benches and by ``make
mc`` on the core's schematic at tt, ss_hot and ff_cold. Each was shown by the
run named in its covering column. The resize of case 1 changed inputs of
design/vco.yaml only, so the sizing tool re-sized the core around it and the
architecture is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The gate-bias network frequency-modulated the tank to -95.66 dBc/Hz
       at 1 MHz at ss_hot (tune 0.6875, the steepest grid segment) and to
       -97.48 dBc/Hz at tt, over the -100 dBc/Hz of the own row
       phase_noise_bias. At 1 MHz the PMOS mirror output carried 34 % to
       41 % of the FM density, the rest of the mirror 8 % to 11 %, and the
       six 20 kohm gate resistors 42 % to 53 %.
     - medium
     - Gate resistors of 7.5 kohm, a string current of 0.125 uA with a PMOS
       mirror of 48 to 1, and a bypass target of 12.5 kHz with the same
       capacitors. The tool widened the pair to 34 um. The cost is alpha at
       ss_hot, tune 1, from 2.78 to 2.61, the tank Q at tt from 16.0 to
       13.4, the Leeson figure at tt from -106.8 to -105.6 dBc/Hz, power at
       ff_cold from 1.732 mW to 1.749 mW and a string settling time of about
       27 us. Of thirteen candidates of these inputs run through the tool
       and the benches, none reached -101 dBc/Hz at ss_hot with alpha above
       2.6 and no added MIM.
     - noise bench, phase_noise_bias row: -102.57, -100.69 and
       -103.66 dBc/Hz at tt, ss_hot and ff_cold.
   * - 2
     - Supply pushing with VTUNE held at 0.6 V is 345 MHz/V at tt and
       487 MHz/V at ss_hot, over the 150 MHz/V stretch row, because the
       varactors' n-wells sit on VDD (Design review of the chainsizer plan,
       review of the core on the schematic, finding 16).
     - low
     - None in this issue. The well of each varactor is to follow VTUNE or
       a filtered bias, which changes the varactor's curve and its layout,
       and is left to the core's layout.
     - pushing row, printed at every corner.
   * - 3
     - Power under mismatch at ff_cold, tune 0.5: 20 samples gave up to
       1.829 mW (sample 4), over the 1.8 mW limit, at the sizes before
       case 1 (the same review, finding 14).
     - high
     - The own row power_mismatch holds the startup bench with 20 samples at
       ff_cold in CI and stands in signoff/pending. The margin is to be sized
       with the core's layout.
     - power_mismatch row, ``make mc``.
   * - 4
     - The steepest grid segment is not always the worst point of the bias
       FM. At tt before case 1, tune 0.625 gave -97.0 dBc/Hz where the
       middle of the steepest segment (tune 0.5625) gave -97.48 dBc/Hz.
     - low
     - None. The bench reads mid tuning and the steepest segment, and the
       datasheet names the limit (doc/vco_core.md, section 13).
     - noise bench at both points.
   * - 5
     - The noise factor of the tank at its operating point is 5.6 to 8.2, so
       the FOM is -182.5 to -186.0 dBc/Hz against the X-band paper's
       -188.95 dBc/Hz, a stretch row.
     - low
     - None in this issue. The Leeson figure itself meets -100 dBc/Hz at
       every corner.
     - fom row, printed at every corner.

8. Review of the core before layout, and of the layout plan
===========================================================

The findings below are numbered as in the design review record (Design
review of the chainsizer plan, the review of the core on the schematic before
layout and the review of the amended layout plan). They were read there and
not repeated. The figures in the covering column come from ``signoff run
signoff/vco.toml`` on commit 57b4e67, which simulated every row on the
project's own extraction of the laid-out core, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 13
     - f_high at tt falls about 19 MHz for each fF on a tank node, and the
       floorplan estimate of 45 fF a node would put it near 10.2 GHz.
     - high
     - The tool reads the node's own capacitance, each section's coupling
       and gate-node capacitance and the series resistance from the
       extraction of the drawn core (design/vco.yaml, parasitics), and the
       core was re-sized on them. Section 9, case 2, gives the loop.
     - tuning bench on the extracted core: f_high 10.740 GHz at tt.
       extract/tank.py against the sizes (doc/vco_core.md, section 6).
   * - 14
     - Power at ff_cold under mismatch reached 1.828 mW in one of 20
       samples.
     - high
     - Tail and reference at l 1.0 um (four times the area of the mirror),
       and a design power of 1.56 mW in place of 1.59 mW.
     - own row power_mismatch on the extracted core: 1.752 mW at most over
       20 samples at ff_cold, tune 0.5.
   * - 15
     - A device or ring inside the spiral's keep-out fails LU.a, and Magic
       sees the spiral as metal that shorts OUTP, OUTN and VDD.
     - high
     - Every device and ring lies outside the IND box. The simulated netlist
       is the project's own extraction (extract/pex.py): Magic on a copy of
       the top cell without the spiral, with the inductor3 instance appended
       with its drawn parameters.
     - drc:vco_core and lvs:vco_core (the kit's KLayout deck) pass.
       pex:vco_core passes the sign-off's conditions on the own netlist.
       tests/test_core_layout.py (keep-out) and tests/test_extract.py.
   * - 16
     - Supply pushing of 397 MHz/V at tt with the varactors' n-wells on VDD.
     - medium
     - None in this issue. The wells stay on VDD, so the pushing stretch row
       is still missed.
     - pushing row on the extracted core: 245 MHz/V to 387 MHz/V.
   * - 17
     - FM noise of the gate-bias network at -96.5 dBc/Hz at 1 MHz.
     - medium
     - The gate-bias resize of section 7, case 1.
     - phase_noise_bias row on the extracted core: -103.2 dBc/Hz at worst
       (ss_hot).
   * - 18
     - Oxide stress over 1.5 V in the 0.1 V varactor section and the pair's
       gate-drain voltage not printed.
     - medium
     - Left to the layout-rule issue, which adds gate-drain and gate-to-well
       stress to v_stress_v.
     - device_voltage row on the extracted core: 1.713 V at ff_cold,
       tune 1 (missed, stretch).
   * - 19
     - The negr bench's fixed 6 GHz to 14 GHz window fails a core sized for
       another band.
     - low
     - Left to the layout-rule issue.
     - none yet.
   * - 20
     - Probed inner nets unlabelled in the top cell would void every
       startup run on the extracted netlist.
     - high
     - TAIL, G1P to G3N and VG1 to VG3 are labelled on metal in the top
       cell and keep their names through the extraction.
     - tests/test_core_layout.py (labels), the startup run on the extracted
       core in tests/test_extract.py, and every startup row of the run.
   * - 21
     - With 45 fF a node the fixed cap would fall under the smallest
       cap_cmim, and without the 0.5 GHz margin f_high would miss.
     - high
     - eq. 5 takes the pair's and the varactors' capacitance averaged over
       the swing (doc/sizing.md), the margin is 0.3 GHz, and the parasitics
       are modelled per section.
     - sizing rerun on the extracted figures: fixed cap 2.88 um a side.
       prediction row on the extracted core: 0.97 % at most.
   * - 21a
     - Correction of 21: the tool narrows the pair and finds a solution.
     - correction
     - None needed.
     - sizing rerun on the extracted figures.
   * - 22
     - Nothing in CI holds the rows on the schematic once the core has a
       layout.
     - medium
     - Left to the layout-rule issue (make schematic-table). The schematic
       misses f_low and the prediction row today (section 9, case 3).
     - none yet; signoff/pending keeps chainsizer:schematic_table.
   * - 23
     - Series resistance of the tank routing is not in the tool, and 0.6 ohm
       at ff_cold costs about a quarter of alpha.
     - medium
     - The tool counts node_series_ohm as r (omega C)^2 in sizing and
       prediction. On the leaner layout the extracted figure is 0.126 ohm
       to 0.206 ohm a node from tune 1 to tune 0 (0.178 ohm at tune 0.5),
       just over the 0.2 ohm budget at tune 0.
     - negr bench on the extracted core at ff_cold: alpha_prediction 1.9 %.
       extract/tank.py, tests/test_extract.py (ladder case against a hand
       calculation).
   * - 24
     - The tail's ring keeps the pair within the LU.b distance after the
       pair's own ring is deleted.
     - medium
     - Left to the layout-rule issue (guard_ring fault on the own rule
       script's closed-ring message).
     - none yet; signoff/pending keeps chainsizer:fault:guard_ring.

9. Findings of the layout and its extraction
============================================

The cases below were found while the core was laid out and extracted. Each
was shown by the run or test in its covering column.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - Magic's resistance extraction counts each coupling capacitance twice
       on a net split into pieces (once as the coupling capacitor, once
       spread as capacitance to substrate), 24.7 fF too much on OUTP, and
       drops the capacitance of a net whose root node it replaces (26 fF
       between VDD and the mirror's gate net).
     - high
     - extract/pex.py reads Magic's .ext and .res.ext files, removes the
       copy and restores the dropped capacitors.
     - tests/test_extract.py (the double-count case), and the pex check,
       which holds the netlist to at least half of Magic's capacitance.
   * - 2
     - The first sized layout carried about 80 fF a node in effect, not the
       plan's 45 fF: 48 fF on the node (the coupling caps' Metal5 bottom
       plates about 20 fF of it), 4.7 fF to the other node counted twice,
       and 11 fF to 12 fF on each gate node, three quarters of which reach
       the tank. f_high on the extracted core came out at 10.12 GHz.
     - high
     - The tool models the node, the coupling parasitic and each gate
       node's capacitance behind its coupling cap. The layout was made
       leaner (pair rails and gate straps, tank halves further apart,
       narrower gate straps and bus), and the core was re-sized twice on
       the extracted figures: pair 30 um, varactor sections 14 um with
       16.5 um coupling caps, fixed cap 2.88 um.
     - tuning bench on the extracted core: f_high 10.12 GHz before (run of
       4be6130), 10.740 GHz after (run of 57b4e67).
   * - 3
     - The window is placed on the extracted node, so the schematic, which
       carries none of the layout's capacitance, runs 9 % to 13 % higher:
       f_low 10.20 GHz at tt on the schematic and the prediction row 8.7 %
       to 11.1 %, because the prediction includes the parasitics. Holding
       f_low on the schematic and f_high on the extraction together needs
       a tuning ratio of about 1.3, which does not fit the tank at this
       parasitic level.
     - medium
     - None in this issue. The sign-off judges the extracted netlist, and
       the schematic table of the layout-rule issue will list these rows
       with their figures.
     - signoff sim on the schematic of 57b4e67 (startup, tuning, negr at
       the three corners); signoff/pending, chainsizer:schematic_table.
   * - 4
     - The kit's rppd model holds the body capacitance that Magic also
       extracts, so the extraction counts about 780 fF twice on the bias
       string and the gate resistors. Dropping Magic's copy left the
       netlist under half of Magic's capacitance, which the sign-off
       refuses.
     - low
     - Kept counted twice. It sits behind 16 pF of bypass on the taps and on
       the gate side of the 7.5 kohm resistors.
     - pex:vco_core.
   * - 5
     - The cut_varactor fault leaves one-finger sections at the new sizes,
       which the core's layout could not draw, so the fault's build failed
       and was no catch.
     - medium
     - The core draws one- and two-finger sections, and today's sizes draw
       the same GDS as before.
     - tests/test_core_layout.py (narrow sections); the faults group of
       the sign-off.
   * - 6
     - The wiring resistances are extracted at 27 C with typical sheet
       values and do not follow the corners, so at ss_hot the tank routing
       is about a third more resistive than simulated.
     - low
     - None. The spiral's own loss follows the corner (tm2_scale).
     - none.
   * - 7
     - The kit's PCell library writes each module, preprocessed, to a fixed
       name in the temporary folder and deletes it after loading. Two
       layout builds that load it at once (the sign-off builds fault copies
       in parallel) race on that file, and the spiral_spacing fault's build
       failed in the CI run of dfae4ed because the other build had already
       deleted the preprocessed via_stack module.
     - medium
     - layout/vco_core.py loads the library with a temporary folder of its
       own, and the spiral tests load it through the same function.
     - six parallel builds of vco_core, all passing; the faults group of
       the next CI run.

10. Review of the layout-rule and schematic-table issue
=======================================================

A fresh review was given the requirements and the plan only and worked
cases through the negr window, the device-stress probes, the schematic
table and the own layout rules. It reported the faults below; for the negr
window it found none (the ff_cold tune 0 schematic sits at about 1.28 to
1.35 times the design frequency, inside the 1.4 top of the sweep).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The tank node against VSS (the pair's drain to bulk) peaks at VDD
       plus the single-ended amplitude: at least 1.77 V at tt, 1.59 V at
       ss_hot and 1.95 V at ff_cold. No probe reports it, so the
       device_voltage row at ss_hot can read as met while this junction
       sees more.
     - medium
     - No probe added. The drain-to-bulk voltage falls on a junction, not
       an oxide, and lies outside the row's definition (drain-source or
       gate-source of any device, specification table). The datasheet
       names the tank node's peak from the ff_cold start-up record of the
       sign-off run beside the device_voltage figures.
     - sign-off run of the closing commit, startup bench at ff_cold
       (datasheet, section 5).
   * - 2
     - The schematic table's f_low miss is listed in signoff/pending, which
       could hide a miss of f_low on the extracted core.
     - medium
     - None needed. The listed key is chainsizer:schematic_table:f_low,
       which only the schematic table reads; the extracted f_low stays a
       gating row of the sign-off (vco:spec:f_low). Reaching f_low on the
       schematic needs a tuning ratio of about 1.53 on the schematic
       (1.42 extracted), which moves fixed capacitance into the varactor
       share; the range study that would try it was not run in this issue.
     - make schematic-table and the sign-off run, both in make check.
   * - 3
     - The prediction row on the schematic was computed with the layout's
       parasitics and missed by 8.7 % to 11.1 %.
     - low
     - Fixed before this review: on the schematic the prediction leaves the
       parasitics out (1.40 %, 0.53 % and 2.25 % at tt, ss_hot, ff_cold).
     - make schematic-table, prediction row.
   * - 4
     - Case A: a substrate ring drawn in p+ Activ without contacts or
       Metal1 passed both LU.b and the closed-ring check. Case B: a ring
       with a gap in pSD. Case C: a tie at 20 um along each axis but more
       than 20 um away diagonally.
     - low to medium
     - Case A fixed: a tie or ring counts only where a contact lands under
       Metal1. Cases B and C were already caught (ties are Activ and pSD;
       the distance is Euclidean), and case B now has its own test. Whether the ring's Metal1 reaches VSS is
       not checked by the script; LVS holds the connection.
     - tests/test_rules.py: tie and ring without a landed contact, ring
       with a gap in pSD over unbroken Activ, and
       test_latchup_distance_is_euclidean.
   * - 5
     - Found while the taps were raised for the device-stress row, not by
       the review. With the taps at 0.44 V, 0.6 V and 0.76 V the last
       section's tap sits at 0.796 V at ss_hot, and VTUNE reaches only
       1.08 V there, so that section's step is not complete at the top of
       the range: the tuning curve still falls at its peak gain of
       2.75 GHz/V between the last two points, against the plan's wish that
       every step lie inside the range.
     - low
     - None. The span at ss_hot is 1.156 GHz against the 0.8 GHz row, and
       the curve stays monotonic. A lower top tap would crowd the three
       steps together and raise the peak tuning gain, because the lowest
       tap cannot fall under about 0.39 V without its gate-to-well voltage
       passing 1.5 V at ff_cold.
     - sign-off run of commit 5b4ed10, tuning bench at ss_hot (datasheet,
       section 6).
   * - 6
     - Found after the review. Taps rising from 0 V after power-up, with the
       core at full swing, fail device_voltage at ff_cold and tt.
     - medium
     - None. The datasheet states the condition (section 5).
     - None, every bench starts settled.

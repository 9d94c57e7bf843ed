# vco_core device-stress study

## 1. Design

The stretch row device_voltage holds the largest drain-source or
gate-source voltage on any transistor of the core to 1.5 V. On the
extracted core in the sign-off run of commit 36af40e it was missed at ff_cold, tune 0, on
vs_var1n_gw (1.786 V), the gate-to-well voltage of the varactor section on
the lowest tap. The n-wells sit on VDD and the gate sits at its tap, so the
peak is VDD minus the tap plus the swing that the coupling cap passes to the
gate. The pair's own drain-source and gate-drain voltages stay near 1.2 V.

The study raises the taps, and in its second attempt also lowers the
design power, on branch stress. Every binding row is kept on the extracted
core.

## 2. Estimate

At ff_cold the gate of section 1 swung 0.57 V in that run, so the lowest
tap must reach 1.32 V + 0.57 V - 1.5 V = 0.39 V. The highest tap is held
from the other side, because at tune 0 its gate-source voltage is the tap
plus the same swing, so it must stay under about 0.93 V. Taps of 0.44 V,
0.6 V and 0.76 V leave about 50 mV on the first bound and 170 mV on the
second. The taps come out about 1 % under target at ff_cold, not above it.

Lowering the coupling ratio alone does not reach 1.5 V. The sizing tool
widens the varactor to keep the span, so the divider at tune 0 hardly
moves and the amplitude rises. With the taps at 0.1 V, 0.3 V and 0.5 V, a
coupling ratio of 1 and design_mw 1.45, the tool's own model gives 1.75 V at
ff_cold, tune 0. The same model gives 1.86 V for the design of 15057e5, so it
reads about 4 % high, and the ratio was not tried in simulation.

## 3. Layout

With taps of 0.44 V, 0.6 V and 0.76 V the string unit falls to 40 mV (taps
11, 15 and 19 of 320 kohm units), and each tap then needs a single bypass
cap for the 12.5 kHz pole. vco_bias therefore also draws the VG1 and VG2
caps side by side with their tops level, lifted to clear the mirror under
the resistor row. The Metal5 under them covers only the bottom plates and
the gap between them, and drops to the rail as a 10 um strip, because a
wider sheet outside the MIM needs slits (Slt.c.M5). DRC, LVS and the
rebuilt views pass on both attempts (`signoff run signoff/vco.toml --only
drc,lvs,rebuilt`), and `make rules` finds no violation.

## 4. Results

Each attempt was built with `make design` and `make all JOBS=4`, the
parasitics block of design/vco.yaml was taken from `python3 extract/tank.py
build/pex/vco_core.spice --split` and the core re-sized once more. The
figures below come from `signoff sim signoff/vco.toml startup tuning negr
--corner tt,ss_hot,ff_cold -j 4` on the extracted core of each commit. The
mismatch rows then ran at all three corners, and the table gives the
specification's corner for each.

The changes of the two attempts are listed in the following table.

| Attempt | Commit | Change |
|---|---|---|
| 1 | 1c4a24c | taps 0.44 V, 0.6 V and 0.76 V, vco_bias cap row |
| 2 | 49918d5 | attempt 1 with design_mw 1.45 (tail 1040 uA in place of 1120 uA) |

The figures of both attempts are listed in the following table.

| Row | Limit | Attempt 1 | Attempt 2 |
|---|---|---|---|
| device_voltage, tt (V) | at most 1.5 | 1.288, tune 0, vs_var1n_gw | 1.267, tune 0, vs_var3n_gs |
| device_voltage, ss_hot (V) | at most 1.5 | 1.270, tune 0, vs_var3n_gs | 1.249, tune 0, vs_var3n_gs |
| device_voltage, ff_cold (V) | at most 1.5 | 1.458, tune 0, vs_var1n_gw | 1.430, tune 0, vs_var1n_gw |
| alpha, least | at least 2 | 2.395, ss_hot, tune 1 | 2.333, ss_hot, tune 1 |
| power, greatest (mW) | at most 1.8 | 1.707, ff_cold, tune 1 | 1.592, ff_cold, tune 1 |
| power_mismatch, ff_cold (mW) | at most 1.8 | 1.743 | 1.627 |
| f_low, tt (GHz) | at most 9.5 | 9.347 | 9.349 |
| f_high, tt (GHz) | at least 10.5 | 10.760 | 10.770 |
| span, least (GHz) | at least 0.8 | 1.149, ss_hot | 1.156, ss_hot |
| amplitude, least (V) | at least 0.4 | 0.796, ss_hot, tune 1 | 0.757, ss_hot, tune 1 |
| alpha_mismatch, tt | at least 2 | 3.922 | 3.787 |
| amplitude_mismatch, tt (V) | at least 0.4 | 1.051 | 1.010 |
| prediction (%) | at most 8 | 0.84 | 0.74 |
| alpha_prediction (%) | at most 25 | 1.99 | 1.58 |
| tuning_monotonic | at most 0 | 0 | 0 |

Both attempts hold device_voltage at every corner with every binding row
met. Over the 20 mismatch samples at ff_cold, tune 0.5, the stress reached
1.474 V in attempt 1 and 1.451 V in attempt 2. Attempt 2 trades 0.06 of alpha at
ss_hot for 28 mV more stress margin and 0.12 mW less power.

## 5. Adoption

The design of attempt 2 was merged into main. With the unit tests brought to
its sizes and the size fault patches written afresh, `signoff run
signoff/vco.toml` on commit 5b4ed10 ended in SIGNOFF PASS with all seven
faults caught, and gave device_voltage 1.267 V, 1.249 V and 1.430 V at tt,
ss_hot and ff_cold.

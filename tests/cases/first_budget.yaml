# ============================================================================
# first_budget.yaml : first budget of 1 nH, written by the project
# ============================================================================
# The first budget: a two-turn inductor3 spiral of 1.0 nH, w 5 um, s 2.1 um
# and d 104 um, whose model gives about 400 ohm differential Rp at ss_hot.
# Every other input is a copy of design/vco.yaml. The flow finds no
# solution for it.

kit:    ihp-sg13g2
limits: signoff/vco.limits.toml

power:
  limit_mw:         1.8
  design_mw:        1.45        # at rest, eq. 1 at the highest supply of the corners
  oscillation_rise: 1.10        # supply current in oscillation over rest, ff_cold

frequency:
  centre_ghz:       10.0
  low_ghz:          9.5
  high_ghz:         10.5
  low_margin_ghz:   0.15        # below the window at tt
  high_margin_ghz:  0.3
  span_ghz:         0.8
  span_margin_ghz:  0.1
  bottom_without_parasitics: false

loop_gain:
  alpha:            2.0
  corner_margin:    1.05
  varactor_margin:  1.05        # channel resistance of a real varactor

amplitude:
  min_v:            0.4
  margin:           1.2

noise:
  noise_factor:     2.0
  offset_mhz:       1.0

tank:
  spirals:
    - {w_um: 5.0, s_um: 2.1, d_um: 104, turns: 2}

load:
  output_ff:        15          # LO buffer input with its wiring, each output

parasitics:
  node_capacitance_ff: 36.4
  node_series_ohm:     0.231
  sections:
    - {coupling_ff: 4.4, gate_ff: 10.3}
    - {coupling_ff: 3.8, gate_ff: 10.6}
    - {coupling_ff: 3.3, gate_ff: 10.4}
  source: >-
    python3 extract/tank.py build/pex/vco_core.spice --split after make design
    layout extraction on commit 49918d5, the larger of OUTP and OUTN.

pair:
  length_um:        0.13
  finger_width_um:  5.0
  finger_multiple:  4           # two-finger units in common centroid
  room_share:       0.5         # of the width between start-up and the fixed cap's room

tail:
  length_um:        1.0
  mirror_ratio:     20
  reference_fingers: 2
  gm_over_id:       8.0         # S/A at tt, sets the tail width
  headroom_v:       0.05        # above 2 / (gm/ID) at the tail node, every corner

varactor:
  length_um:        0.3
  finger_width_um:  2.0
  gate_bias_v:      [0.44, 0.6, 0.76]
  coupling_ratio:   8           # coupling cap over the section's largest capacitance
  bias_resistance_kohm: 7.5

gate_bias:
  current_ua:       0.125
  length_um:        1.0
  finger_width_um:  1.0
  pmos_ratio:       48
  resistor_width_um: 0.5
  pole_khz:         12.5
  bypass_side_um:   60

fixed_capacitor:
  min_area_um2:     1.30        # MIM.f
  min_side_um:      1.14        # MIM.a

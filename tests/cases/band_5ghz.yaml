# ============================================================================
# band_5ghz.yaml : VCO core sizing inputs moved to a 5 GHz band
# ============================================================================
# design/vco.yaml with the band, its margins and the span scaled to a 5 GHz
# centre, and one larger spiral in place of the X-band candidates, which
# reach alpha 1.55 of the 2.21 needed at ss_hot there. The spiral (d 400 um)
# is outside the two-turn range that has passed the kit's DRC and LVS, and is
# used for the schematic only. The parasitics are the X-band core's
# extraction, kept unchanged, because no layout of this core exists.

kit:    ihp-sg13g2
limits: signoff/vco.limits.toml

power:
  limit_mw:         1.8
  design_mw:        1.56
  oscillation_rise: 1.10

frequency:
  centre_ghz:       5.0
  low_ghz:          4.75
  high_ghz:         5.25
  low_margin_ghz:   0.075
  high_margin_ghz:  0.15
  span_ghz:         0.4
  span_margin_ghz:  0.05
  bottom_without_parasitics: false

loop_gain:
  alpha:            2.0
  corner_margin:    1.05
  varactor_margin:  1.05

amplitude:
  min_v:            0.4
  margin:           1.2

noise:
  noise_factor:     2.0
  offset_mhz:       1.0

tank:
  spirals:
    - {w_um: 10.0, s_um: 5.0, d_um: 400, turns: 2}

load:
  output_ff:        15

parasitics:
  node_capacitance_ff: 35.2
  node_series_ohm:     0.223
  sections:
    - {coupling_ff: 3.9, gate_ff: 9.0}
    - {coupling_ff: 3.5, gate_ff: 9.4}
    - {coupling_ff: 3.4, gate_ff: 9.2}
  source: >-
    X-band core, python3 extract/tank.py build/pex/vco_core.spice after make
    design layout extraction on commit bff52c8, the larger of OUTP and OUTN.

pair:
  length_um:        0.13
  finger_width_um:  5.0
  finger_multiple:  4
  room_share:       0.5

tail:
  length_um:        1.0
  mirror_ratio:     20
  reference_fingers: 2
  gm_over_id:       8.0
  headroom_v:       0.05

varactor:
  length_um:        0.3
  finger_width_um:  2.0
  gate_bias_v:      [0.1, 0.3, 0.5]
  coupling_ratio:   8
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
  min_area_um2:     1.30
  min_side_um:      1.14

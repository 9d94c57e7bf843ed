# ============================================================================
# paper.py : figures of merit of the two reference papers
# ============================================================================

from chainsizer import equations

# X-band paper, section III and Table I
PHASE_NOISE   = -110.94     # dBc/Hz at OFFSET
OFFSET        = 1e6         # Hz
OPERATING     = 10.67e9     # Hz, where PHASE_NOISE was taken
POWER         = 1.8e-3      # W
TUNING_LOW    = 9.39e9      # Hz
TUNING_HIGH   = 10.67e9     # Hz
PRINTED_FOM   = -188.95     # dBc/Hz
PRINTED_FOM_T = -190.5      # dBc/Hz

# ISM-band paper, section II
ISM_INDUCTANCE  = 3e-9      # H
ISM_CAPACITANCE = 1.2e-12   # F
ISM_PRINTED     = 3.74e9    # Hz


def tuning_range():
    """FTR of eq. 10 taken against the operating frequency.

    The paper's -190.5 dBc/Hz follows only with f0 = 10.67 GHz. The 10 GHz
    centre or the mid-band frequency gives near -191.1 dBc/Hz.
    """
    return equations.tuning_range_fraction(TUNING_LOW, TUNING_HIGH, OPERATING)


def figure_of_merit():
    return equations.figure_of_merit(PHASE_NOISE, OPERATING, OFFSET, POWER)


def figure_of_merit_tuning():
    return equations.figure_of_merit_tuning(figure_of_merit(), tuning_range())


def ism_frequency():
    """Eq. 5 with Rs = 0 on the ISM-band tank, for comparison only.

    The paper reports 3.74 GHz, which its own L and C do not give.
    """
    return equations.resonance_frequency(ISM_INDUCTANCE, ISM_CAPACITANCE, 0.0)


def run(arguments):
    print("X-band paper, from its own inputs")
    print(f"  ftr            = {tuning_range():.5f}")
    print(f"  fom_dbc_hz     = {figure_of_merit():.2f}    (paper {PRINTED_FOM})")
    print(f"  fom_t_dbc_hz   = {figure_of_merit_tuning():.2f}    (paper {PRINTED_FOM_T})")
    print()
    print("ISM-band paper, comparison only")
    print(f"  inductance_nh  = {ISM_INDUCTANCE * 1e9:g}")
    print(f"  capacitance_pf = {ISM_CAPACITANCE * 1e12:g}")
    print(f"  reported_ghz   = {ISM_PRINTED / 1e9:g}")
    print(f"  formula_ghz    = {ism_frequency() / 1e9:.3f}    (1 / (2 pi sqrt(L C)), eq. 5 with Rs = 0)")
    return 0

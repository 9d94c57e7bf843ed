# ============================================================================
# test_crosscheck.py : noise sources and figures of the transient cross-check
# ============================================================================

import json
import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.signal import welch

from chainsizer import crosscheck, phase, schematic
from chainsizer.sizing import rppd_length
from chainsizer.crosscheck import (CrosscheckError, Densities, Outcome, Run, Source,
                                   bench_figures, core_elements, device_total, fill,
                                   flatten, judge, mirror_devices, bench_post, power_sum,
                                   read_densities, read_printed, run_ngspice,
                                   single, source_lines, subcircuits)
from chainsizer.phase import PhaseNoise

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
SIZES  = ROOT / "design" / "vco_sizes.json"
KIT    = "ihp-sg13g2"
KELVIN = 300.15             # 27 C

RUN_TIMEOUT = 120           # s per xschem run


@pytest.fixture(scope="module")
def spice():
    """Stand-in for the cross-check's setting: only the kit's .spiceinit is read."""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        pytest.fail(f"no kit .spiceinit at {path}")
    return SimpleNamespace(spiceinit=path)


def lone_run(folder, spice, sources_text, stop, step, options=""):
    deck = fill(CASES / "noise_lone_source.spice",
                {"OPTIONS": options, "SOURCES": sources_text, "STOP": stop, "STEP": step})
    run_ngspice(Run("lone", folder, deck), spice)
    data = np.loadtxt(folder / "lone.txt", skiprows=1)
    return data[:, 0], data[:, 1]


def density(time, value, low, high, grid=1e-12):
    """Welch density of a record resampled on a uniform grid, one-sided, per bin in the band."""
    uniform = np.arange(0, time[-1], grid)
    frequency, power = welch(np.interp(uniform, time, value), fs=1 / grid, nperseg=8192)
    inside = (frequency >= low) & (frequency <= high)
    return frequency[inside], power[inside]


# ---------------------------------------------------------------------------
# ngspice noise sources
# ---------------------------------------------------------------------------

def test_trnoise_density_convention(tmp_path, spice):
    # trnoise(NA NT) joins Gaussian samples of rms NA every NT by straight lines,
    # so its one-sided density is 2 NA^2 NT sinc^4(f NT). ngspice cannot seed
    # it, so this record differs on every run, and the band holds about 1300
    # Welch estimates, which puts 10 % near six of their standard deviations.
    rms, step = 1e-6, 10e-12
    time, value = lone_run(tmp_path, spice, f"inoise 0 n trnoise({rms:g} {step:g} 0 0)",
                           "1u", "2p")
    frequency, power = density(time, value, 50e6, 5e9)
    expected = 2 * rms ** 2 * step * np.sinc(frequency * step) ** 4
    assert np.mean(power / expected) == pytest.approx(1, rel=0.10)


@pytest.mark.parametrize("seeding", ["option", "rndseed"])
@pytest.mark.xfail(strict=True, reason="ngspice 45 fills the trnoise pool from its process "
                   "id before .option seed or rndseed is read, so a seed never repeats it")
def test_trnoise_repeats_per_seed(tmp_path, spice, seeding):
    options, init = "", spice
    if seeding == "option":
        options = ".option seed=3"
    else:
        seeded = tmp_path / "spiceinit"
        seeded.write_text(spice.spiceinit.read_text() + "\nset rndseed=3\n")
        init = SimpleNamespace(spiceinit=seeded)
    records = []
    for index in range(2):
        _, value = lone_run(tmp_path / str(index), init, "inoise 0 n trnoise(1u 10p 0 0)",
                            "2n", "2p", options=options)
        records.append(value)
    assert np.array_equal(records[0], records[1])


TANK = Source("tank", "0", "n", 1e-22, 10e-12, 10e9)


def test_trrandom_repeats_per_seed_and_scales(tmp_path, spice):
    records = {}
    for name, seed, scale in (("first", 4, 1.0), ("again", 4, 1.0), ("other", 5, 1.0),
                              ("double", 4, 4.0)):
        _, records[name] = lone_run(tmp_path / name, spice, source_lines([TANK], seed, scale),
                                    "2n", "2p")
    assert np.array_equal(records["first"], records["again"])
    assert not np.array_equal(records["first"], records["other"])
    assert np.allclose(records["double"], 2 * records["first"], rtol=1e-5, atol=1e-18)


def test_trrandom_density_convention(tmp_path, spice):
    # held samples of rms NA every NT: 2 NA^2 NT sinc^2(f NT), one-sided
    time, value = lone_run(tmp_path, spice, source_lines([TANK], 6, 1.0), "1u", "2p")
    frequency, power = density(time, value, 50e6, 5e9)
    shape = (np.sinc(frequency * TANK.step) / np.sinc(TANK.frequency * TANK.step)) ** 2
    assert np.mean(power / (TANK.density * shape)) == pytest.approx(1, rel=0.05)


def test_mixed_steps_run_through(tmp_path, spice):
    bias = Source("bias", "0", "n", 1e-24, 1e-9, 1e6, TANK.step / 2)
    time, _ = lone_run(tmp_path, spice, source_lines([TANK, bias], 1, 1.0), "1.06u", "2p")
    assert time[-1] == pytest.approx(1.06e-6)


# ---------------------------------------------------------------------------
# Whole chain on an ideal oscillator
# ---------------------------------------------------------------------------

def test_ideal_oscillator_against_hand(tmp_path, spice):
    # With a white current density S_i across a tank of C at a peak amplitude V,
    # and the sine's rms impulse sensitivity of 1/2, L(f) = S_i / (16 pi^2 C^2 V^2 f^2).
    capacitance, density_a2 = 1e-12, 1e-21
    source = Source("tank", "p", "0", density_a2, 100e-12, 1e9)
    deck = fill(CASES / "noise_ideal_oscillator.spice",
                {"SOURCES": source_lines([source], 1, 1.0), "STOP": "16u"})
    run_ngspice(Run("ideal", tmp_path, deck), spice)

    time, vdiff = phase.read_differential(tmp_path / "vdiff.txt")
    amplitude = np.ptp(vdiff[time > 1e-6]) / 2
    spectrum, _ = phase.record_spectrum(tmp_path / "vdiff.txt", 200e-9)
    figure = phase.phase_noise(spectrum)
    by_hand = 10 * math.log10(density_a2 / (16 * math.pi ** 2 * capacitance ** 2
                                            * amplitude ** 2 * 1e12))
    assert amplitude == pytest.approx(0.5, rel=0.02)
    assert figure.level_dbc == pytest.approx(by_hand, abs=1.5)


# ---------------------------------------------------------------------------
# Source records
# ---------------------------------------------------------------------------

def test_rms_by_hand():
    # 1e-22 A^2/Hz at 10 GHz with 10 ps samples: sinc(0.1)^2 = 0.967531
    source = Source("tank", "outp", "outn", 1e-22, 10e-12, 10e9)
    assert source.rms() == pytest.approx(math.sqrt(1e-22 / (2 * 10e-12 * 0.967531)), rel=1e-5)
    assert source.rms(100) == pytest.approx(10 * source.rms(), rel=1e-12)
    assert source.rms(0.0) == 0


def test_source_lines_seed_and_delay():
    bias = Source("xdut.xrg1p", "xdut.g1p", "xdut.vg1", 8.4e-25, 1e-9, 1e6, 5e-12)
    lines = source_lines([TANK, bias], 3, 1.0).splitlines()
    assert lines[0] == ".option seed=3"
    assert lines[1].startswith("itank 0 n trrandom(2 1e-11 0 ")
    assert lines[2].startswith("ixdut_xrg1p xdut.g1p xdut.vg1 trrandom(2 1e-09 5e-12 ")


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

SMALL = """\
.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS
xbias IBIAS VG1 VDD VSS vco_bias
xtail IBIAS VSS vco_tail
XRG1P G1P VG1 VSS rppd w=0.5e-6 l=38.65e-6 m=1 b=0
.ends
.subckt vco_bias IBIAS VG1 VDD VSS
XMN1 PG IBIAS VSS VSS sg13_lv_nmos w=0.51u l=1u ng=1 m=1
XMP2 VG1 PG VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=1
XR1 VG1 VSS VSS rppd w=0.5e-6
+ l=194.34e-6 m=1 b=0
.ends
.subckt vco_tail IBIAS VSS
XM2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=3.4u l=0.5u ng=2 m=1
.ends
"""


def small_elements(text=SMALL):
    return flatten(subcircuits(text), "vco_core", "xdut",
                   ["vdd", "0", "outp", "outn", "vtune", "ibias"])


def test_flattened_names_and_nodes():
    elements = {element.name: element for element in small_elements()}
    assert elements["xdut.xrg1p"].nodes == ["xdut.g1p", "xdut.vg1", "0"]
    assert elements["xdut.xbias.xr1"].nodes == ["xdut.vg1", "0", "0"]
    assert elements["xdut.xbias.xmp2"].nodes == ["xdut.vg1", "xdut.xbias.pg", "vdd", "vdd"]
    assert [element.name for element in crosscheck.bias_resistors(elements.values())] == [
        "xdut.xbias.xr1", "xdut.xrg1p"]
    assert [element.name for element in mirror_devices(elements.values())] == [
        "xdut.xbias.xmn1", "xdut.xbias.xmp2", "xdut.xtail.xm2"]


@pytest.mark.parametrize("references", [0, 2])
def test_reference_must_be_single(references):
    reference = "XM2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=3.4u l=0.5u ng=2 m=1\n"
    if references == 0:
        text = SMALL.replace(reference, reference.replace("IBIAS IBIAS", "IBIAS VSS"))
    else:
        text = SMALL.replace(reference, reference + "XM3 IBIAS IBIAS VSS VSS sg13_lv_nmos\n")
    with pytest.raises(CrosscheckError, match=f"{references} diode-connected"):
        mirror_devices(small_elements(text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="make netlists"):
        core_elements(tmp_path / "vco_core.spice")


def test_netlist_without_core_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt vco_pair A B\n.ends\n")
    with pytest.raises(CrosscheckError, match="no subcircuit vco_core"):
        core_elements(path)


# ---------------------------------------------------------------------------
# Printed values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_device_total_is_its_shortest_name(tmp_path, reverse):
    lines = ["onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos = 2.0e-08",
             "onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos_idid = 1.5e-08",
             "onoise_n.xdut.xbias.xmp2.nsg13_lv_pmos_flicker = 1.0e-08"]
    path = tmp_path / "tap.txt"
    path.write_text("\n".join(reversed(lines) if reverse else lines) + "\n")
    assert device_total(read_printed(path), "xdut.xbias.xmp2", path) == 2.0e-08


def test_repeated_name_fails_where_used(tmp_path):
    path = tmp_path / "tap.txt"
    path.write_text("inoise_spectrum = 1e-12\ninoise_spectrum = 2e-12\nother = 3\n")
    values = read_printed(path)
    assert single(values, "other", path) == 3
    with pytest.raises(CrosscheckError, match="given 2 times"):
        single(values, "inoise_spectrum", path)
    with pytest.raises(CrosscheckError, match="no onoise_spectrum"):
        single(values, "onoise_spectrum", path)


def test_non_finite_print_fails(tmp_path):
    path = tmp_path / "operating.txt"
    path.write_text("@n.xdut.xrg1p.nr1[r_ac] = 1e400\n")
    with pytest.raises(CrosscheckError, match="not finite"):
        read_printed(path)


def test_missing_density_files_fail(tmp_path):
    elements = small_elements()
    resistors = crosscheck.bias_resistors(elements)
    mirror = mirror_devices(elements)
    with pytest.raises(CrosscheckError, match="tank.txt: no such file"):
        read_densities(tmp_path, resistors, mirror)
    (tmp_path / "tank.txt").write_text(" frequency inoise_spectrum onoise_spectrum\n"
                                       " 1e10 1e-11 garbled\n")
    with pytest.raises(CrosscheckError, match="not a number"):
        read_densities(tmp_path, resistors, mirror)


def test_leftover_field_fails(tmp_path):
    template = tmp_path / "deck.spice"
    template.write_text("* deck\nr1 a 0 @VALUE@\nc1 a 0 @OTHER@\n")
    assert fill(template, {"VALUE": 1, "OTHER": 2}) == "* deck\nr1 a 0 1\nc1 a 0 2\n"
    with pytest.raises(CrosscheckError, match="no value for OTHER"):
        fill(template, {"VALUE": 1})
    with pytest.raises(CrosscheckError, match="no such deck template"):
        fill(tmp_path / "none.spice", {})


# ---------------------------------------------------------------------------
# Noise testbench figures
# ---------------------------------------------------------------------------

BENCH_POST = ("f_osc_ghz = 10.4825\npn_1mhz_dbc = -105.603\nfom_dbc = -184.206\n"
              "pn_bias_mid_1mhz_dbc = -103.164\npn_total_1mhz_dbc = -100.855\n")


def test_bench_figures_from_its_post_log(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(BENCH_POST)
    figures = bench_post(path)
    assert figures["pn_1mhz_dbc"] == -105.603
    assert figures["pn_bias_mid_1mhz_dbc"] == -103.164
    assert figures["pn_total_1mhz_dbc"] == -100.855


@pytest.mark.parametrize("text, message", [
    (BENCH_POST.replace("pn_bias_mid_1mhz_dbc", "pn_bias_steep_1mhz_dbc"),
     "printed no pn_bias_mid_1mhz_dbc"),
    (BENCH_POST.replace("-105.603", "low"), "not a number"),
    (BENCH_POST + "pn_1mhz_dbc = -105.603\n", "printed twice"),
    ("chainsizer measure: noise_steep.txt: no such file\n", "printed no pn_1mhz_dbc"),
    (None, "no such file")])
def test_bench_post_log_that_fails(tmp_path, text, message):
    path = tmp_path / "post.log"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        bench_post(path)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="noise testbench is missing"):
        bench_figures(tmp_path / "out", root=tmp_path)


def test_power_sum_by_hand():
    assert power_sum(-100.0, -100.0) == pytest.approx(-100 + 10 * math.log10(2), abs=1e-12)
    assert power_sum(-100.0, -110.0) == pytest.approx(-99.5861, abs=1e-4)


# ---------------------------------------------------------------------------
# Checks of a run
# ---------------------------------------------------------------------------

def figure(level):
    return PhaseNoise(level, np.array([3e6, 4e6]), 1.0, -20.0, 1e6)


def flat_densities(slope_db_per_ghz=0.0):
    """Tank density of 1e-22 A^2/Hz at 10 GHz, rising by the slope in dB/GHz."""
    frequency = np.linspace(8e9, 12e9, 81)
    tank = 1e-22 * 10 ** (slope_db_per_ghz * (frequency - 10e9) / 1e9 / 10)
    return Densities(frequency, tank, np.ones_like(frequency), {}, {}, 1.0)


def outcome(floor=-150.0, level=-105.0, check=-105.0, carrier=10e9):
    seeds = {seed: figure(level) for seed in crosscheck.SEEDS}
    spectrum = phase.Spectrum(np.array([1e6, 2e6]), np.array([1.0, 1.0]))
    return Outcome(figure(floor), seeds, figure(level), figure(check), spectrum, spectrum,
                   carrier)


@pytest.mark.parametrize("shift_db, faults", [(0.09, 0), (0.11, 1), (-0.11, 1)])
def test_sizing_frequency_tolerance(shift_db, faults):
    # 1 dB/GHz, so the running carrier sits shift_db away from the sized 10 GHz
    result = outcome(carrier=10e9 + shift_db * 1e9)
    assert len(judge(result, flat_densities(1.0), 10e9)) == faults


@pytest.mark.parametrize("margin, faults", [(10.1, 0), (9.9, 1)])
def test_floor_margin(margin, faults):
    floor = -105.0 + 10 * math.log10(crosscheck.SCALE) - margin
    assert len(judge(outcome(floor=floor), flat_densities(), 10e9)) == faults


@pytest.mark.parametrize("difference, faults", [(0.49, 0), (-0.49, 0), (0.51, 1), (-0.51, 1)])
def test_linearity_tolerance(difference, faults):
    result = outcome(check=-105.0 + difference)
    assert len(judge(result, flat_densities(), 10e9)) == faults


def test_carrier_outside_the_noise_grid_fails():
    with pytest.raises(CrosscheckError, match="outside the tank's"):
        flat_densities().tank_at(12.5e9)


# ---------------------------------------------------------------------------
# Densities of the core by simulation
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def core_netlist(tmp_path_factory):
    """vco_core's netlist, written from the sizes as make netlists writes it."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("views")
    schematic.write(json.loads(SIZES.read_text()), folder)
    shutil.copy(ROOT / "xschem" / "xschemrc", folder / "xschemrc")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", "xschemrc",
                             "--tcl", "set top_is_subckt 1; set undo_type memory",
                             "-o", ".", "-N", "vco_core.spice", "vco_core.sch"],
                            cwd=folder, env=dict(os.environ, HOME=str(home), PDK=KIT),
                            capture_output=True, text=True, timeout=RUN_TIMEOUT)
    path = folder / "vco_core.spice"
    if result.returncode != 0 or not path.is_file():
        pytest.fail(f"xschem exited {result.returncode}\n{result.stderr[-1500:]}")
    return path


@pytest.fixture(scope="module")
def densities(core_netlist, tmp_path_factory):
    setting = crosscheck.load_setting(SIZES, ROOT / "signoff" / "vco.limits.toml",
                                      core_netlist, ROOT / "models" / "inductor3.spice")
    elements = core_elements(core_netlist)
    resistors = crosscheck.bias_resistors(elements)
    folder = tmp_path_factory.mktemp("density")
    run_ngspice(crosscheck.density_run(setting, resistors, folder), setting)
    return read_densities(folder, resistors, mirror_devices(elements))


def kit_rppd(width, length):
    """The kit symbol's nominal rppd value, b = 0, in ohm (SI lengths)."""
    return 70.0e-6 / width + 260.0 * length / (width + 6.0e-9)


def test_resistors_at_the_operating_point(densities):
    # the operating point's small-signal value sits 2 to 3 % under the symbol's
    # nominal one for these lengths
    sizes = json.loads(SIZES.read_text())
    unit = sizes["gate_bias"]["unit_resistor"]
    string = kit_rppd(unit["w_um"] * 1e-6, unit["l_um"] * 1e-6)
    gate = kit_rppd(0.5e-6, rppd_length(1e3 * sizes["varactor_bias"]["resistance_kohm"],
                                        0.5) * 1e-6)
    for name, ohm in densities.resistance.items():
        expected = string if ".xbias." in name else gate
        assert ohm == pytest.approx(expected, rel=0.05), name
    # the string's units and one gate resistor a varactor half
    units = max(sizes["gate_bias"]["taps"])
    assert len(densities.resistance) == units + 2 * len(sizes["varactor"])


def test_tank_density_exceeds_the_tank_loss(densities):
    # F = S_i / (4 k T G) is at least one with the pair's noise added to the
    # tank's, and the noise testbench's Leeson figure puts it near 9
    sizes = json.loads(SIZES.read_text())
    frequency = 10.3e9
    inductance = sizes["tank"]["inductance_nh"] * 1e-9
    quality = sizes["tank"]["quality"]["tt"]
    loss = 1 / (quality * 2 * math.pi * frequency * inductance)
    factor = densities.tank_at(frequency) / (4 * 1.380649e-23 * KELVIN * loss)
    assert 1 < factor < 30

    # The netlist is the schematic, which carries none of the layout's
    # capacitance, so it resonates about 10 % above the extracted core.
    assert 10e9 < densities.resonance < 12.5e9


def test_mirror_feeds_the_top_tap(densities):
    assert set(densities.mirror) == {"xdut.xbias.xmn1", "xdut.xbias.xmp1",
                                     "xdut.xbias.xmp2", "xdut.xtail.xm2"}
    assert max(densities.mirror, key=densities.mirror.get) == "xdut.xbias.xmp2"
    assert 10e3 < densities.tap_impedance < 100e3

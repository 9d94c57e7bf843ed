# ============================================================================
# test_report.py : mismatch and crossing reports on small run folders
# ============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from chainsizer import report
from chainsizer.report import (ReportError, Spread, check_count, histogram, read_figures, read_rows,
                               read_values, row_samples)

ROOT            = Path(__file__).resolve().parents[1]
CASES           = ROOT / "tests" / "cases"
LIMITS          = ROOT / "signoff" / "vco.limits.toml"
CROSSINGS       = ROOT / "signoff" / "crossings.toml"
COMMAND_TIMEOUT = 60        # s

HEADER = "row,where,value,unit,netlist\n"

# the run folders are written afresh for each test by their generator
_generator = importlib.util.spec_from_file_location("mc_make_cases", CASES / "mc_make_cases.py")
mc_make_cases = importlib.util.module_from_spec(_generator)
_generator.loader.exec_module(mc_make_cases)


@pytest.fixture(scope="module")
def rows():
    return read_rows(LIMITS)


def copy_case(name, tmp_path):
    return mc_make_cases.write_case(name, tmp_path)


def mc_arguments(folder, samples=3, power=None, power_samples=3):
    arguments = ["mc", str(folder), "--samples", str(samples), "--corner", "tt",
                 "--limits", str(LIMITS), "--command", "signoff sim test", "--revision", "abc1234"]
    if power:
        arguments += ["--power-folder", str(power), "--power-corner", "ff_cold",
                      "--power-samples", str(power_samples), "--power-command", "signoff sim power"]
    return arguments


def crossing_arguments(folder, corners="ss_cold"):
    return ["crossings", str(folder), "--config", str(CROSSINGS), "--corners", corners,
            "--limits", str(LIMITS), "--command", "signoff sim test", "--revision", "abc1234"]


# ---------------------------------------------------------------------------
# Rows and limits
# ---------------------------------------------------------------------------

def test_rows_of_the_specification(rows):
    assert rows["alpha_mismatch"].figure == "negr.alpha"
    assert rows["alpha_mismatch"].minimum == 2 and rows["alpha_mismatch"].samples == 20
    assert rows["amplitude_mismatch"].minimum == 0.4
    assert rows["power"].maximum == 1.8
    assert rows["alpha_prediction"].maximum == 25
    assert rows["device_voltage"].stretch


@pytest.mark.parametrize("name, value, holds", [
    ("alpha",            1.9999, False),
    ("alpha",            2.0001, True),
    ("amplitude",        0.3999, False),
    ("amplitude",        0.4001, True),
    ("power",            1.8001, False),
    ("power",            1.7999, True),
    ("alpha_prediction", 25.001, False),
    ("alpha_prediction", 24.999, True),
])
def test_limit_just_past_and_inside(rows, name, value, holds):
    assert rows[name].holds(value) == holds
    assert (rows[name].margin(value) >= 0) == holds


def test_margin_sense(rows):
    assert rows["alpha"].margin(5.27) == pytest.approx(3.27)
    assert rows["power"].margin(1.73) == pytest.approx(0.07)


def test_missing_or_garbled_limits(tmp_path):
    with pytest.raises(ReportError, match="no such limits file"):
        read_rows(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "alpha"\nfigure = "negr.alpha"\nmin = [2\n')
    with pytest.raises(ReportError, match="not TOML"):
        read_rows(path)
    path.write_text('[[spec]]\nname = "alpha"\nfigure = "negr.alpha"\n')
    with pytest.raises(ReportError, match="neither min nor max"):
        read_rows(path)


# ---------------------------------------------------------------------------
# values.csv
# ---------------------------------------------------------------------------

def test_values_and_samples(tmp_path):
    values = read_values(copy_case("mc_run", tmp_path) / "spec" / "values.csv")
    samples = row_samples(values, "alpha_mismatch", "tt", "values.csv")
    assert samples == {1: 5.3, 2: 5.1, 3: 5.4}
    check_count(samples, 3, "alpha_mismatch")


@pytest.mark.parametrize("text, message", [
    ("",                                                        "empty file"),
    ("row,where,unit\nalpha,tt,\n",                             "no column value"),
    (HEADER + "alpha_mismatch,tt sample 1,5.3x,,schematic\n",   "'5.3x', not a number"),
    (HEADER + "alpha_mismatch,tt sample 1,,,schematic\n",       "'', not a number"),
    (HEADER + "alpha_mismatch,tt sample 1,nan,,schematic\n",    "not finite"),
    (HEADER + "alpha_mismatch,tt sample 1,5.3\n",               "3 fields, expected 5"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(ReportError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_row_without_samples_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "alpha,tt tune=0.5,5.3,,schematic\n"
                    "alpha_mismatch,ff_cold sample 1,5.3,,schematic\n")
    with pytest.raises(ReportError, match="row alpha_mismatch has no samples at tt"):
        row_samples(read_values(path), "alpha_mismatch", "tt", path)


def test_sample_given_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "alpha_mismatch,tt sample 1,5.3,,schematic\n"
                    "alpha_mismatch,tt sample 1,5.2,,schematic\n")
    with pytest.raises(ReportError, match="sample 1 twice"):
        row_samples(read_values(path), "alpha_mismatch", "tt", path)


@pytest.mark.parametrize("samples, asked, message", [
    ({1: 5.0, 2: 5.1},          3, "2 of the 3 samples asked, sample 3 did not run"),
    ({1: 5.0, 3: 5.1},          3, "sample 2 did not run"),
    ({1: 5.0, 2: 5.1, 4: 5.2},  3, "sample 4 is outside"),
])
def test_sample_count_fails(samples, asked, message):
    with pytest.raises(ReportError, match=message):
        check_count(samples, asked, "alpha_mismatch")


# ---------------------------------------------------------------------------
# post.log
# ---------------------------------------------------------------------------

def test_figures_and_notes(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("alpha = 5.28\nchainsizer measure: a note\nf_res_ghz = 10.7\n")
    figures = read_figures(path)
    assert figures.values == {"alpha": 5.28, "f_res_ghz": 10.7}
    assert figures.notes == ["chainsizer measure: a note"]


@pytest.mark.parametrize("text, message", [
    ("alpha = 5.2x\n",              "'5.2x' is not a number"),
    ("alpha = inf\n",               "not finite"),
    ("alpha = 5.2\nalpha = 5.3\n",  "printed twice"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "post.log"
    path.write_text(text)
    with pytest.raises(ReportError, match=message):
        read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(ReportError, match="post script did not run"):
        read_figures(tmp_path / "post.log")


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_least_sample_in_both_orders(rows, reverse):
    pairs = [(1, 5.4), (2, 5.1), (3, 5.3)]
    if reverse:
        pairs.reverse()
    spread = Spread(rows["alpha_mismatch"], "tt", dict(pairs), {})
    assert spread.worst_kind == "least"
    assert (spread.worst_sample, spread.worst) == (2, 5.1)
    assert spread.margin == pytest.approx(3.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_sample_in_both_orders(rows, reverse):
    pairs = [(1, 1.70), (2, 1.73), (3, 1.71)]
    if reverse:
        pairs.reverse()
    spread = Spread(rows["power"], "ff_cold", dict(pairs), {})
    assert spread.worst_kind == "greatest"
    assert (spread.worst_sample, spread.worst) == (2, 1.73)
    assert spread.margin == pytest.approx(0.07)


def test_equal_worst_takes_the_lower_sample(rows):
    spread = Spread(rows["alpha_mismatch"], "tt", {3: 5.1, 1: 5.4, 2: 5.1}, {})
    assert spread.worst_sample == 2


def test_mean_and_sigma_by_hand(rows):
    # 1, 2, 3 and 4 have mean 2.5 and squared deviations summing to 5,
    # so sigma with n - 1 is sqrt(5 / 3)
    spread = Spread(rows["alpha_mismatch"], "tt", {1: 1.0, 2: 2.0, 3: 3.0, 4: 4.0}, {})
    assert spread.mean == pytest.approx(2.5, rel=1e-12)
    assert spread.sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert spread.mean_margin_sigmas == pytest.approx(0.5 / math.sqrt(5 / 3), rel=1e-12)
    assert not spread.holds


def test_one_sample_is_no_spread(rows):
    with pytest.raises(ReportError, match="at least two"):
        Spread(rows["alpha_mismatch"], "tt", {1: 5.0}, {})


def test_histogram_bins_by_hand():
    # edges 1, 2, 3 and 4, the last bin closed: 1 | 2, 2.5 | 3, 4
    edges, counts = histogram([4.0, 2.0, 1.0, 3.0, 2.5], bins=3)
    assert edges.tolist() == pytest.approx([1.0, 2.0, 3.0, 4.0])
    assert counts.tolist() == [1, 2, 2]


def test_histogram_bin_count_and_total():
    # 60 samples give ceil(sqrt(60)) = 8 bins
    values = np.linspace(5.2, 5.6, 60)
    edges, counts = histogram(values)
    assert len(counts) == 8 and counts.sum() == 60


def test_histogram_of_equal_values():
    edges, counts = histogram([1.1, 1.1, 1.1], bins=2)
    assert counts.sum() == 3 and edges[0] < 1.1 < edges[-1]


def test_histogram_svg(rows):
    # five values give ceil(sqrt(5)) = 3 bins, edges 1, 2, 3 and 4: 1 | 2, 2.5 | 3, 4
    spread = Spread(rows["alpha_mismatch"], "tt", {1: 4.0, 2: 2.0, 3: 1.0, 4: 3.0, 5: 2.5},
                    {})
    text = report.histogram_svg(spread, "build/mc/spec")
    assert text.splitlines()[0] == ("<!-- written by chainsizer/report.py from "
                                    "build/mc/spec -->")
    root = ElementTree.fromstring(text)
    bins = [element for element in root.iter("{http://www.w3.org/2000/svg}rect")
            if element.get("class") == "bin"]
    assert [int(element.get("data-count")) for element in bins] == [1, 2, 2]


@pytest.mark.parametrize("values, lines", [
    ({1: 1.70, 2: 1.83, 3: 1.71}, 1),
    ({1: 1.70, 2: 1.73, 3: 1.71}, 0),
])
def test_histogram_marks_a_limit_inside_the_range(rows, values, lines):
    text = report.histogram_svg(Spread(rows["power"], "ff_cold", values, {}), "case")
    assert text.count('stroke-width="2"') == lines
    assert text.count(">limit</text>") == lines


# ---------------------------------------------------------------------------
# Mismatch report
# ---------------------------------------------------------------------------

def test_mismatch_report(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    power = copy_case("mc_power", tmp_path)
    assert report.main(mc_arguments(folder, power=power)) == 0
    text = (folder / "report.md").read_text()
    assert "| alpha_mismatch | negr.alpha | at least 2 | least, sample 2 | 5.1 | 3.1 |" in text
    assert ("| amplitude_mismatch | startup.vdiff_pk_v | at least 0.4 V | least, sample 3 | "
            "1.09 | 0.69 |") in text
    assert "| power | startup.power_mw | at most 1.8 mW | greatest, sample 2 | 1.73 | 0.07 |" \
        in text
    assert "| 1 to 3 |" in text and "`signoff sim test`" in text and "abc1234" in text
    assert "1.732 mW at ff_cold, tune 0.5, without mismatch" in text
    for name in ("alpha_mismatch_tt.svg", "amplitude_mismatch_tt.svg", "power_ff_cold.svg"):
        assert (folder / name).read_text().startswith("<!-- written by chainsizer/report.py")
    assert "alpha_mismatch tt: least 5.1 in sample 2" in capsys.readouterr().out


def test_mismatch_report_sigma_by_hand(tmp_path):
    # alpha 5.3, 5.1 and 5.4: mean 5.2667, squared deviations 0.046667, sigma 0.1528,
    # and the mean lies 3.2667 / 0.1528 = 21.4 sigma inside the limit of 2
    folder = copy_case("mc_run", tmp_path)
    assert report.main(mc_arguments(folder)) == 0
    text = (folder / "report.md").read_text()
    assert "| 5.267 | 0.153 | 21.4 | yes |" in text


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    assert report.main(mc_arguments(folder, samples=4)) == 1
    assert "3 of the 4 samples asked, sample 4 did not run" in capsys.readouterr().err
    assert not (folder / "report.md").exists()


def test_sample_that_did_not_run_fails(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    shutil.rmtree(folder / "spec" / "negr" / "tt_sample_2")
    assert report.main(mc_arguments(folder)) == 1
    assert "sample 2 did not run" in capsys.readouterr().err


def test_sample_without_its_figure_fails(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    (folder / "spec" / "startup" / "tt_sample_3" / "post.log").write_text(
        "chainsizer measure: startup.txt: no such file\n")
    assert report.main(mc_arguments(folder)) == 1
    assert "no vdiff_pk_v (chainsizer measure: startup.txt: no such file)" \
        in capsys.readouterr().err


def test_values_against_post_log(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    path = folder / "spec" / "negr" / "tt_sample_1" / "post.log"
    path.write_text(path.read_text().replace("alpha = 5.3", "alpha = 5.31"))
    assert report.main(mc_arguments(folder)) == 1
    assert "sample 1 is 5.3, but its post.log prints 5.31" in capsys.readouterr().err


def test_garbled_values_stop_the_report(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    path = folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("5.4,", "5.4e,"))
    assert report.main(mc_arguments(folder)) == 1
    assert "'5.4e', not a number" in capsys.readouterr().err


def test_missing_seed_fails(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    (folder / "spec" / "negr" / "tt_sample_3" / "run.sp").write_text("* run at tt\n")
    assert report.main(mc_arguments(folder)) == 1
    assert "0 '.option seed' lines" in capsys.readouterr().err


def test_missed_sample_fails_after_the_report(tmp_path, capsys):
    # 1.9999 is just past the alpha_mismatch limit of 2
    folder = copy_case("mc_run", tmp_path)
    for path in (folder / "spec" / "values.csv",
                 folder / "spec" / "negr" / "tt_sample_2" / "post.log"):
        path.write_text(path.read_text().replace("5.1", "1.9999"))
    assert report.main(mc_arguments(folder)) == 1
    assert "missed under mismatch: alpha_mismatch at tt" in capsys.readouterr().err
    assert "| -0.0001 |" in (folder / "report.md").read_text()


def test_fewer_power_samples_than_asked_fail(tmp_path, capsys):
    folder = copy_case("mc_run", tmp_path)
    power = copy_case("mc_power", tmp_path)
    assert report.main(mc_arguments(folder, power=power, power_samples=4)) == 1
    assert "3 of the 4 samples asked" in capsys.readouterr().err


def test_mismatch_command(tmp_path):
    folder = copy_case("mc_run", tmp_path)
    result = subprocess.run([sys.executable, "-m", "chainsizer.report",
                             *mc_arguments(folder, samples=5)], cwd=ROOT,
                            capture_output=True, text=True, timeout=COMMAND_TIMEOUT)
    assert result.returncode == 1
    assert result.stderr.startswith("chainsizer report: ")


# ---------------------------------------------------------------------------
# Crossing report
# ---------------------------------------------------------------------------

def test_alpha_from_the_records_by_hand(tmp_path, capsys):
    # b rises through zero halfway from 10 to 11 GHz, where g is -3 mS on and
    # 1.25 mS off, so alpha is 4.25 / 1.25 = 3.4
    folder = copy_case("crossing_run", tmp_path)
    assert report.main(crossing_arguments(folder)) == 0
    text = (folder / "report.md").read_text()
    assert "| ss_cold | 1.7999 | 0.4001 | 1.1959 | 10.548 | 3.4 | left out |" in text
    assert "| ss_cold | ss | 1.08 | -40 | wcs, wcs | 1.318 |" in text
    assert "negr.alpha_error_pct is left out at ss_cold, because the post script stopped" \
        in text
    assert "| alpha_prediction | at most 25 % | not measured |" in text


def test_crossing_just_past_every_limit(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    assert report.main(crossing_arguments(folder, "ss_cold,ff_wcs")) == 1
    error = capsys.readouterr().err
    for row in ("power", "amplitude", "alpha", "alpha_prediction"):
        assert f" {row} at ff_wcs" in error
    assert "device_voltage" not in error
    text = (folder / "report.md").read_text()
    assert "| ff_wcs | 1.8001 | 0.003 | 1.5001 | left out | 1.999 | 25.001 |" in text
    assert "| power | at most 1.8 mW | met | missed |" in text
    assert "| device_voltage | at most 1.5 V | met (stretch) | missed (stretch) |" in text
    assert "startup.f_osc_ghz is left out at ff_wcs, because the core does not oscillate" \
        in text


def test_other_post_failure_stops_the_crossing_report(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    (folder / "spec" / "negr" / "ss_cold" / "post.log").write_text(
        "chainsizer measure: negr_on.txt: no such file\n")
    assert report.main(crossing_arguments(folder)) == 1
    assert "no alpha (chainsizer measure: negr_on.txt: no such file)" in capsys.readouterr().err


def test_garbled_negr_record_stops_the_crossing_report(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    path = folder / "spec" / "negr" / "ss_cold" / "negr_off.txt"
    path.write_text(path.read_text().replace("e-03", "x-03", 1))
    assert report.main(crossing_arguments(folder)) == 1
    assert "not a number" in capsys.readouterr().err


def test_negr_at_another_supply_fails(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    (folder / "spec" / "negr" / "ss_cold" / "negr_point.txt").write_text(
        "tune = 0.5\nvdd = 1.2\n")
    assert report.main(crossing_arguments(folder)) == 1
    assert "but ss_cold runs at 1.08 V" in capsys.readouterr().err


def test_negr_at_another_tune_fails(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    (folder / "spec" / "negr" / "ss_cold" / "negr_point.txt").write_text(
        "tune = 1\nvdd = 1.08\n")
    assert report.main(crossing_arguments(folder)) == 1
    assert "but the crossings run at tune 0.5" in capsys.readouterr().err


def test_missing_crossing_run_fails(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    assert report.main(crossing_arguments(folder, "ss_cold,ss_bcs")) == 1
    assert "ss_bcs/post.log: no such file" in capsys.readouterr().err


def test_startup_without_a_figure_fails(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    path = folder / "spec" / "startup" / "ss_cold" / "post.log"
    path.write_text(path.read_text().replace("f_osc_ghz = 10.548\n", ""))
    assert report.main(crossing_arguments(folder)) == 1
    assert "no f_osc_ghz and no note that the core is dead" in capsys.readouterr().err


def test_unknown_crossing_fails(tmp_path, capsys):
    folder = copy_case("crossing_run", tmp_path)
    assert report.main(crossing_arguments(folder, "nokit_cold")) == 1
    assert "no corner 'nokit_cold'" in capsys.readouterr().err


def test_crossing_config_holds_the_crossings():
    from chainsizer.corners import load_corners
    corners = {corner.name: corner for corner in load_corners(CROSSINGS)}
    assert set(corners) == {"tt", "ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs"}
    settings = {name: (corner.process, corner.vdd, corner.temp, corner.res, corner.cap,
                       corner.params["tm2_scale"]) for name, corner in corners.items()}
    assert settings["ss_cold"] == ("ss", 1.08, -40, "wcs", "wcs", 1.318)
    assert settings["ff_hot_low"] == ("ff", 1.08, 125, "bcs", "bcs", 0.682)
    assert settings["ss_bcs"] == ("ss", 1.08, 125, "bcs", "bcs", 0.682)
    assert settings["ff_wcs"] == ("ff", 1.32, -40, "wcs", "wcs", 1.318)


def test_crossing_config_repeats_the_typical_corner():
    from chainsizer.corners import corner_by_name, load_corners
    assert corner_by_name(load_corners(CROSSINGS), "tt") == corner_by_name(load_corners(LIMITS),
                                                                            "tt")

# ============================================================================
# test_schematic_table.py : rows held on the schematic, from sim output
# ============================================================================

from pathlib import Path

import pytest

from chainsizer import schematic_table

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ff_cold")

LIMITS = '''
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"
[[corner]]
name = "ff_cold"

[[spec]]
name   = "alpha"
figure = "negr.alpha"
min    = 2
at     = {tune = [0, 0.5, 1]}

[[spec]]
name   = "power"
figure = "startup.power_mw"
max    = 1.8
unit   = "mW"
at     = {tune = [0, 0.5, 1]}

[[spec]]
name    = "f_low"
figure  = "tuning.f_min_ghz"
max     = 9.5
unit    = "GHz"
corners = ["tt"]

[[spec]]
name    = "alpha_mismatch"
figure  = "negr.alpha"
min     = 2
samples = 3

[[spec]]
name    = "device_voltage"
figure  = "startup.v_stress_v"
max     = 1.5
unit    = "V"
at      = {tune = [0, 0.5, 1]}
stretch = true
'''

CONFIG = '''
[[spec]]
name    = "power_mismatch"
figure  = "startup.power_mw"
max     = 1.8
samples = 2
corners = ["ff_cold"]
unit    = "mW"
'''

UNITS = {"power": "mW", "f_low": "GHz", "power_mismatch": "mW", "device_voltage": "V"}
LIMIT_TEXT = {"alpha": "at least 2", "power": "at most 1.8", "f_low": "at most 9.5",
              "alpha_mismatch": "at least 2", "device_voltage": "at most 1.5",
              "power_mismatch": "at most 1.8"}
MINIMUM = {"alpha", "alpha_mismatch"}
LIMIT = {"alpha": 2, "power": 1.8, "f_low": 9.5, "alpha_mismatch": 2, "device_voltage": 1.5,
         "power_mismatch": 1.8}


def good_values():
    """{row: {where: value}} with every row met."""
    tunes = ("0", "0.5", "1")
    values = {
        "alpha": {f"{corner} tune={tune}": 3.0 + 0.1 * index
                  for index, (corner, tune) in enumerate((c, t) for c in CORNERS for t in tunes)},
        "power": {f"{corner} tune={tune}": 1.5 for corner in CORNERS for tune in tunes},
        "f_low": {"tt": 9.3},
        "alpha_mismatch": {f"tt sample {sample}": 4.0 + 0.1 * sample for sample in (1, 2, 3)},
        "device_voltage": {f"{corner} tune={tune}": 1.2 for corner in CORNERS for tune in tunes},
        "power_mismatch": {f"ff_cold sample {sample}": 1.6 for sample in (1, 2)},
    }
    return values


def printed_line(row, values):
    """The row line as signoff sim prints it."""
    pick = min if row in MINIMUM else max
    where = pick(values, key=values.get)
    worst = values[where]
    holds = worst >= LIMIT[row] if row in MINIMUM else worst <= LIMIT[row]
    unit = f" {UNITS[row]}" if row in UNITS else ""
    numbers = sorted(values.values())
    outside = [value for value in numbers
               if (value < LIMIT[row] if row in MINIMUM else value > LIMIT[row])]
    line = (f"row {row}, {'met' if holds else 'missed'} on the schematic: {worst:g}{unit} "
            f"({LIMIT_TEXT[row]}) at {where}")
    if len(numbers) == 1:
        return line
    tail = f", {len(outside)} outside" if outside else ""
    return f"{line}; {len(numbers)} values from {numbers[0]:.5g} to {numbers[-1]:.5g}{tail}"


def write_run(folder, values, pending="", netlist="schematic", printed=None):
    folder = Path(folder)
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "config.toml").write_text(CONFIG)
    (folder / "pending").write_text(pending)
    lines = ["row,where,value,unit,netlist"]
    for row, places in values.items():
        for where, value in places.items():
            lines.append(f"{row},{where},{value:g},{UNITS.get(row, '')},{netlist}")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    if printed is None:
        printed = ["negr tt tune=0: alpha=3"] + [printed_line(row, places)
                                                 for row, places in values.items() if places]
    (folder / "sim.log").write_text("\n".join(printed) + "\nNot a sign-off.\n")
    return folder


def sim_status(folder):
    """signoff sim's exit status for the run: 1 when a binding row missed."""
    log = folder / "sim.log"
    lines = log.read_text().splitlines() if log.is_file() else []
    binding_missed = any(", missed on" in line or ", not measured" in line
                         for line in lines if not line.startswith("row device_voltage"))
    return 1 if binding_missed else 0


def run(folder, capsys, status=None):
    status = sim_status(folder) if status is None else status
    status = schematic_table.main([str(folder), "--limits", str(folder / "limits.toml"),
                                   "--config", str(folder / "config.toml"),
                                   "--pending", str(folder / "pending"),
                                   "--command", "signoff sim ...", "--revision", "abc1234",
                                   "--sim-status", str(status)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ---------------------------------------------------------------------------
# Rows held and missed
# ---------------------------------------------------------------------------

def test_every_row_met_passes(tmp_path, capsys):
    status, out, err = run(write_run(tmp_path, good_values()), capsys)
    assert status == 0, err
    table = (tmp_path / "table.md").read_text()
    assert "| alpha | at least 2 | 3 (tune=0) | 3.3 (tune=0) | 3.6 (tune=0) | met |" in table
    assert "| f_low | at most 9.5 GHz | 9.3 |  |  | met |" in table
    assert "| power_mismatch | at most 1.8 mW |  |  | 1.6 (worst of 2, sample 1) | met |" in table


@pytest.mark.parametrize("row, where, value, holds", [
    ("alpha", "ss_hot tune=1", 2.0,    True),
    ("alpha", "ss_hot tune=1", 1.999,  False),
    ("power", "ff_cold tune=0", 1.8,   True),
    ("power", "ff_cold tune=0", 1.801, False),
    ("f_low", "tt", 9.5,               True),
    ("f_low", "tt", 9.501,             False),
    ("alpha_mismatch", "tt sample 2", 1.999, False),
    ("power_mismatch", "ff_cold sample 2", 1.801, False),
])
def test_row_at_and_past_its_limit(tmp_path, capsys, row, where, value, holds):
    values = good_values()
    values[row][where] = value
    status, out, err = run(write_run(tmp_path, values), capsys)
    assert status == (0 if holds else 1)
    if not holds:
        assert f"row {row} missed on the schematic: {value:g}" in err


@pytest.mark.parametrize("first, second", [(2.5, 2.2), (2.2, 2.5)])
def test_worst_of_a_minimum_row_in_both_orders(tmp_path, capsys, first, second):
    values = good_values()
    values["alpha"]["tt tune=0"] = first
    values["alpha"]["tt tune=1"] = second
    status, _, err = run(write_run(tmp_path, values), capsys)
    assert status == 0, err
    where = "tune=0" if first < second else "tune=1"
    assert f"| alpha | at least 2 | 2.2 ({where}) |" in (tmp_path / "table.md").read_text()


@pytest.mark.parametrize("first, second", [(1.7, 1.4), (1.4, 1.7)])
def test_worst_of_a_maximum_row_in_both_orders(tmp_path, capsys, first, second):
    values = good_values()
    values["power"]["ss_hot tune=0"] = first
    values["power"]["ss_hot tune=0.5"] = second
    status, _, err = run(write_run(tmp_path, values), capsys)
    assert status == 0, err
    where = "tune=0" if first > second else "tune=0.5"
    assert f"| 1.7 ({where}) |" in (tmp_path / "table.md").read_text()


def test_stretch_row_missed_does_not_fail(tmp_path, capsys):
    values = good_values()
    values["device_voltage"]["ff_cold tune=1"] = 1.71
    status, _, err = run(write_run(tmp_path, values), capsys)
    assert status == 0, err
    assert "| device_voltage | at most 1.5 V |" in (tmp_path / "table.md").read_text()
    assert "missed (stretch)" in (tmp_path / "table.md").read_text()


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------

def test_listed_miss_passes_and_is_printed(tmp_path, capsys):
    values = good_values()
    values["f_low"]["tt"] = 10.2
    pending = "chainsizer:schematic_table:f_low  f_low on the schematic is 10.2 GHz\n"
    status, out, err = run(write_run(tmp_path, values, pending=pending), capsys)
    assert status == 0, err
    assert "listed miss: row f_low 10.2 GHz (at most 9.5 GHz) at tt" in out
    assert "| f_low | at most 9.5 GHz | 10.2 |  |  | missed, listed |" in out


def test_listed_row_that_is_met_fails(tmp_path, capsys):
    pending = "chainsizer:schematic_table:f_low  f_low on the schematic is 10.2 GHz\n"
    status, _, err = run(write_run(tmp_path, good_values(), pending=pending), capsys)
    assert status == 1
    assert "must leave the pending list" in err


@pytest.mark.parametrize("pending, message", [
    ("chainsizer:schematic_table  not narrowed\n", "must be narrowed"),
    ("chainsizer:schematic_table:device_voltage  a stretch row\n", "must leave the pending"),
    ("chainsizer:schematic_table:slew  no such row\n", "names no row"),
    ("chainsizer:schematic_table:  empty\n", "empty or listed twice"),
])
def test_badly_listed_rows_fail(tmp_path, capsys, pending, message):
    status, _, err = run(write_run(tmp_path, good_values(), pending=pending), capsys)
    assert status == 1
    assert message in err


# ---------------------------------------------------------------------------
# Missing and garbled output
# ---------------------------------------------------------------------------

UNMEASURED_LINE = ("row {row}, not measured: 1 of 3 runs gave no value: at tt, the post of "
                   "bench startup exited with 1")


@pytest.mark.parametrize("row", ["power", "device_voltage"])
def test_row_not_measured_fails(tmp_path, capsys, row):
    values = good_values()
    values[row] = {}
    printed = [printed_line(name, places) for name, places in values.items() if places]
    printed.append(UNMEASURED_LINE.format(row=row))
    status, _, err = run(write_run(tmp_path, values, printed=printed), capsys)
    assert status == 1
    assert f"row {row} not measured on the schematic: 1 of 3 runs" in err


def test_listed_row_not_measured_passes(tmp_path, capsys):
    values = good_values()
    values["device_voltage"] = {}
    printed = [printed_line(name, places) for name, places in values.items() if places]
    printed.append(UNMEASURED_LINE.format(row="device_voltage"))
    pending = "chainsizer:schematic_table:device_voltage  the startup post fails at tt\n"
    status, out, err = run(write_run(tmp_path, values, pending=pending, printed=printed),
                           capsys)
    assert status == 0, err
    assert "listed miss: row device_voltage not measured" in out
    assert "| device_voltage | at most 1.5 V |  |  |  | not measured, listed |" in out


@pytest.mark.parametrize("row, old, new", [
    ("power", " on the schematic", ""),
    ("power", "9 values", "nine values"),
    ("f_low", " at tt", ""),
])
def test_garbled_row_line_fails(tmp_path, capsys, row, old, new):
    values = good_values()
    printed = [printed_line(name, places) for name, places in values.items()]
    index = list(values).index(row)
    assert old in printed[index]
    printed[index] = printed[index].replace(old, new)
    status, _, err = run(write_run(tmp_path, values, printed=printed), capsys)
    assert status == 1
    assert "cannot read the row line" in err


def test_missing_row_line_fails(tmp_path, capsys):
    values = good_values()
    printed = [printed_line(row, places) for row, places in values.items() if row != "power"]
    status, _, err = run(write_run(tmp_path, values, printed=printed), capsys)
    assert status == 1
    assert "printed no line for row power" in err


def test_printed_verdict_against_the_values_fails(tmp_path, capsys):
    values = good_values()
    printed = [printed_line(row, places) for row, places in values.items()]
    printed[0] = printed[0].replace(", met on", ", missed on")
    status, _, err = run(write_run(tmp_path, values, printed=printed), capsys)
    assert status == 1
    assert "printed as missed" in err


def test_printed_worst_against_the_values_fails(tmp_path, capsys):
    values = good_values()
    printed = [printed_line(row, places) for row, places in values.items()]
    values["alpha"]["tt tune=0"] = 2.9
    status, _, err = run(write_run(tmp_path, values, printed=printed), capsys)
    assert status == 1
    assert "printed worst 3" in err


@pytest.mark.parametrize("row, where", [("power", "ss_hot tune=0.5"),
                                        ("alpha_mismatch", "tt sample 3"),
                                        ("f_low", "tt")])
def test_place_that_did_not_run_fails(tmp_path, capsys, row, where):
    values = good_values()
    del values[row][where]
    status, _, err = run(write_run(tmp_path, values), capsys)
    assert status == 1
    assert f"row {row} has no value" in err or f"printed no line for row {row}" in err


def test_value_at_a_place_not_run_fails(tmp_path, capsys):
    values = good_values()
    values["f_low"]["ss_hot"] = 9.0
    status, _, err = run(write_run(tmp_path, values), capsys)
    assert status == 1
    assert "where it is not run" in err


def test_extracted_values_fail(tmp_path, capsys):
    status, _, err = run(write_run(tmp_path, good_values(), netlist="extracted"), capsys)
    assert status == 1
    assert "not the schematic" in err


def test_garbled_value_fails(tmp_path, capsys):
    folder = write_run(tmp_path, good_values())
    text = (folder / "spec" / "values.csv").read_text().replace("9.3", "9.3.1")
    (folder / "spec" / "values.csv").write_text(text)
    status, _, err = run(folder, capsys)
    assert status == 1
    assert "not a number" in err


@pytest.mark.parametrize("name", ["sim.log", "spec/values.csv", "pending", "limits.toml"])
def test_missing_input_fails(tmp_path, capsys, name):
    folder = write_run(tmp_path, good_values())
    (folder / name).unlink()
    status, _, err = run(folder, capsys)
    assert status == 1
    assert "no such" in err


def test_command_and_revision_are_required(tmp_path, capsys):
    folder = write_run(tmp_path, good_values())
    status = schematic_table.main([str(folder), "--limits", str(folder / "limits.toml"),
                                   "--config", str(folder / "config.toml"),
                                   "--pending", str(folder / "pending"),
                                   "--command", " ", "--revision", "abc1234",
                                   "--sim-status", "0"])
    assert status == 1
    assert "must be given" in capsys.readouterr().err


def test_project_rows_read():
    rows = schematic_table.read_rows(ROOT / "signoff" / "vco.limits.toml")
    assert rows["alpha"].tunes == (0.0, 0.5, 1.0)
    assert rows["f_low"].corners == ("tt",)
    assert schematic_table.read_corners(ROOT / "signoff" / "vco.limits.toml") == list(CORNERS)


@pytest.mark.parametrize("missed, status", [(False, 1), (True, 0)])
def test_sim_status_against_the_table_fails(tmp_path, capsys, missed, status):
    values = good_values()
    pending = ""
    if missed:
        values["f_low"]["tt"] = 10.2
        pending = "chainsizer:schematic_table:f_low  listed\n"
    status, _, err = run(write_run(tmp_path, values, pending=pending), capsys, status=status)
    assert status == 1
    assert "but the table finds" in err

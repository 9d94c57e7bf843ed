# ============================================================================
# schematic_table.py : specification rows held on the schematic
# ============================================================================

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from chainsizer.report import ReportError, read_rows, read_values

GENERATOR   = "chainsizer/schematic_table.py"
PENDING_KEY = "chainsizer:schematic_table"
NETLIST     = "schematic"
AGREEMENT   = 1e-5      # relative, printed worst value against values.csv, both to 6 digits

ROW_LINE   = re.compile(r"row (\w+), (met|missed) on the schematic: (\S+) .*? at [^;]+")
SPREAD     = re.compile(r"(\d+) values from \S+ to \S+(?:, \d+ outside)?")
UNMEASURED = re.compile(r"row (\w+), not measured: (.+)")
WHERE_TEXT = re.compile(r"(\w+)(?: tune=(\S+)| sample (\d+))?")



class TableError(ReportError):
    """The schematic run's output is missing, garbled or disagrees with itself."""


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Printed:
    row: str
    met: bool
    worst: float
    count: int
    line: int
    reason: str = ""    # why signoff sim measured nothing, for a row not measured

    @property
    def measured(self):
        return not self.reason


def read_printed(path):
    """{row: Printed} of the 'row NAME, met|missed on the schematic' lines that
    signoff sim printed. Any other line that opens with 'row ' is garbled."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file, so the output of signoff sim was not kept")
    printed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text.startswith("row "):
            continue
        unmeasured = UNMEASURED.fullmatch(text)
        if unmeasured:
            name, reason = unmeasured.groups()
            if name in printed:
                raise TableError(f"{path}:{number}: row {name} is printed twice")
            printed[name] = Printed(name, False, math.nan, 0, number, reason)
            continue
        head, _, tail = text.partition("; ")
        match = ROW_LINE.fullmatch(head)
        spread = SPREAD.fullmatch(tail) if tail else None
        if not match or (tail and not spread):
            raise TableError(f"{path}:{number}: cannot read the row line {text!r}")
        name, verdict, worst = match.groups()
        count = spread.group(1) if spread else 1
        if name in printed:
            raise TableError(f"{path}:{number}: row {name} is printed twice")
        try:
            value = float(worst)
        except ValueError:
            raise TableError(f"{path}:{number}: row {name} worst value {worst!r} "
                             f"is not a number") from None
        printed[name] = Printed(name, verdict == "met", value, int(count), number)
    return printed


def read_corners(path):
    """Corner names of a limits file, in its order."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TableError(f"{path}: no such limits file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not TOML ({error})") from None
    corners = [entry.get("name") for entry in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise TableError(f"{path}: no named [[corner]] entries")
    return corners


def read_listed(path):
    """Rows narrowed from chainsizer:schematic_table in the pending list."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such pending list")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == PENDING_KEY:
            raise TableError(f"{path}:{number}: {PENDING_KEY} must be narrowed to one row a "
                             f"miss ({PENDING_KEY}:ROW) once the table runs")
        if key.startswith(PENDING_KEY + ":"):
            row = key[len(PENDING_KEY) + 1:]
            if not row or row in listed:
                raise TableError(f"{path}:{number}: {key} is empty or listed twice")
            listed[row] = number
    return listed


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

@dataclass
class Result:
    row: object
    worst: dict         # corner: (value, where)
    overall: tuple      # (value, where) of the worst place
    count: int
    met: bool
    listed: bool = False
    reason: str = ""    # why it was not measured

    @property
    def status(self):
        if self.reason:
            state = "not measured"
        else:
            state = "met" if self.met else "missed"
        if self.row.stretch and not self.reason:
            return f"{state} (stretch)"
        if self.met:
            return state
        return f"{state}, listed" if self.listed else state

    @property
    def failed(self):
        """Not measured, or a binding row missed."""
        return bool(self.reason) or not (self.met or self.row.stretch)


def places(row, corners):
    """Places that a row is run at, as (corner, tune, sample) keys."""
    if row.samples:
        return {(corner, None, sample) for corner in (row.corners or corners[:1])
                for sample in range(1, row.samples + 1)}
    tunes = row.tunes or (None,)
    return {(corner, tune, None) for corner in (row.corners or corners) for tune in tunes}


def place_of(where, source):
    match = WHERE_TEXT.fullmatch(where)
    if not match:
        raise TableError(f"{source}: cannot read the place {where!r}")
    corner, tune, sample = match.groups()
    try:
        return (corner, float(tune) if tune is not None else None,
                int(sample) if sample is not None else None)
    except ValueError:
        raise TableError(f"{source}: cannot read the place {where!r}") from None


def worse(row, first, second):
    """The worse of two values by the row's limit."""
    if row.minimum is not None:
        return min(first, second)
    return max(first, second)


def judge_row(row, values, corners, source):
    found = {}
    for value in values:
        if value.row != row.name:
            continue
        key = place_of(value.where, f"{source}:{value.line}")
        if key in found:
            raise TableError(f"{source}:{value.line}: row {row.name} at {value.where} twice")
        found[key] = value
    expected = places(row, corners)
    absent = sorted(expected - set(found), key=str)
    if absent:
        corner, tune, sample = absent[0]
        what = (f" sample {sample}" if sample else "") + (f" tune={tune:g}" if tune is not None
                                                         else "")
        raise TableError(f"{source}: row {row.name} has no value at {corner}{what} "
                         f"({len(absent)} places missing)")
    extra = sorted(set(found) - expected, key=str)
    if extra:
        raise TableError(f"{source}:{found[extra[0]].line}: row {row.name} at "
                         f"{found[extra[0]].where}, where it is not run")

    worst = {}
    for (corner, _, _), value in sorted(found.items(), key=lambda item: item[1].line):
        if corner not in worst or worse(row, value.value, worst[corner][0]) != worst[corner][0]:
            worst[corner] = (value.value, value.where)
    overall = None
    for corner in corners:
        if corner in worst and (overall is None
                                or worse(row, worst[corner][0], overall[0]) != overall[0]):
            overall = worst[corner]
    return Result(row, worst, overall, len(found), row.holds(overall[0]))


def check_printed(result, printed, source):
    """The row line that signoff sim printed must agree with the values."""
    line = printed.get(result.row.name)
    if line is None:
        raise TableError(f"{source}: signoff sim printed no line for row {result.row.name}")
    if line.met != result.met:
        raise TableError(f"{source}:{line.line}: row {result.row.name} printed as "
                         f"{'met' if line.met else 'missed'}, but its worst value "
                         f"{result.overall[0]:g} is {'met' if result.met else 'missed'}")
    if not math.isclose(line.worst, result.overall[0], rel_tol=AGREEMENT):
        raise TableError(f"{source}:{line.line}: row {result.row.name} printed worst "
                         f"{line.worst:g}, the values give {result.overall[0]:g}")
    if line.count != result.count:
        raise TableError(f"{source}:{line.line}: row {result.row.name} printed over "
                         f"{line.count} values, the values hold {result.count}")


def quantity(value, row):
    return f"{value:g} {row.unit}" if row.unit else f"{value:g}"


def judge(rows, values, printed, corners, listed, source):
    """Results of every row, and the errors that fail the table."""
    for value in values:
        if value.netlist != NETLIST:
            raise TableError(f"{source}:{value.line}: row {value.row} ran on the "
                             f"{value.netlist or 'netlist the file does not name'}, "
                             f"not the schematic")
    results, errors = [], []
    for row in rows.values():
        line = printed.get(row.name)
        if line is not None and not line.measured:
            result = Result(row, {}, (math.nan, ""), 0, False, reason=line.reason)
        else:
            result = judge_row(row, values, corners, source)
            check_printed(result, printed, source)
        result.listed = row.name in listed
        if result.failed and not result.listed:
            if result.reason:
                errors.append(f"row {row.name} not measured on the schematic: {result.reason}")
            else:
                errors.append(f"row {row.name} missed on the schematic: "
                              f"{quantity(result.overall[0], row)} ({row.limit_text}) "
                              f"at {result.overall[1]}")
        if result.listed and not result.failed:
            errors.append(f"row {row.name} is {'met' if result.met else 'a stretch row'} on "
                          f"the schematic, so {PENDING_KEY}:{row.name} must leave the "
                          f"pending list")
        results.append(result)
    for name in sorted(set(listed) - set(rows)):
        errors.append(f"{PENDING_KEY}:{name} names no row")
    return results, errors


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def cell_text(result, corner):
    if corner not in result.worst:
        return ""
    value, where = result.worst[corner]
    place = where.split(" ", 1)[1] if " " in where else ""
    if result.row.samples:
        place = f"worst of {result.row.samples}, {place}"
    return f"{value:.4g}" + (f" ({place})" if place else "")


def table_text(results, corners, command, revision):
    lines = [f"<!-- written by {GENERATOR} from the output of the command below -->", "",
             "Specification rows on the schematic, the worst value at each corner.", "",
             "| Row | Limit | " + " | ".join(corners) + " | Status |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for result in results:
        lines.append(f"| {result.row.name} | {result.row.limit_text} | "
                     + " | ".join(cell_text(result, corner) for corner in corners)
                     + f" | {result.status} |")
    lines += ["", f"Run: `{command}` on {revision}.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chainsizer.schematic_table")
    parser.add_argument("folder", help="the --out folder of signoff sim, with its sim.log")
    parser.add_argument("--limits", default="signoff/vco.limits.toml")
    parser.add_argument("--config", default="signoff/vco.toml", help="for the own rows")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--command", required=True, help="the signoff sim command run")
    parser.add_argument("--revision", required=True, help="commit the run used")
    parser.add_argument("--sim-status", type=int, required=True,
                        help="exit status of signoff sim, non-zero exactly when a binding row "
                             "missed or a run failed")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder)
    try:
        if not arguments.command.strip() or not arguments.revision.strip():
            raise TableError("the command and the commit of the run must be given")
        rows = read_rows(arguments.limits)
        for name, row in read_rows(arguments.config).items():
            if name in rows:
                raise TableError(f"{arguments.config}: row {name} is also in {arguments.limits}")
            rows[name] = row
        corners = read_corners(arguments.limits)
        values_path = folder / "spec" / "values.csv"
        values = read_values(values_path)
        printed = read_printed(folder / "sim.log")
        listed = read_listed(arguments.pending)
        results, errors = judge(rows, values, printed, corners, listed, values_path)
        text = table_text(results, corners, arguments.command, arguments.revision)
        (folder / "table.md").write_text(text)
    except (ReportError, OSError) as error:
        print(f"chainsizer schematic-table: {error}", file=sys.stderr)
        return 1

    print(text)
    for result in results:
        if result.listed and result.failed and result.reason:
            print(f"listed miss: row {result.row.name} not measured: {result.reason}")
        elif result.listed and result.failed:
            print(f"listed miss: row {result.row.name} "
                  f"{quantity(result.overall[0], result.row)} ({result.row.limit_text}) "
                  f"at {result.overall[1]}")
    binding_failed = any(result.failed and not result.row.stretch for result in results)
    if binding_failed != (arguments.sim_status != 0):
        errors.append(f"signoff sim exited {arguments.sim_status}, but the table finds "
                      f"{'a' if binding_failed else 'no'} binding row missed or not measured")
    for error in errors:
        print(f"chainsizer schematic-table: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())

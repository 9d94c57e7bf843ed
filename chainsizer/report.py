# ============================================================================
# report.py : mismatch and corner-crossing study reports
# ============================================================================

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chainsizer.corners import CornerError, corner_by_name, load_corners
from chainsizer.measure import NEGR_COLUMNS, MeasureError, negr_figures, read_point, read_record

GENERATOR = "chainsizer/report.py"

VALUE_COLUMNS    = ("row", "where", "value")
SAMPLE_WHERE     = re.compile(r"(\w+) sample (\d+)")
FIGURE_LINE      = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
SEED_LINE        = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\s*$", re.MULTILINE)
AGREEMENT        = 1e-5     # relative, values.csv against post.log, both printed to 6 digits
SUPPLY_TOLERANCE = 1e-3     # V, negr_point.txt against the crossing's vdd
CROSSING_TUNE    = 0.5      # of vdd, the decks' own default
TUNE_TOLERANCE   = 1e-3
DEAD_NOTE        = "no steady oscillation"

# crossing table columns: figure, row of the specification or None
CROSSING_FIGURES = (
    ("startup.power_mw",        "power"),
    ("startup.vdiff_pk_v",      "amplitude"),
    ("startup.v_stress_v",      "device_voltage"),
    ("startup.f_osc_ghz",       None),
    ("negr.alpha",              "alpha"),
    ("negr.alpha_error_pct",    "alpha_prediction"),
)

# histogram area in px
WIDTH, HEIGHT = 560, 340
LEFT, RIGHT, TOP, BOTTOM = 60, 20, 40, 60
BAR_COLOUR = "#1f5fa8"


class ReportError(ValueError):
    """A study's run folder is missing, garbled or incomplete."""


# ---------------------------------------------------------------------------
# Specification rows
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""
    about: str = ""
    samples: int = 0
    stretch: bool = False
    corners: tuple = ()         # the row's own corners, none for every corner
    tunes: tuple = ()           # its points of the tune parameter, none for the deck's own

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}{unit}")
        return " and ".join(parts)

    def holds(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def margin(self, value):
        """Distance inside the one-sided limit, negative when missed."""
        if (self.minimum is None) == (self.maximum is None):
            raise ReportError(f"row {self.name}: a margin needs exactly one of min and max")
        if self.minimum is not None:
            return value - self.minimum
        return self.maximum - value


def read_rows(path):
    """{name: Row} of the [[spec]] entries of a limits file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such limits file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: not TOML ({error})") from None
    entries = data.get("spec")
    if not isinstance(entries, list) or not entries:
        raise ReportError(f"{path}: no [[spec]] rows")

    rows = {}
    for entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise ReportError(f"{path}: row {entry!r} lacks a name or a BENCH.NAME figure")
        if "min" not in entry and "max" not in entry:
            raise ReportError(f"{path}: row {name} has neither min nor max")
        try:
            row = Row(name=name, figure=figure,
                      minimum=float(entry["min"]) if "min" in entry else None,
                      maximum=float(entry["max"]) if "max" in entry else None,
                      unit=str(entry.get("unit", "")), about=str(entry.get("about", "")),
                      samples=int(entry.get("samples", 0)),
                      stretch=bool(entry.get("stretch", False)),
                      corners=tuple(str(name) for name in entry.get("corners", ())),
                      tunes=row_tunes(entry.get("at", {})))
        except (TypeError, ValueError) as error:
            raise ReportError(f"{path}: row {name} has a value of the wrong type "
                              f"({error})") from None
        if name in rows:
            raise ReportError(f"{path}: row {name} is given twice")
        rows[name] = row
    return rows


def row_tunes(points):
    """Tune points of a row's 'at' table, which may name no other parameter."""
    if not isinstance(points, dict):
        raise TypeError(f"'at' is {points!r}, not a table")
    others = sorted(set(points) - {"tune"})
    if others:
        raise ValueError(f"'at' sets {', '.join(others)}, which no report here reads")
    tunes = points.get("tune", [])
    return tuple(float(tune) for tune in (tunes if isinstance(tunes, list) else [tunes]))


def row_named(rows, name, figure, source):
    if name not in rows:
        raise ReportError(f"{source}: no row {name}")
    if rows[name].figure != figure:
        raise ReportError(f"{source}: row {name} judges {rows[name].figure}, not {figure}")
    return rows[name]


# ---------------------------------------------------------------------------
# Sign-off results
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    line: int
    netlist: str = ""           # schematic or extracted, where the file says


def read_values(path):
    """Lines of a spec/values.csv that signoff sim leaves."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file, so signoff sim has not finished there")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a text file") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None:
        raise ReportError(f"{path}: empty file")
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise ReportError(f"{path}: no column {', '.join(missing)} in {','.join(header)!r}")
    index = {name: header.index(name) for name in VALUE_COLUMNS}

    values = []
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        row, where, field_text = (fields[index[name]].strip() for name in VALUE_COLUMNS)
        if not row or not where:
            raise ReportError(f"{path}:{number}: a line without its row or place")
        try:
            value = float(field_text)
        except ValueError:
            raise ReportError(f"{path}:{number}: row {row} at {where} has value "
                              f"{field_text!r}, not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: row {row} at {where} has value "
                              f"{field_text!r}, not finite")
        netlist = fields[header.index("netlist")].strip() if "netlist" in header else ""
        values.append(Value(row, where, value, number, netlist))
    return values


def row_samples(values, row, corner, source):
    """{sample: value} of one row at one corner."""
    samples = {}
    for value in values:
        if value.row != row:
            continue
        match = SAMPLE_WHERE.fullmatch(value.where)
        if not match or match.group(1) != corner:
            continue
        sample = int(match.group(2))
        if sample in samples:
            raise ReportError(f"{source}:{value.line}: row {row} gives sample {sample} twice")
        samples[sample] = value.value
    if not samples:
        raise ReportError(f"{source}: row {row} has no samples at {corner}")
    return samples


def check_count(samples, asked, what):
    """Fail unless exactly samples 1 to asked are present."""
    beyond = sorted(sample for sample in samples if not 1 <= sample <= asked)
    if beyond:
        raise ReportError(f"{what}: sample {beyond[0]} is outside the 1 to {asked} asked")
    absent = sorted(set(range(1, asked + 1)) - set(samples))
    if absent:
        shown = ", ".join(str(sample) for sample in absent[:8])
        more = ", ..." if len(absent) > 8 else ""
        raise ReportError(f"{what}: {len(samples)} of the {asked} samples asked, sample "
                          f"{shown}{more} did not run")


@dataclass
class Figures:
    values: dict
    notes: list = field(default_factory=list)


def read_figures(path):
    """'name = number' lines of a post.log, with the other lines kept as notes."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file, so the run's post script did not run")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ReportError(f"{path}: not a text file") from None
    figures = Figures({})
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            if line.strip():
                figures.notes.append(line.strip())
            continue
        name, field_text = match.groups()
        if name in figures.values:
            raise ReportError(f"{path}:{number}: {name} is printed twice")
        try:
            value = float(field_text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} = {field_text!r} is not a number") \
                from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} = {field_text!r} is not finite")
        figures.values[name] = value
    return figures


def read_seed(deck):
    deck = Path(deck)
    if not deck.is_file():
        raise ReportError(f"{deck}: no such deck")
    seeds = SEED_LINE.findall(deck.read_text())
    if len(seeds) != 1:
        raise ReportError(f"{deck}: {len(seeds)} '.option seed' lines, expected one")
    return int(seeds[0])


def read_status(path, row):
    """Status column of a row's line in spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2 and cells[0] == (row.about or row.name):
            return cells[-1]
    raise ReportError(f"{path}: no line for row {row.name}")


def sample_folder(spec, bench, corner, sample):
    return Path(spec) / bench / f"{corner}_sample_{sample}"


def sampled_figure(spec, bench, corner, quantity, samples, source):
    """({sample: value}, {sample: seed}) from each sample's post.log and deck."""
    values, seeds = {}, {}
    for sample in samples:
        folder = sample_folder(spec, bench, corner, sample)
        if not folder.is_dir():
            raise ReportError(f"{source}: sample {sample} did not run, no folder {folder}")
        figures = read_figures(folder / "post.log")
        if quantity not in figures.values:
            said = f" ({figures.notes[-1]})" if figures.notes else ""
            raise ReportError(f"{folder / 'post.log'}: no {quantity}{said}")
        values[sample] = figures.values[quantity]
        seeds[sample] = read_seed(folder / "run.sp")
    return values, seeds


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------

@dataclass
class Spread:
    row: Row
    corner: str
    values: dict        # sample: value
    seeds: dict         # sample: seed

    def __post_init__(self):
        if len(self.values) < 2:
            raise ReportError(f"row {self.row.name}: {len(self.values)} sample, a spread "
                              f"needs at least two")
        if (self.row.minimum is None) == (self.row.maximum is None):
            raise ReportError(f"row {self.row.name}: a sampled row needs exactly one of "
                              f"min and max")

    @property
    def count(self):
        return len(self.values)

    @property
    def worst_kind(self):
        return "least" if self.row.minimum is not None else "greatest"

    @property
    def worst_sample(self):
        """Sample nearest the limit, the lowest number among equal values."""
        pick = min if self.row.minimum is not None else max
        extreme = pick(self.values.values())
        return min(sample for sample, value in self.values.items() if value == extreme)

    @property
    def worst(self):
        return self.values[self.worst_sample]

    @property
    def margin(self):
        return self.row.margin(self.worst)

    @property
    def holds(self):
        return all(self.row.holds(value) for value in self.values.values())

    @property
    def mean(self):
        return float(np.mean(list(self.values.values())))

    @property
    def sigma(self):
        """Standard deviation of the samples, with n - 1."""
        return float(np.std(list(self.values.values()), ddof=1))

    @property
    def mean_margin_sigmas(self):
        if self.sigma == 0:
            return math.inf
        return self.row.margin(self.mean) / self.sigma


def histogram(values, bins=None):
    """(edges, counts), bins equal from least to greatest, the last one closed."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise ReportError("a histogram needs at least one value")
    if bins is None:
        bins = max(1, math.ceil(math.sqrt(values.size)))
    low, high = float(values.min()), float(values.max())
    if high == low:
        half = max(abs(low) * 1e-3, 1e-12)
        low, high = low - half, high + half
    counts, edges = np.histogram(values, bins=bins, range=(low, high))
    return edges, counts


def seed_text(seeds):
    ordered = [seeds[sample] for sample in sorted(seeds)]
    if ordered == list(range(ordered[0], ordered[0] + len(ordered))):
        return f"{ordered[0]} to {ordered[-1]}"
    return ", ".join(str(seed) for seed in ordered)


def number(value, digits=4):
    return f"{value:.{digits}g}"


# ---------------------------------------------------------------------------
# Histogram drawing
# ---------------------------------------------------------------------------

def histogram_svg(spread, source):
    """SVG text of one sampled figure, its first line naming the generator."""
    edges, counts = histogram(spread.values.values())
    low, high = float(edges[0]), float(edges[-1])
    tallest = max(int(counts.max()), 1)
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    def x_of(value):
        return LEFT + (value - low) / (high - low) * plot_width

    def y_of(count):
        return HEIGHT - BOTTOM - count / tallest * plot_height

    row = spread.row
    unit = f" ({row.unit})" if row.unit else ""
    lines = [f"<!-- written by {GENERATOR} from {source} -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
             f'font-family="sans-serif" font-size="12">',
             f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
             f'<text x="{LEFT}" y="18">{row.name}: {row.figure}, {spread.count} samples at '
             f'{spread.corner}, limit {row.limit_text}</text>']

    # count axis
    step = max(1, math.ceil(tallest / 5))
    for count in range(0, tallest + 1, step):
        y = y_of(count)
        lines.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{WIDTH - RIGHT}" y2="{y:.1f}" '
                     f'stroke="#ddd"/>')
        lines.append(f'<text x="{LEFT - 6}" y="{y + 4:.1f}" text-anchor="end">{count}</text>')

    # bars
    for left, right, count in zip(edges[:-1], edges[1:], counts):
        x1, x2 = x_of(left), x_of(right)
        y = y_of(int(count))
        lines.append(f'<rect class="bin" x="{x1 + 1:.1f}" y="{y:.1f}" width="{x2 - x1 - 2:.1f}" '
                     f'height="{HEIGHT - BOTTOM - y:.1f}" fill="{BAR_COLOUR}" '
                     f'data-count="{int(count)}"/>')

    # bin edges, every other one when crowded
    stride = 1 if len(edges) <= 9 else 2
    for position, edge in enumerate(edges):
        if position % stride and position != len(edges) - 1:
            continue
        x = x_of(float(edge))
        lines.append(f'<text x="{x:.1f}" y="{HEIGHT - BOTTOM + 16}" '
                     f'text-anchor="middle">{number(float(edge))}</text>')

    # limit, where it falls inside the samples' range
    for limit in (row.minimum, row.maximum):
        if limit is not None and low <= limit <= high:
            x = x_of(limit)
            lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{HEIGHT - BOTTOM}" '
                         f'stroke="#b23a1c" stroke-width="2"/>')
            lines.append(f'<text x="{x + 4:.1f}" y="{TOP + 12}" fill="#b23a1c">limit</text>')

    # mean
    x = x_of(spread.mean)
    lines.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{HEIGHT - BOTTOM}" '
                 f'stroke="#222" stroke-dasharray="4 3"/>')
    lines.append(f'<text x="{LEFT + plot_width / 2}" y="{HEIGHT - 26}" text-anchor="middle">'
                 f'{row.quantity}{unit}</text>')
    lines.append(f'<text x="{LEFT + plot_width / 2}" y="{HEIGHT - 8}" text-anchor="middle">'
                 f'mean {number(spread.mean)} (dashed), sigma {number(spread.sigma, 3)}, '
                 f'{spread.worst_kind} {number(spread.worst)} in sample {spread.worst_sample}'
                 f'</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Mismatch report
# ---------------------------------------------------------------------------

def mismatch_spreads(folder, rows, corner, asked):
    """Spread of every sampled row, checked against each sample's own run."""
    spec = Path(folder) / "spec"
    source = spec / "values.csv"
    values = read_values(source)
    sampled = [row for row in rows.values() if row.samples]
    if not sampled:
        raise ReportError("the limits file has no sampled rows")

    spreads = []
    for row in sampled:
        samples = row_samples(values, row.name, corner, source)
        check_count(samples, asked, f"{source}: row {row.name}")
        posted, seeds = sampled_figure(spec, row.bench, corner, row.quantity, samples, source)
        for sample, value in samples.items():
            if abs(posted[sample] - value) > AGREEMENT * max(abs(value), 1e-30):
                raise ReportError(f"{source}: row {row.name} sample {sample} is {value:g}, "
                                  f"but its post.log prints {posted[sample]:g}")
        spreads.append(Spread(row, corner, samples, seeds))
    return spreads


def power_spread(folder, rows, corner, asked):
    """Spread of the power row over the samples of its bench's sampled rows."""
    spec = Path(folder) / "spec"
    source = spec / "values.csv"
    values = read_values(source)
    power = row_named(rows, "power", "startup.power_mw", "limits")
    companions = [row for row in rows.values() if row.samples and row.bench == power.bench]
    if not companions:
        raise ReportError(f"no sampled row runs the {power.bench} bench")
    for row in companions:
        check_count(row_samples(values, row.name, corner, source), asked,
                    f"{source}: row {row.name}")
    samples, seeds = sampled_figure(spec, power.bench, corner, power.quantity,
                                    range(1, asked + 1), source)
    nominal = [value.value for value in values
               if value.row == power.name and value.where == f"{corner} tune=0.5"]
    if len(nominal) != 1:
        raise ReportError(f"{source}: {len(nominal)} lines of row power at {corner} "
                          f"tune=0.5, expected one")
    return Spread(power, corner, samples, seeds), nominal[0]


@dataclass
class PowerRun:
    spread: Spread
    nominal: float      # mW, same corner at tune 0.5 without mismatch
    folder: Path
    command: str


def mismatch_report(folder, spreads, command, revision, power=None):
    """Markdown text of the mismatch study."""
    spec = Path(folder) / "spec"
    first = spreads[0]
    lines = ["# Mismatch study of vco_core", "",
             "## 1. Runs", "",
             "The figures below come from the runs in the following table, on commit "
             f"{revision}. The sign-off draws each sample's device mismatch from its own "
             "fixed seed, which it writes into the sample's deck as `.option seed`.", "",
             "| Folder | Command | Corner | Samples | Seeds |",
             "|---|---|---|---|---|",
             f"| {folder} | `{command}` | {first.corner} | {first.count} | "
             f"{seed_text(first.seeds)} |"]
    if power:
        lines.append(f"| {power.folder} | `{power.command}` | {power.spread.corner} | "
                     f"{power.spread.count} | {seed_text(power.spread.seeds)} |")

    lines += ["", "## 2. Sampled rows", "",
              "The sampled rows of the specification are summarised in the following table. "
              "The margin is the distance of the worst sample inside the limit, and the "
              "standard deviation is taken with n - 1 over the samples. The status is the "
              "sign-off's own, from its spec/table.md.", "",
              SPREAD_HEADER, SPREAD_RULE]
    for spread in spreads:
        lines.append(spread_line(spread, read_status(spec / "table.md", spread.row)))

    section = 3
    if power:
        corner = power.spread.corner
        status = read_status(Path(power.folder) / "spec" / "table.md", power.spread.row)
        lines += ["", f"## {section}. Power under mismatch at {corner}", "",
                  "The power row has no samples of its own. Its figure is read from the "
                  "post.log of each start-up sample that the amplitude_mismatch row ran at "
                  f"{corner} and tune 0.5, and it is summarised in the following table. The "
                  f"same run gives {number(power.nominal)} mW at {corner}, tune 0.5, without "
                  "mismatch, and the status is the sign-off's for the power row's own "
                  "nominal runs.", "",
                  SPREAD_HEADER, SPREAD_RULE, spread_line(power.spread, status)]
        section += 1

    lines += ["", f"## {section}. Histograms", "",
              "Each histogram has equal bins from the least to the greatest sample.", ""]
    for spread in spreads + ([power.spread] if power else []):
        lines += [f"![{spread.row.name} at {spread.corner}]({svg_name(spread)})", ""]
    section += 1

    lines += [f"## {section}. Samples", "",
              f"The samples of the run at {first.corner} are listed in the following table.",
              "",
              "| Sample | Seed | " + " | ".join(spread.row.figure for spread in spreads) + " |",
              "|---|---|" + "---|" * len(spreads)]
    for sample in sorted(first.values):
        cells = [number(spread.values[sample], 6) for spread in spreads]
        lines.append(f"| {sample} | {first.seeds[sample]} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


SPREAD_HEADER = ("| Row | Figure | Limit | Worst sample | Value | Margin | Mean | Sigma | "
                 "Mean to limit (sigma) | Holds | Sign-off status |")
SPREAD_RULE   = "|---|---|---|---|---|---|---|---|---|---|---|"


def spread_line(spread, status):
    row = spread.row
    return (f"| {row.name} | {row.figure} | {row.limit_text} | {spread.worst_kind}, "
            f"sample {spread.worst_sample} | {number(spread.worst)} | "
            f"{number(spread.margin)} | {number(spread.mean)} | {number(spread.sigma, 3)} | "
            f"{spread.mean_margin_sigmas:.1f} | {'yes' if spread.holds else 'no'} | "
            f"{status} |")


def svg_name(spread):
    return f"{spread.row.name}_{spread.corner}.svg"


def same_seeds(spreads):
    """Every sampled row must have run sample k with one seed."""
    first = spreads[0]
    for spread in spreads[1:]:
        for sample, seed in spread.seeds.items():
            if first.seeds.get(sample) != seed:
                raise ReportError(f"sample {sample} ran with seed {first.seeds.get(sample)} "
                                  f"for {first.row.name} and {seed} for {spread.row.name}")


def write_mismatch(arguments):
    rows = read_rows(arguments.limits)
    folder = Path(arguments.folder)
    spreads = mismatch_spreads(folder, rows, arguments.corner, arguments.samples)
    same_seeds(spreads)
    sources = {id(spread): folder / "spec" for spread in spreads}

    power = None
    if arguments.power_folder:
        if not arguments.power_command.strip():
            raise ReportError("the power run's command must be given")
        spread, nominal = power_spread(arguments.power_folder, rows, arguments.power_corner,
                                       arguments.power_samples)
        power = PowerRun(spread, nominal, Path(arguments.power_folder), arguments.power_command)
        sources[id(spread)] = power.folder / "spec"
    every = spreads + ([power.spread] if power else [])

    for spread in every:
        (folder / svg_name(spread)).write_text(histogram_svg(spread, sources[id(spread)]))
    report = folder / "report.md"
    report.write_text(mismatch_report(folder, spreads, arguments.command, arguments.revision,
                                      power))
    print(f"mismatch report: {report}")

    for spread in every:
        print(f"{spread.row.name} {spread.corner}: {spread.worst_kind} "
              f"{number(spread.worst, 6)} in sample {spread.worst_sample}, mean "
              f"{number(spread.mean, 6)}, sigma {number(spread.sigma, 4)}, "
              f"{'holds' if spread.holds else 'missed'}")
    missed = [f"{spread.row.name} at {spread.corner}" for spread in every if not spread.holds]
    if missed:
        print(f"chainsizer report: missed under mismatch: {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------------------
# Crossing report
# ---------------------------------------------------------------------------

@dataclass
class Crossing:
    corner: object
    figures: dict                       # figure: value
    left_out: dict = field(default_factory=dict)     # figure: reason


def startup_crossing(folder, corner):
    path = Path(folder) / "spec" / "startup" / corner / "post.log"
    figures = read_figures(path)
    found, left_out = {}, {}
    for quantity in ("power_mw", "vdiff_pk_v", "v_stress_v"):
        if quantity not in figures.values:
            raise ReportError(f"{path}: no {quantity}")
        found[f"startup.{quantity}"] = figures.values[quantity]
    if "f_osc_ghz" in figures.values:
        found["startup.f_osc_ghz"] = figures.values["f_osc_ghz"]
    elif any(DEAD_NOTE in note for note in figures.notes):
        left_out["startup.f_osc_ghz"] = "the core does not oscillate"
    else:
        raise ReportError(f"{path}: no f_osc_ghz and no note that the core is dead")
    return found, left_out


def negr_crossing(folder, corner):
    """alpha from the post script, or from the deck's records when the post
    script stopped at the prediction of an unknown corner."""
    run = Path(folder) / "spec" / "negr" / corner.name
    path = run / "post.log"
    figures = read_figures(path)
    if "alpha" in figures.values:
        found = {"negr.alpha": figures.values["alpha"]}
        if "alpha_error_pct" not in figures.values:
            raise ReportError(f"{path}: alpha without alpha_error_pct")
        found["negr.alpha_error_pct"] = figures.values["alpha_error_pct"]
        return found, {}

    unknown = f"no corner '{corner.name}'"
    if not any(unknown in note for note in figures.notes):
        said = figures.notes[-1] if figures.notes else "an empty post.log"
        raise ReportError(f"{path}: no alpha ({said})")
    try:
        on = read_record(run / "negr_on.txt", NEGR_COLUMNS, "frequency")
        off = read_record(run / "negr_off.txt", NEGR_COLUMNS, "frequency")
        point = read_point(run / "negr_point.txt")
        if abs(point["vdd"] - corner.vdd) > SUPPLY_TOLERANCE:
            raise ReportError(f"{run / 'negr_point.txt'}: vdd = {point['vdd']:g} V, but "
                              f"{corner.name} runs at {corner.vdd:g} V")
        if abs(point["tune"] - CROSSING_TUNE) > TUNE_TOLERANCE:
            raise ReportError(f"{run / 'negr_point.txt'}: tune = {point['tune']:g}, but the "
                              f"crossings run at tune {CROSSING_TUNE:g}")
        measured = negr_figures(on, off)
    except MeasureError as error:
        raise ReportError(str(error)) from None
    reason = ("the post script stopped at the prediction, which knows only the "
              "specification's corners, so alpha is taken from the deck's records")
    return {"negr.alpha": measured["alpha"]}, {"negr.alpha_error_pct": reason}


def crossing_results(folder, config, names):
    try:
        corners = load_corners(config)
        chosen = [corner_by_name(corners, name) for name in names]
    except CornerError as error:
        raise ReportError(str(error)) from None
    results = []
    for corner in chosen:
        startup, startup_out = startup_crossing(folder, corner.name)
        negr, negr_out = negr_crossing(folder, corner)
        results.append(Crossing(corner, startup | negr, startup_out | negr_out))
    return results


def crossing_rows(rows):
    return {figure: row_named(rows, name, figure, "limits") if name else None
            for figure, name in CROSSING_FIGURES}


def verdict(row, crossing, figure):
    if figure not in crossing.figures:
        return "not measured"
    holds = row.holds(crossing.figures[figure])
    return ("met" if holds else "missed") + (" (stretch)" if row.stretch else "")


def crossing_report(folder, rows, results, run):
    judged = crossing_rows(rows)
    lines = ["# Corner crossings of vco_core", "",
             "## 1. Crossings", "",
             f"The start-up bench and the negr bench run once at each crossing below, on the "
             f"schematic at tune {CROSSING_TUNE:g}, with `{run['command']}` on commit "
             f"{run['revision']}.", "",
             "| Crossing | Process | VDD (V) | Temperature (C) | Resistors, capacitors | "
             "tm2_scale |",
             "|---|---|---|---|---|---|"]
    for result in results:
        corner = result.corner
        scale = corner.params.get("tm2_scale", "")
        lines.append(f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | "
                     f"{corner.res}, {corner.cap} | {scale} |")

    lines += ["", "## 2. Figures", "",
              "The figures of each crossing are listed in the following table, with the limit "
              "of the row that judges each one in the first line.", "",
              "| Crossing | " + " | ".join(figure for figure, _ in CROSSING_FIGURES) + " |",
              "|---|" + "---|" * len(CROSSING_FIGURES),
              "| limit | " + " | ".join(
                  (judged[figure].limit_text + (" (stretch)" if judged[figure].stretch else ""))
                  if judged[figure] else "none" for figure, _ in CROSSING_FIGURES) + " |"]
    for result in results:
        cells = [number(result.figures[figure], 5) if figure in result.figures else "left out"
                 for figure, _ in CROSSING_FIGURES]
        lines.append(f"| {result.corner.name} | " + " | ".join(cells) + " |")

    lines += ["", "## 3. Rows", "",
              "Each row of the specification that judges one of these figures is held at "
              "every crossing in the following table.", "",
              "| Row | Limit | " + " | ".join(result.corner.name for result in results) + " |",
              "|---|---|" + "---|" * len(results)]
    for figure, row in judged.items():
        if row is None:
            continue
        cells = [verdict(row, result, figure) for result in results]
        lines.append(f"| {row.name} | {row.limit_text} | " + " | ".join(cells) + " |")

    notes = sorted({(figure, reason) for result in results
                    for figure, reason in result.left_out.items()})
    if notes:
        lines += ["", "## 4. Figures left out", ""]
        for figure, reason in notes:
            where = ", ".join(result.corner.name for result in results
                              if result.left_out.get(figure) == reason)
            lines.append(f"{figure} is left out at {where}, because {reason}.")
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def write_crossings(arguments):
    rows = read_rows(arguments.limits)
    folder = Path(arguments.folder)
    names = [name for name in arguments.corners.split(",") if name]
    if not names:
        raise ReportError("no crossings named")
    results = crossing_results(folder, arguments.config, names)
    report = folder / "report.md"
    report.write_text(crossing_report(folder, rows, results,
                                      {"command": arguments.command,
                                       "revision": arguments.revision}))
    print(f"crossing report: {report}")

    missed = []
    for result in results:
        shown = ", ".join(f"{figure.split('.')[1]} {number(value, 5)}"
                          for figure, value in result.figures.items())
        print(f"{result.corner.name}: {shown}")
        for figure, row in crossing_rows(rows).items():
            if row and not row.stretch and figure in result.figures \
                    and not row.holds(result.figures[figure]):
                missed.append(f"{row.name} at {result.corner.name}")
    if missed:
        print(f"chainsizer report: missed at the crossings: {', '.join(missed)}",
              file=sys.stderr)
        return 1
    return 0


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m chainsizer.report")
    studies = parser.add_subparsers(dest="study", required=True)

    mismatch = studies.add_parser("mc", help="report of a mismatch run of signoff sim")
    mismatch.add_argument("folder")
    mismatch.add_argument("--samples", type=int, required=True, help="samples asked")
    mismatch.add_argument("--corner", default="tt")
    mismatch.add_argument("--power-folder", help="run of the start-up samples for power")
    mismatch.add_argument("--power-corner", default="ff_cold")
    mismatch.add_argument("--power-samples", type=int, default=20)
    mismatch.add_argument("--power-command", default="")

    crossings = studies.add_parser("crossings", help="report of the corner-crossing runs")
    crossings.add_argument("folder")
    crossings.add_argument("--config", default="signoff/crossings.toml")
    crossings.add_argument("--corners", required=True, help="crossings, with commas")

    for study in (mismatch, crossings):
        study.add_argument("--limits", default="signoff/vco.limits.toml")
        study.add_argument("--command", required=True, help="the signoff sim command run")
        study.add_argument("--revision", required=True, help="commit the run used")

    arguments = parser.parse_args(argv)
    try:
        if not arguments.command.strip() or not arguments.revision.strip():
            raise ReportError("the command and the commit of the run must be given")
        if arguments.study == "mc":
            if arguments.samples < 2:
                raise ReportError(f"{arguments.samples} samples asked, a spread needs two")
            return write_mismatch(arguments)
        return write_crossings(arguments)
    except (ReportError, OSError) as error:
        print(f"chainsizer report: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

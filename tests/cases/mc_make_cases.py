#!/usr/bin/env python3
# ============================================================================
# mc_make_cases.py : signoff sim run folders for the report tests
# ============================================================================
# Usage: python3 tests/cases/mc_make_cases.py FOLDER
# tests/test_report.py writes each case into its own temporary folder with
# write_case(), so none of the run folders is committed. The csv, post.log
# and wrdata files cannot carry a comment, so only table.md and the decks
# name this generator.

import sys
from pathlib import Path

NOTE = "written by tests/cases/mc_make_cases.py"

TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")
ABOUT = {
    "alpha_mismatch":     "loop gain at mid tuning under device mismatch, every sample",
    "amplitude_mismatch": "differential peak amplitude at mid tuning under device mismatch, "
                          "every sample",
    "power":              "core power from VDD, bias reference branch included, in steady "
                          "oscillation",
}

# tt samples: the least alpha is sample 2, the least amplitude sample 3
ALPHA     = {1: 5.3, 2: 5.1, 3: 5.4}
AMPLITUDE = {1: 1.10, 2: 1.12, 3: 1.09}

# ff_cold samples: the greatest power is sample 2
POWER = {1: 1.70, 2: 1.73, 3: 1.71}

# negr records of ss_cold: b rises through zero halfway from 10 to 11 GHz,
# where g is -3 mS on and 1.25 mS off, so alpha is 4.25 / 1.25 = 3.4
NEGR_GRID = (9e9, 10e9, 11e9, 12e9)
NEGR_ON   = ((-3e-3, -2e-3), (-4e-3, -1e-3), (-2e-3, 1e-3), (-1e-3, 3e-3))
NEGR_OFF  = ((1e-3, -2e-3), (1e-3, -1e-3), (1.5e-3, 1e-3), (2e-3, 3e-3))


def deck(folder, corner, seed):
    (folder / "run.sp").write_text(f"* run at {corner}, {NOTE}\n.option seed={seed} \n")


def figures(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("".join(f"{line}\n" for line in lines))


def table(spec, lines):
    (spec / "table.md").write_text(f"<!-- {NOTE} -->\n" + TABLE_HEAD
                                   + "".join(f"{line}\n" for line in lines))


# ---------------------------------------------------------------------------
# Mismatch at tt
# ---------------------------------------------------------------------------

def mismatch_run(root):
    spec = root / "mc_run" / "spec"
    spec.mkdir(parents=True)
    values = ["row,where,value,unit,netlist",
              "alpha,tt tune=0.5,5.35814,,schematic",
              "power,tt tune=0.5,1.50684,mW,schematic"]
    values += [f"alpha_mismatch,tt sample {k},{v:g},,schematic" for k, v in ALPHA.items()]
    values += [f"amplitude_mismatch,tt sample {k},{v:g},V,schematic"
               for k, v in AMPLITUDE.items()]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    table(spec, [f"| {ABOUT['alpha_mismatch']} | at least 2 | 5.1 |  | tt sample 2 | 5.1 | "
                 f"5.4 | met on the schematic |",
                 f"| {ABOUT['amplitude_mismatch']} | at least 0.4 | 1.09 | V | tt sample 3 | "
                 f"1.09 | 1.12 | met on the schematic |"])
    for sample in ALPHA:
        folder = spec / "negr" / f"tt_sample_{sample}"
        figures(folder, [f"alpha = {ALPHA[sample]:g}", "alpha_error_pct = 1.5",
                         "f_res_ghz = 10.7"])
        deck(folder, "tt", sample)
        folder = spec / "startup" / f"tt_sample_{sample}"
        figures(folder, ["f_osc_ghz = 10.32", "power_mw = 1.48",
                         f"vdiff_pk_v = {AMPLITUDE[sample]:g}", "t_start_ns = 1.15",
                         "v_stress_v = 1.12"])
        deck(folder, "tt", sample)


# ---------------------------------------------------------------------------
# Power under mismatch at ff_cold
# ---------------------------------------------------------------------------

def power_run(root):
    spec = root / "mc_power" / "spec"
    spec.mkdir(parents=True)
    values = ["row,where,value,unit,netlist",
              "power,ff_cold tune=0,1.70842,mW,schematic",
              "power,ff_cold tune=0.5,1.73233,mW,schematic",
              "power,ff_cold tune=1,1.72807,mW,schematic"]
    values += [f"amplitude_mismatch,ff_cold sample {k},1.28,V,schematic" for k in POWER]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    table(spec, [f"| {ABOUT['power']} | at most 1.8 | 1.7323 | mW | ff_cold tune=0.5 | "
                 f"1.7084 | 1.7323 | met on the schematic |",
                 f"| {ABOUT['amplitude_mismatch']} | at least 0.4 | 1.28 | V | ff_cold "
                 f"sample 1 | 1.28 | 1.28 | met on the schematic |"])
    for sample, power in POWER.items():
        folder = spec / "startup" / f"ff_cold_sample_{sample}"
        figures(folder, ["f_osc_ghz = 9.98", f"power_mw = {power:g}", "vdiff_pk_v = 1.28",
                         "t_start_ns = 1.23", "v_stress_v = 1.3"])
        deck(folder, "ff_cold", sample)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
# ss_cold sits just inside the power and amplitude limits and its negr post
# script stopped at the prediction. ff_wcs is dead, just past the power,
# alpha and alpha_prediction limits, and its post script printed both figures.

def record(path, columns, rows):
    lines = [" " + " ".join(f"{name:<17s}" for name in columns)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def crossing_run(root):
    spec = root / "crossing_run" / "spec"
    figures(spec / "startup" / "ss_cold", ["f_osc_ghz = 10.548", "power_mw = 1.7999",
                                           "vdiff_pk_v = 0.4001", "t_start_ns = 1.0335",
                                           "v_stress_v = 1.1959"])
    negr = spec / "negr" / "ss_cold"
    figures(negr, ["chainsizer measure: no corner 'ss_cold'; known: tt, ss_hot, ff_cold"])
    columns = ("frequency", "g", "b")
    record(negr / "negr_on.txt", columns,
           [(f, *point) for f, point in zip(NEGR_GRID, NEGR_ON)])
    record(negr / "negr_off.txt", columns,
           [(f, *point) for f, point in zip(NEGR_GRID, NEGR_OFF)])
    (negr / "negr_point.txt").write_text("tune = 0.5\nvdd = 1.08\n")

    figures(spec / "startup" / "ff_wcs",
            ["chainsizer measure: build/crossings/spec/startup/ff_wcs/startup.txt: no steady "
             "oscillation in the last 10 ns (vdiff_pk_v 0.003 V), f_osc_ghz and t_start_ns "
             "left out", "power_mw = 1.8001", "vdiff_pk_v = 0.003", "v_stress_v = 1.5001"])
    figures(spec / "negr" / "ff_wcs", ["alpha = 1.999", "alpha_error_pct = 25.001",
                                       "f_res_ghz = 10.2"])


CASES = {"mc_run": mismatch_run, "mc_power": power_run, "crossing_run": crossing_run}


def write_case(name, root):
    """The named run folder under root, which must not hold it yet."""
    root = Path(root)
    if (root / name).exists():
        raise FileExistsError(f"{root / name} exists already")
    CASES[name](root)
    return root / name


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 tests/cases/mc_make_cases.py FOLDER")
    for name in CASES:
        print(f"case {write_case(name, argv[1])}")


if __name__ == "__main__":
    main(sys.argv)

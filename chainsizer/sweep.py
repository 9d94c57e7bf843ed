# ============================================================================
# sweep.py : gm/ID, varactor and MIM tables swept in ngspice
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from chainsizer.corners import KIT, load_corners
from chainsizer.tables import TableError, read_columns

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------
# VGS and VDS reach 2.4 V because the pair's gates and drains swing up to
# about 1 V above the supply at ff_cold.

MOS_LENGTHS_UM  = (0.13, 0.18, 0.25, 0.5, 1.0)
MOS_WIDTH_UM    = 40.0
MOS_FINGERS     = 8
VOLTAGE_STEP    = 0.025
VOLTAGE_TOP     = 2.4
SOURCE_BULK     = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)

VARACTOR_LENGTHS_UM = (0.13, 0.3, 0.5)
VARACTOR_WIDTH_UM   = 40.0
VARACTOR_FINGERS    = 20
VARACTOR_GATE       = tuple(round(0.05 * step, 3) for step in range(21))
VARACTOR_STEP       = 0.02
AC_FREQUENCY        = 10e9

MIM_SIZES_UM = ((10.0, 10.0), (40.0, 2.5))

OPERATING_POINT = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cdd", "cdg",
                   "cdb", "cgsol", "cgdol", "cjd", "cjs", "vth")

SPICEINIT   = Path("libs.tech/ngspice/.spiceinit")
RUN_TIMEOUT = 120.0

# Any of these words in an ngspice log fails the run. A control-block error
# leaves the exit code at 0, and an unknown .save vector is only a warning.
# Whole words are matched because the banner says "Comments and warnings go to".
LOG_FAULT = re.compile(r"\berror|\bwarning\b|\bunrecognized|\bcannot\b|\bunknown\b|"
                       r"\bnot found\b|\bsingular\b|\btoo small\b|\baborted\b|\bfatal\b",
                       re.IGNORECASE)


class SweepError(RuntimeError):
    """A sweep run failed or wrote no usable result."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def mos_deck(corner, device, length, source_bulk, step=VOLTAGE_STEP, top=VOLTAGE_TOP):
    """DC sweep of one device over VGS and VDS at one VSB, magnitudes for pmos."""
    instance = f"n.xm.nsg13_lv_{device}"
    sign = 1 if device == "nmos" else -1
    points = round(top / step) if step > 0 else 0
    if device not in ("nmos", "pmos") or points < 1 or abs(points * step - top) > 1e-9:
        raise SweepError(f"no mos sweep of {device} from 0 to {top} V in {step} V steps")
    saves = " ".join(f"@{instance}[{name}]" for name in OPERATING_POINT)
    return "\n".join([
        f"* chainsizer sweep {device} {corner.name} l={length}u vsb={source_bulk}",
        *corner.model_lines(),
        f".temp {corner.temp}",
        ".options num_threads=1",
        "vd d 0 0",
        "vg g 0 0",
        "vs s 0 0",
        f"vb b 0 {-sign * source_bulk}",
        f"xm d g s b sg13_lv_{device} w={MOS_WIDTH_UM}u l={length}u ng={MOS_FINGERS}",
        f".save {saves}",
        f".dc vd 0 {sign * top} {sign * step} vg 0 {sign * top} {sign * step}",
        ".end", ""]), points + 1


def varactor_deck(corner, length):
    """Gate admittance at 10 GHz of a varactor half in the core's connection.

    The gate sits at its bias, source and drain follow VTUNE, the n-well is
    on the corner's supply. Written as a table by the deck itself, because
    ngspice has no nested AC sweep outside a control block.
    """
    tune_points = int(round(corner.vdd / VARACTOR_STEP)) + 1
    gates = " ".join(f"{value:g}" for value in VARACTOR_GATE)
    return "\n".join([
        f"* chainsizer sweep varactor {corner.name} l={length}u",
        *corner.model_lines(),
        f".temp {corner.temp}",
        f"vdd vdd 0 {corner.vdd}",
        "vtune vtune 0 0",
        "vgate vg 0 dc 0 ac 1",
        f"xm vtune vg vtune vdd sg13_lv_pmos w={VARACTOR_WIDTH_UM}u l={length}u "
        f"ng={VARACTOR_FINGERS}",
        ".control",
        "set num_threads=1",
        "echo \"vgate_v vtune_v c_f g_s\" > varactor.txt",
        f"foreach vg {gates}",
        "  alter vgate dc = $vg",
        "  let step = 0",
        f"  while step lt {tune_points}",
        f"    let vt = step * {VARACTOR_STEP}",
        "    alter vtune dc = vt",
        f"    ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
        f"    let cap = -imag(i(vgate)) / (2 * pi * {AC_FREQUENCY:g})",
        "    let loss = -real(i(vgate))",
        "    echo \"$vg $&vt $&cap $&loss\" >> varactor.txt",
        "    destroy all",
        "    let step = step + 1",
        "  end",
        "end",
        "quit",
        ".endc",
        ".end", ""])


def mim_deck(corner):
    """Capacitance at 10 GHz of two cap_cmim sizes, for area and perimeter terms."""
    lines = [f"* chainsizer sweep cap_cmim {corner.name}", *corner.model_lines(),
             f".temp {corner.temp}"]
    for index, (width, length) in enumerate(MIM_SIZES_UM):
        lines += [f"v{index} p{index} 0 dc 0 ac 1",
                  f"xc{index} p{index} 0 cap_cmim w={width}u l={length}u"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
              "echo \"w_um l_um c_f\" > mim.txt"]
    for index, (width, length) in enumerate(MIM_SIZES_UM):
        lines += [f"let c{index} = -imag(i(v{index})) / (2 * pi * {AC_FREQUENCY:g})",
                  f"echo \"{width:g} {length:g} $&c{index}\" >> mim.txt"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def kit_spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set")
    path = Path(root) / KIT / SPICEINIT
    if not path.is_file():
        raise SweepError(f"{path}: the kit's .spiceinit is missing")
    return path


def kit_environment():
    """Point the kit's .spiceinit at this kit and hold ngspice to one thread."""
    os.environ["PDK"] = KIT
    os.environ["OMP_NUM_THREADS"] = "1"


def check_log(folder, text):
    """Raise on the first line of an ngspice log that reports a fault."""
    for line in text.splitlines():
        if LOG_FAULT.search(line):
            raise SweepError(f"{folder}: ngspice reported: {line.strip()}")


def simulate(folder, deck, spiceinit, read_raw, timeout=RUN_TIMEOUT):
    """Run one deck in its own folder through spicelib, one ngspice thread."""
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    # clear the folder, so a run that stops early never leaves an old table behind
    folder = folder.resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    netlist = folder / "deck.spice"
    netlist.write_text(deck)

    # spicelib's default compatibility mode rewrites the kit's .lib sections
    NGspiceSimulator.set_compatibility_mode("")
    try:
        code = NGspiceSimulator.run(netlist, cwd=folder, exe_log=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SweepError(f"{folder}: ngspice ran past {timeout:g} s") from None
    except Exception as error:
        raise SweepError(f"{folder}: ngspice did not start ({error})") from None
    texts = [path.read_text(errors="replace")
             for path in (folder / "deck.log", folder / "deck.exe.log") if path.is_file()]
    if code != 0:
        tail = texts[0][-800:] if texts else ""
        raise SweepError(f"{folder}: ngspice exited {code}\n{tail}")
    if not (folder / "deck.log").is_file():
        raise SweepError(f"{folder}: ngspice wrote no log")
    for text in texts:
        check_log(folder, text)
    if read_raw:
        raw = folder / "deck.raw"
        if not raw.is_file():
            raise SweepError(f"{folder}: ngspice wrote no raw file")
        return raw
    return folder


def read_mos(raw, device, points):
    from spicelib import RawRead

    try:
        data = RawRead(str(raw), dialect="ngspice", verbose=False)
        trace_names = data.get_trace_names()
    except Exception as error:
        raise SweepError(f"{raw}: unreadable raw file ({error})") from None

    # ngspice wraps some operating-point vectors as i(...) or v(...)
    names = {}
    for name in trace_names:
        bare = name.lower()
        if bare[:2] in ("i(", "v(") and bare.endswith(")"):
            bare = bare[2:-1]
        names[bare] = name
    instance = f"@n.xm.nsg13_lv_{device}"
    values = {}
    for quantity in OPERATING_POINT:
        key = f"{instance}[{quantity}]"
        if key not in names:
            raise SweepError(f"{raw}: no trace {key}")
        # spicelib reads the binary section lazily, so a short file fails here
        try:
            wave = np.real(np.asarray(data.get_wave(names[key]), dtype=complex))
        except Exception as error:
            raise SweepError(f"{raw}: unreadable raw file ({error})") from None
        if wave.size != points * points or not np.all(np.isfinite(wave)):
            raise SweepError(f"{raw}: trace {key} has {wave.size} points, "
                             f"expected {points * points} finite")
        # outer loop is VGS, inner VDS
        values[quantity] = wave.reshape(points, points).astype(np.float32)
    return values


def read_table(path, names):
    try:
        return read_columns(path, names)
    except TableError as error:
        raise SweepError(str(error)) from None


def run(arguments):
    corners = load_corners(arguments.limits)
    out = Path(arguments.out)
    spiceinit = kit_spiceinit()
    kit_environment()
    points = round(VOLTAGE_TOP / VOLTAGE_STEP) + 1

    # tables are only good once the manifest is written again
    (out / "manifest.json").unlink(missing_ok=True)

    jobs = []
    for corner in corners:
        for device in ("nmos", "pmos"):
            for length in MOS_LENGTHS_UM:
                for source_bulk in SOURCE_BULK:
                    jobs.append(("mos", corner, device, length, source_bulk))
        for length in VARACTOR_LENGTHS_UM:
            jobs.append(("varactor", corner, "pmos", length, None))
        jobs.append(("mim", corner, None, None, None))

    def one(job):
        kind, corner, device, length, source_bulk = job
        if kind == "mos":
            folder = out / "runs" / f"{corner.name}_{device}_l{length}_vsb{source_bulk}"
            deck, _ = mos_deck(corner, device, length, source_bulk)
            return read_mos(simulate(folder, deck, spiceinit, True), device, points)
        if kind == "varactor":
            folder = out / "runs" / f"{corner.name}_varactor_l{length}"
            simulate(folder, varactor_deck(corner, length), spiceinit, False)
            return read_table(folder / "varactor.txt", ["vgate_v", "vtune_v", "c_f", "g_s"])
        folder = out / "runs" / f"{corner.name}_mim"
        simulate(folder, mim_deck(corner), spiceinit, False)
        return read_table(folder / "mim.txt", ["w_um", "l_um", "c_f"])

    results = {}
    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        try:
            for done, (future, job) in enumerate(futures.items(), start=1):
                kind, corner, device, length, source_bulk = job
                results[(kind, corner.name, device, length, source_bulk)] = future.result()
                label = " ".join(str(part) for part in (kind, corner.name, device, length,
                                                        source_bulk) if part is not None)
                if sys.stderr.isatty():
                    print(f"\rsweep {done:4d}/{len(jobs)} {label:40s}", end="",
                          file=sys.stderr, flush=True)
                elif done % 50 == 0 or done == len(jobs):
                    print(f"sweep {done}/{len(jobs)} {label}", file=sys.stderr, flush=True)
        except BaseException:
            # report the first failure now, not after every queued run
            for future in futures:
                future.cancel()
            raise
    if sys.stderr.isatty():
        print(file=sys.stderr)

    out.mkdir(parents=True, exist_ok=True)
    grid = np.round(np.arange(points) * VOLTAGE_STEP, 6)
    for corner in corners:
        for device in ("nmos", "pmos"):
            save_mos(out / f"{corner.name}_{device}.npz",
                     {(length, source_bulk): results[("mos", corner.name, device, length,
                                                      source_bulk)]
                      for length in MOS_LENGTHS_UM for source_bulk in SOURCE_BULK},
                     MOS_LENGTHS_UM, SOURCE_BULK, grid)
        save_varactor(out / f"{corner.name}_varactor.npz", corner,
                      {length: results[("varactor", corner.name, "pmos", length, None)]
                       for length in VARACTOR_LENGTHS_UM})
        save_mim(out / f"{corner.name}_mim.npz", results[("mim", corner.name, None, None, None)])
    write_manifest(out, corners)
    shutil.rmtree(out / "runs", ignore_errors=True)
    print(f"sweep: {len(jobs)} runs, tables in {out}")
    return 0


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def save_mos(path, results, lengths, source_bulk, grid):
    """One device's table from {(length, vsb): {quantity: [vgs, vds]}}."""
    arrays = {quantity: np.stack([np.stack([results[(length, bias)][quantity]
                                            for bias in source_bulk]) for length in lengths])
              for quantity in OPERATING_POINT}
    np.savez(path, length_um=np.array(lengths), vsb=np.array(source_bulk), vgs=grid, vds=grid,
             width_um=MOS_WIDTH_UM, fingers=MOS_FINGERS, **arrays)


def write_manifest(out, corners, **extra):
    manifest = {"kit": KIT, "corners": {}, "mos_width_um": MOS_WIDTH_UM,
                "mos_fingers": MOS_FINGERS, "varactor_width_um": VARACTOR_WIDTH_UM,
                "varactor_fingers": VARACTOR_FINGERS, "ac_frequency_hz": AC_FREQUENCY,
                **extra}
    for corner in corners:
        manifest["corners"][corner.name] = {
            "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "res": corner.res, "cap": corner.cap, "params": corner.params}
    (Path(out) / "manifest.json").write_text(json.dumps(manifest, indent=2) + "\n")


def save_varactor(path, corner, tables):
    gates = np.array(VARACTOR_GATE)
    tune_points = int(round(corner.vdd / VARACTOR_STEP)) + 1
    tunes = np.round(np.arange(tune_points) * VARACTOR_STEP, 6)
    capacitance = np.empty((len(tables), gates.size, tunes.size))
    loss = np.empty_like(capacitance)
    for index, (length, columns) in enumerate(tables.items()):
        count = len(columns["c_f"])
        if count != gates.size * tunes.size:
            raise SweepError(f"varactor table at {corner.name}, l {length} um: "
                             f"{count} rows, expected {gates.size * tunes.size}")
        # rows run gate bias outer, VTUNE inner
        if not (np.allclose(columns["vgate_v"], np.repeat(gates, tunes.size), atol=1e-6)
                and np.allclose(columns["vtune_v"], np.tile(tunes, gates.size), atol=1e-6)):
            raise SweepError(f"varactor table at {corner.name}, l {length} um: "
                             f"bias columns out of order")
        capacitance[index] = np.reshape(columns["c_f"], (gates.size, tunes.size))
        loss[index] = np.reshape(columns["g_s"], (gates.size, tunes.size))
    np.savez(path, length_um=np.array(VARACTOR_LENGTHS_UM), vgate=gates, vtune=tunes,
             width_um=VARACTOR_WIDTH_UM, fingers=VARACTOR_FINGERS,
             capacitance=capacitance, conductance=loss)


def save_mim(path, columns):
    # C = area * ca + perimeter * cp from the two sizes
    widths, lengths, values = (np.array(columns[key]) for key in ("w_um", "l_um", "c_f"))
    if widths.size != len(MIM_SIZES_UM):
        raise SweepError(f"{path}: cap_cmim table has {widths.size} rows, "
                         f"expected {len(MIM_SIZES_UM)}")
    system = np.column_stack([widths * lengths, 2 * (widths + lengths)])
    area, perimeter = np.linalg.solve(system, values)
    if not (area > 0 and perimeter >= 0):
        raise SweepError(f"{path}: cap_cmim fit gave area {area} F/um2, perimeter {perimeter}")
    np.savez(path, area_f_per_um2=area, perimeter_f_per_um=perimeter)

# ============================================================================
# test_gmid.py : table lookups against direct ngspice runs
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from chainsizer.corners import KIT, corner_by_name, load_corners
from chainsizer.gmid import (DeviceTable, MimTable, TableLookupError, VaractorTable,
                             read_manifest)

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"
SMALL  = ROOT / "tests" / "cases" / "small_tables"

NGSPICE_TIMEOUT = 30
FREQUENCY       = 10e9

# pair of two 40u ng=8 devices at tt, run by hand in ngspice
PAIR_NODE_FF = 112.0
PAIR_NODE_MS = -5.71


def corner(name):
    return corner_by_name(load_corners(LIMITS), name)


# ---------------------------------------------------------------------------
# Direct ngspice runs
# ---------------------------------------------------------------------------

def ngspice(folder, corner_name, body, output):
    """Run a deck with the corner's kit sections and return its output numbers."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    chosen = corner(corner_name)
    lines = [f"* chainsizer test {folder.name}", *chosen.model_lines(),
             f".temp {chosen.temp}", *body, ".end", ""]
    (folder / "deck.spice").write_text("\n".join(lines))

    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "-o", "deck.log", "deck.spice"], cwd=folder,
                            env=environment, capture_output=True, text=True,
                            timeout=NGSPICE_TIMEOUT)
    log = (folder / "deck.log").read_text(errors="replace")
    assert result.returncode == 0, f"ngspice exited {result.returncode}\n{log[-800:]}"
    faults = [line for line in log.splitlines()
              if re.search(r"\berror|\bwarning\b", line, re.IGNORECASE)]
    assert not faults, f"ngspice reported: {faults}"

    values = [float(field) for field in (folder / output).read_text().split()]
    assert values and all(math.isfinite(value) for value in values), values
    return values


def control(*lines):
    return [".control", "set num_threads=1", *lines, "quit", ".endc"]


def error(table, direct):
    return table / direct - 1


# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
# Points sit between grid nodes on every voltage axis. The tt nmos run uses
# a 20u ng=4 device, so the per-micron scaling is part of the check.

@pytest.mark.parametrize("corner_name, device, length, vgs, vds, vsb, width, fingers", [
    ("tt",     "nmos", 0.13, 0.6125, 0.7125, 0.35, 20, 4),
    ("ss_hot", "nmos", 0.25, 0.8625, 0.9125, 0.45, 40, 8),
    ("tt",     "pmos", 0.13, 0.7125, 0.6125, 0.15, 40, 8),
])
def test_operating_point(tmp_path, swept_tables, corner_name, device, length, vgs, vds, vsb,
                         width, fingers):
    sign = 1 if device == "nmos" else -1
    instance = f"@n.xm.nsg13_lv_{device}"
    quantities = ("ids", "gm", "gds")
    body = [f"vs s 0 {sign * vsb}",
            f"vg g 0 {sign * (vsb + vgs)}",
            f"vd d 0 {sign * (vsb + vds)}",
            "vb b 0 0",
            f"xm d g s b sg13_lv_{device} w={width}u l={length}u ng={fingers}",
            *control("op",
                     *(f"let {name}_op = {instance}[{name}]" for name in quantities),
                     "echo \"" + " ".join(f"$&{name}_op" for name in quantities)
                     + "\" > op.txt")]
    direct = dict(zip(quantities, (abs(value) for value in
                                   ngspice(tmp_path / "op", corner_name, body, "op.txt"))))

    table = DeviceTable(swept_tables, corner_name, device, length)
    for name in quantities:
        assert abs(error(table(name, vgs, vds, vsb) * width, direct[name])) < 0.02, name
    assert abs(error(table.gm_over_id(vgs, vds, vsb), direct["gm"] / direct["ids"])) < 0.02


# ---------------------------------------------------------------------------
# Cross-coupled pair
# ---------------------------------------------------------------------------
# Nodes a and b carry the pair in antiphase, sources sit at the tail node.

def test_cross_coupled_pair(tmp_path, swept_tables):
    tail = 0.601
    body = ["va a 0 dc 1.2 ac 0.5",
            "vb b 0 dc 1.2 ac 0.5 180",
            f"vs s 0 {tail}",
            "xm1 a b s 0 sg13_lv_nmos w=40u l=0.13u ng=8",
            "xm2 b a s 0 sg13_lv_nmos w=40u l=0.13u ng=8",
            *control(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     "let node = -i(va) / 0.5",
                     f"let c_node = imag(node) / (2 * pi * {FREQUENCY:g})",
                     "let g_node = real(node)",
                     "echo \"$&c_node $&g_node\" > pair.txt")]
    capacitance, conductance = ngspice(tmp_path / "pair", "tt", body, "pair.txt")
    assert abs(error(capacitance * 1e15, PAIR_NODE_FF)) < 0.01
    assert abs(error(conductance * 1e3, PAIR_NODE_MS)) < 0.01

    table = DeviceTable(swept_tables, "tt", "nmos", 0.13)
    bias = 1.2 - tail
    pair_capacitance = table.cross_coupled_capacitance(bias, bias, tail) * 40
    negative = (table("gm", bias, bias, tail) - table("gds", bias, bias, tail)) * 40
    assert abs(error(pair_capacitance, capacitance)) < 0.05
    assert abs(error(negative, -conductance)) < 0.05


# ---------------------------------------------------------------------------
# Varactor and MIM
# ---------------------------------------------------------------------------

def test_varactor(tmp_path, swept_tables):
    # 24u ng=12 keeps the swept 2 um finger; the point is on the steep part of the curve
    vgate, vtune, width = 0.525, 0.97, 24
    body = ["vdd vdd 0 1.2",
            f"vtune vt 0 {vtune}",
            f"vgate g 0 dc {vgate} ac 1",
            f"xm vt g vt vdd sg13_lv_pmos w={width}u l=0.13u ng=12",
            *control(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let c_gate = -imag(i(vgate)) / (2 * pi * {FREQUENCY:g})",
                     "let g_gate = -real(i(vgate))",
                     "echo \"$&c_gate $&g_gate\" > varactor.txt")]
    capacitance, conductance = ngspice(tmp_path / "varactor", "tt", body, "varactor.txt")

    table = VaractorTable(swept_tables, "tt", 0.13)
    assert abs(error(table("capacitance", vgate, vtune) * width, capacitance)) < 0.02
    assert abs(error(table("conductance", vgate, vtune) * width, conductance)) < 0.05


def test_mim(tmp_path, swept_tables):
    # ss_hot, so the fit is checked against cap_wcs rather than cap_typ
    width, length = 25.0, 15.0
    body = ["vp p 0 dc 0 ac 1",
            f"xc p 0 cap_cmim w={width}u l={length}u",
            *control(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let c_mim = -imag(i(vp)) / (2 * pi * {FREQUENCY:g})",
                     "echo \"$&c_mim\" > mim.txt")]
    (capacitance,) = ngspice(tmp_path / "mim", "ss_hot", body, "mim.txt")
    assert abs(error(MimTable(swept_tables, "ss_hot").capacitance(width, length),
                     capacitance)) < 0.01


def test_swept_manifest(swept_tables):
    manifest = read_manifest(swept_tables)
    assert list(manifest["corners"]) == ["tt", "ss_hot", "ff_cold"]
    assert (manifest["mos_width_um"], manifest["mos_fingers"]) == (40.0, 8)


# ---------------------------------------------------------------------------
# Small table behaviour
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def small():
    return DeviceTable(SMALL, "tt", "nmos", 0.13)


def test_small_table_size():
    assert sum(path.stat().st_size for path in SMALL.iterdir()) < 300_000
    assert read_manifest(SMALL)["generator"] == "tests/cases/make_small_tables.py"


def test_ids_rises_with_vgs(small):
    vgs = np.linspace(0.0, 2.0, 401)
    for vsb in (0.0, 0.25, 1.0):
        for vds in (0.05, 0.6, 1.2, 2.0):
            assert np.all(np.diff(small("ids", vgs, vds, vsb)) > 0), (vds, vsb)


@pytest.mark.parametrize("vgs", [0.35, 0.6, 0.8, 1.05, 1.7])
@pytest.mark.parametrize("vsb", [0.0, 0.25])
def test_gate_source_inverts_ids(small, vgs, vsb):
    current = small("ids", vgs, 0.6, vsb)
    found = small.gate_source_for_current(current, 0.6, vsb)
    assert abs(found / vgs - 1) < 0.005
    assert abs(small("ids", found, 0.6, vsb) / current - 1) < 0.005


def test_current_out_of_reach(small):
    top = small("ids", 2.0, 0.6)
    with pytest.raises(TableLookupError, match="out of reach"):
        small.gate_source_for_current(top * 1.01, 0.6)
    with pytest.raises(TableLookupError, match="out of reach"):
        small.gate_source_for_current(0.0, 0.6)


@pytest.mark.parametrize("axis, inside, outside", [
    ("vgs", 2.0, 2.001), ("vgs", 0.0, -0.001),
    ("vds", 2.0, 2.001), ("vds", 0.0, -0.001),
    ("vsb", 1.0, 1.001), ("vsb", 0.0, -0.001),
])
def test_grid_edges(small, axis, inside, outside):
    point = {"vgs": 0.8, "vds": 0.6, "vsb": 0.2}
    assert math.isfinite(small("ids", **{**point, axis: inside}))
    with pytest.raises(TableLookupError, match=f"{axis} {outside:g} V lies outside"):
        small("ids", **{**point, axis: outside})

    # the stray point first and last in an array
    with pytest.raises(TableLookupError, match=f"{axis} {outside:g} V"):
        small("ids", **{**point, axis: [outside, inside]})
    with pytest.raises(TableLookupError, match=f"{axis} {outside:g} V"):
        small("ids", **{**point, axis: [inside, outside]})


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_voltage_not_finite(small, value):
    with pytest.raises(TableLookupError, match="vds is not finite"):
        small("ids", 0.8, value)


def test_unknown_quantity(small):
    with pytest.raises(TableLookupError, match="no quantity 'idsat'"):
        small("idsat", 0.8, 0.6)


# ---------------------------------------------------------------------------
# Missing and garbled tables
# ---------------------------------------------------------------------------

def copy_small(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(SMALL, folder)
    return folder


def rewrite(path, change):
    with np.load(path) as archive:
        data = {key: archive[key] for key in archive.files}
    change(data)
    np.savez(path, **data)


def test_missing_table(tmp_path):
    with pytest.raises(TableLookupError, match="tt_pmos.npz: no such table"):
        DeviceTable(copy_small(tmp_path), "tt", "pmos", 0.13)


def test_length_not_swept():
    with pytest.raises(TableLookupError, match="length 0.18 um not swept, only 0.13"):
        DeviceTable(SMALL, "tt", "nmos", 0.18)


def test_truncated_table(tmp_path):
    folder = copy_small(tmp_path)
    path = folder / "tt_nmos.npz"
    path.write_bytes(path.read_bytes()[:40_000])
    with pytest.raises(TableLookupError, match="unreadable table"):
        DeviceTable(folder, "tt", "nmos", 0.13)


def test_empty_table(tmp_path):
    folder = copy_small(tmp_path)
    (folder / "tt_nmos.npz").write_bytes(b"")
    with pytest.raises(TableLookupError, match="unreadable table"):
        DeviceTable(folder, "tt", "nmos", 0.13)


def test_bare_array_instead_of_archive(tmp_path):
    folder = copy_small(tmp_path)
    with open(folder / "tt_nmos.npz", "wb") as handle:
        np.save(handle, np.zeros(3))
    with pytest.raises(TableLookupError, match="not an npz archive"):
        DeviceTable(folder, "tt", "nmos", 0.13)


def drop_gds(data):
    del data["gds"]


def short_ids(data):
    data["ids"] = data["ids"][..., :-1]


def nan_in_cgg(data):
    data["cgg"][0, 1, 5, 5] = np.nan


def falling_vgs(data):
    data["vgs"] = data["vgs"][::-1]


def zero_width(data):
    data["width_um"] = np.float64(0.0)


def text_ids(data):
    data["ids"] = np.array("ids")


@pytest.mark.parametrize("change, message", [
    (drop_gds,    "table has no gds"),
    (short_ids,   "ids has shape \\(1, 3, 21, 20\\), expected \\(1, 3, 21, 21\\)"),
    (nan_in_cgg,  "cgg at l 0.13 um is not finite"),
    (falling_vgs, "axis vgs must be finite and rising"),
    (zero_width,  "width_um is 0.0"),
    (text_ids,    "ids has shape"),
])
def test_garbled_table(tmp_path, change, message):
    folder = copy_small(tmp_path)
    rewrite(folder / "tt_nmos.npz", change)
    with pytest.raises(TableLookupError, match=message):
        DeviceTable(folder, "tt", "nmos", 0.13)


def test_manifest_of_another_kit(tmp_path):
    folder = copy_small(tmp_path)
    path = folder / "manifest.json"
    path.write_text(path.read_text().replace('"ihp-sg13g2"', '"nokit"'))
    with pytest.raises(TableLookupError, match="tables of kit 'nokit', not 'ihp-sg13g2'"):
        read_manifest(folder)
    with pytest.raises(TableLookupError, match="kit 'nokit'"):
        DeviceTable(folder, "tt", "nmos", 0.13)


def test_manifest_missing(tmp_path):
    folder = copy_small(tmp_path)
    (folder / "manifest.json").unlink()
    with pytest.raises(TableLookupError, match="no such manifest"):
        DeviceTable(folder, "tt", "nmos", 0.13)


def test_manifest_not_json(tmp_path):
    folder = copy_small(tmp_path)
    (folder / "manifest.json").write_text('{"kit": "ihp-sg13g2",')
    with pytest.raises(TableLookupError, match="not JSON"):
        read_manifest(folder)


def test_corner_not_in_manifest(tmp_path):
    folder = copy_small(tmp_path)
    shutil.copy(folder / "tt_nmos.npz", folder / "ss_hot_nmos.npz")
    with pytest.raises(TableLookupError, match="no corner 'ss_hot'"):
        DeviceTable(folder, "ss_hot", "nmos", 0.13)


# ---------------------------------------------------------------------------
# Garbled varactor and MIM tables
# ---------------------------------------------------------------------------
# Made-up numbers of the right shape, so no ngspice run is needed.

def varactor_folder(tmp_path, **changes):
    folder = copy_small(tmp_path)
    gates, tunes = np.linspace(0.0, 1.0, 3), np.linspace(0.0, 1.2, 4)
    data = {"length_um": np.array([0.13, 0.3]), "vgate": gates, "vtune": tunes,
            "width_um": np.float64(40.0), "fingers": np.int64(20),
            "capacitance": np.full((2, 3, 4), 40e-15), "conductance": np.full((2, 3, 4), 1e-6)}
    data.update(changes)
    np.savez(folder / "tt_varactor.npz", **{k: v for k, v in data.items() if v is not None})
    return folder


def test_varactor_good(tmp_path):
    table = VaractorTable(varactor_folder(tmp_path), "tt", 0.3)
    assert table("capacitance", 0.5, 1.2) == pytest.approx(1e-15)
    with pytest.raises(TableLookupError, match="VTUNE 1.201 V lies outside"):
        table("capacitance", 0.5, 1.201)
    with pytest.raises(TableLookupError, match="gate bias -0.001 V lies outside"):
        table("conductance", -0.001, 0.6)
    with pytest.raises(TableLookupError, match="no quantity 'c_f'"):
        table("c_f", 0.5, 0.6)


@pytest.mark.parametrize("changes, length, message", [
    ({"conductance": None},                           0.13, "table has no conductance"),
    ({"capacitance": np.full((2, 3, 5), 40e-15)},     0.13, "capacitance has shape"),
    ({"capacitance": np.full((2, 3, 4), -1e-15)},     0.13, "capacitance not positive"),
    ({"conductance": np.full((2, 3, 4), np.nan)},     0.3,  "conductance at l 0.3 um"),
    ({},                                              0.5,  "length 0.5 um not swept"),
])
def test_garbled_varactor(tmp_path, changes, length, message):
    with pytest.raises(TableLookupError, match=message):
        VaractorTable(varactor_folder(tmp_path, **changes), "tt", length)


def test_missing_varactor_table(tmp_path):
    with pytest.raises(TableLookupError, match="tt_varactor.npz: no such table"):
        VaractorTable(copy_small(tmp_path), "tt", 0.13)


@pytest.mark.parametrize("area, perimeter, message", [
    (-1.5e-15, 4e-17,   "cap_cmim terms"),
    (np.nan,   4e-17,   "cap_cmim terms"),
    (np.ones(2), 4e-17, "area_f_per_um2 is not a number"),
])
def test_garbled_mim(tmp_path, area, perimeter, message):
    folder = copy_small(tmp_path)
    np.savez(folder / "tt_mim.npz", area_f_per_um2=area, perimeter_f_per_um=perimeter)
    with pytest.raises(TableLookupError, match=message):
        MimTable(folder, "tt")


def test_missing_mim_table(tmp_path):
    with pytest.raises(TableLookupError, match="tt_mim.npz: no such table"):
        MimTable(copy_small(tmp_path), "tt")

# ============================================================================
# test_sweep.py : sweep decks, corner sections and run faults
# ============================================================================

import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import numpy as np
import pytest

from chainsizer import sweep
from chainsizer.corners import KIT, CornerError, corner_by_name, load_corners

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vco.limits.toml"


def corner(name):
    return corner_by_name(load_corners(LIMITS), name)


def decks(chosen):
    return {"nmos": sweep.mos_deck(chosen, "nmos", 0.13, 0.3)[0],
            "pmos": sweep.mos_deck(chosen, "pmos", 1.0, 0.0)[0],
            "varactor": sweep.varactor_deck(chosen, 0.3),
            "mim": sweep.mim_deck(chosen)}


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setenv("PDK", KIT)
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return sweep.kit_spiceinit()


# ---------------------------------------------------------------------------
# Deck text
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name, mos, cap, res, temp", [
    ("tt",      "mos_tt", "cap_typ", "res_typ", 27),
    ("ss_hot",  "mos_ss", "cap_wcs", "res_wcs", 125),
    ("ff_cold", "mos_ff", "cap_bcs", "res_bcs", -40),
])
def test_deck_sections(name, mos, cap, res, temp):
    for kind, deck in decks(corner(name)).items():
        lines = deck.splitlines()
        assert lines[0].startswith("* chainsizer sweep"), kind
        libraries = [line for line in lines if line.lower().startswith(".lib")]
        assert libraries == [f".lib cornerMOSlv.lib {mos}", f".lib cornerCAP.lib {cap}",
                             f".lib cornerRES.lib {res}"], kind
        temps = [float(line.split()[1]) for line in lines if line.startswith(".temp")]
        assert temps == [temp], kind
        assert lines[-1] == ".end" and deck.endswith("\n"), kind


def test_varactor_deck_follows_supply():
    deck = sweep.varactor_deck(corner("ff_cold"), 0.13)
    assert "vdd vdd 0 1.32" in deck.splitlines()
    assert "while step lt 67" in deck
    assert "xm vtune vg vtune vdd sg13_lv_pmos w=40.0u l=0.13u ng=20" in deck


def test_mos_deck_grid():
    deck, points = sweep.mos_deck(corner("tt"), "nmos", 0.13, 0.3)
    assert points == 97
    assert ".dc vd 0 2.4 0.025 vg 0 2.4 0.025" in deck.splitlines()
    assert "vb b 0 -0.3" in deck.splitlines()

    deck, points = sweep.mos_deck(corner("tt"), "pmos", 0.13, 0.3, step=0.1)
    assert points == 25
    assert ".dc vd 0 -2.4 -0.1 vg 0 -2.4 -0.1" in deck.splitlines()
    assert "vb b 0 0.3" in deck.splitlines()


@pytest.mark.parametrize("device, step, top", [
    ("nmos", 0.03, 2.0),
    ("nmos", 0.0, 2.0),
    ("bjt",  0.1,  2.0),
])
def test_mos_deck_refuses_grid(device, step, top):
    with pytest.raises(sweep.SweepError, match="no mos sweep"):
        sweep.mos_deck(corner("tt"), device, 0.13, 0.0, step=step, top=top)


# ---------------------------------------------------------------------------
# Limits file
# ---------------------------------------------------------------------------

def test_sweep_refuses_unknown_process(tmp_path):
    limits = tmp_path / "vco.limits.toml"
    limits.write_text(LIMITS.read_text().replace('process = "ss"', 'process = "xx"'))
    out = tmp_path / "tables"
    with pytest.raises(CornerError, match="ss_hot has process 'xx'"):
        sweep.run(Namespace(limits=limits, out=out, jobs=1))

    result = subprocess.run([sys.executable, "-m", "chainsizer", "sweep", "--limits",
                             str(limits), "--out", str(out)], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 1
    assert "ss_hot has process 'xx'" in result.stderr
    assert not out.exists()


def test_sweep_refuses_other_kit(tmp_path):
    limits = tmp_path / "vco.limits.toml"
    limits.write_text(LIMITS.read_text().replace(f'"{KIT}"', '"nokit"'))
    with pytest.raises(CornerError, match="kit 'nokit'"):
        sweep.run(Namespace(limits=limits, out=tmp_path, jobs=1))


def test_spiceinit_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sweep.SweepError, match="PDK_ROOT is not set"):
        sweep.kit_spiceinit()


# ---------------------------------------------------------------------------
# ngspice faults
# ---------------------------------------------------------------------------

def small_deck(*lines, sections=None):
    chosen = corner("tt")
    return "\n".join(["* chainsizer test", *(sections or chosen.model_lines()),
                      "vd d 0 0.6", "xm d d 0 0 sg13_lv_nmos w=1u l=0.13u", *lines, ".end", ""])


def test_clean_run(tmp_path, kit):
    raw = sweep.simulate(tmp_path / "run", small_deck(".op"), kit, True)
    assert raw.is_file()


def test_control_error_fails(tmp_path, kit):
    # ngspice exits 0 here and only the log tells
    deck = small_deck(".control", "set num_threads=1", "op", "let broken = novector * 2",
                      "echo \"x $&broken\" > out.txt", "quit", ".endc")
    with pytest.raises(sweep.SweepError, match="ngspice reported: .*novector"):
        sweep.simulate(tmp_path / "run", deck, kit, False)


def test_missing_section_fails(tmp_path, kit):
    deck = small_deck(".op", sections=[".lib cornerMOSlv.lib mos_xx"])
    with pytest.raises(sweep.SweepError, match="ngspice exited 1"):
        sweep.simulate(tmp_path / "run", deck, kit, True)


def test_unknown_vector_fails(tmp_path, kit):
    deck = small_deck(".save @n.xm.nsg13_lv_nmos[nonsense]", ".op")
    with pytest.raises(sweep.SweepError, match="unrecognized variable"):
        sweep.simulate(tmp_path / "run", deck, kit, True)


def test_time_out_fails(tmp_path, kit):
    deck = small_deck(".dc vd 0 1.2 1e-6")
    with pytest.raises(sweep.SweepError, match="ran past 0.05 s"):
        sweep.simulate(tmp_path / "run", deck, kit, True, timeout=0.05)


def test_stale_output_is_cleared(tmp_path, kit):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "mim.txt").write_text("w_um l_um c_f\n10 10 1e-13\n")
    sweep.simulate(folder, small_deck(".op"), kit, False)
    assert not (folder / "mim.txt").exists()


@pytest.mark.parametrize("line", [
    "Error: no such vector vd",
    "ERROR, library file cornerMOSlv.lib, section definition mos_xx not found",
    "Warning: singular matrix:  check node d",
    "doAnalyses: TRAN:  Timestep too small",
    "Unknown model type psp103va - ignored",
])
def test_log_faults(line):
    text = f"Circuit: * chainsizer test\n\n{line}\nngspice-45 done\n"
    with pytest.raises(sweep.SweepError, match="ngspice reported"):
        sweep.check_log("run", text)


def test_log_banner_passes():
    sweep.check_log("run", "Batch mode\n\nComments and warnings go to log-file: deck.log\n"
                           "Note: No compatibility mode selected!\n")


# ---------------------------------------------------------------------------
# Results that do not fit
# ---------------------------------------------------------------------------

def test_raw_file(tmp_path, kit):
    deck, _ = sweep.mos_deck(corner("tt"), "nmos", 0.13, 0.0, step=0.5, top=2.0)
    raw = sweep.simulate(tmp_path / "run", deck, kit, True)
    assert set(sweep.read_mos(raw, "nmos", 5)) == set(sweep.OPERATING_POINT)
    with pytest.raises(sweep.SweepError, match="has 25 points, expected 36 finite"):
        sweep.read_mos(raw, "nmos", 6)

    data = raw.read_bytes()
    raw.write_bytes(data[:len(data) // 2])
    with pytest.raises(sweep.SweepError, match="deck.raw: unreadable raw file"):
        sweep.read_mos(raw, "nmos", 5)

    raw.write_bytes(b"\x00\x01garbled")
    with pytest.raises(sweep.SweepError, match="deck.raw: no trace"):
        sweep.read_mos(raw, "nmos", 5)


def varactor_columns(chosen):
    gates = np.array(sweep.VARACTOR_GATE)
    tunes = np.round(np.arange(round(chosen.vdd / sweep.VARACTOR_STEP) + 1)
                     * sweep.VARACTOR_STEP, 6)
    count = gates.size * tunes.size
    return {"vgate_v": list(np.repeat(gates, tunes.size)),
            "vtune_v": list(np.tile(tunes, gates.size)),
            "c_f": [40e-15] * count, "g_s": [1e-6] * count}


def test_varactor_rows(tmp_path):
    chosen = corner("tt")
    columns = varactor_columns(chosen)
    sweep.save_varactor(tmp_path / "good.npz", chosen, {0.13: columns, 0.3: columns,
                                                        0.5: columns})

    short = {key: values[:-1] for key, values in columns.items()}
    with pytest.raises(sweep.SweepError, match="rows, expected"):
        sweep.save_varactor(tmp_path / "bad.npz", chosen, {0.13: short})

    swapped = dict(columns, vgate_v=columns["vtune_v"], vtune_v=columns["vgate_v"])
    with pytest.raises(sweep.SweepError, match="bias columns out of order"):
        sweep.save_varactor(tmp_path / "bad.npz", chosen, {0.13: swapped})


def test_mim_fit(tmp_path):
    sweep.save_mim(tmp_path / "good.npz", {"w_um": [10, 40], "l_um": [10, 2.5],
                                           "c_f": [1.5e-13 + 1.6e-15, 1.5e-13 + 3.4e-15]})
    with np.load(tmp_path / "good.npz") as table:
        assert float(table["area_f_per_um2"]) == pytest.approx(1.5e-15)
        assert float(table["perimeter_f_per_um"]) == pytest.approx(4e-17)
    with pytest.raises(sweep.SweepError, match="cap_cmim fit"):
        sweep.save_mim(tmp_path / "bad.npz", {"w_um": [10, 40], "l_um": [10, 2.5],
                                              "c_f": [-1e-13, -1e-13]})
    with pytest.raises(sweep.SweepError, match="1 rows"):
        sweep.save_mim(tmp_path / "bad.npz", {"w_um": [10], "l_um": [10], "c_f": [1e-13]})


def test_table_file_garbled(tmp_path):
    path = tmp_path / "mim.txt"
    path.write_text("w_um l_um c_f\n10 10 nan\n")
    with pytest.raises(sweep.SweepError, match="not finite"):
        sweep.read_table(path, ["w_um", "l_um", "c_f"])

# ============================================================================
# test_corners.py : limits file reader on good and broken files
# ============================================================================

from pathlib import Path

import pytest

from chainsizer.corners import CornerError, corner_by_name, load_corners

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "vco.limits.toml"

CORNER = {"name": '"tt"', "process": '"tt"', "vdd": "1.2", "temp": "27"}


def write(tmp_path, kit="ihp-sg13g2", **fields):
    """Limits file of one corner, fields given as TOML values, None drops a field."""
    entry = {**CORNER, **fields}
    lines = ['kind = "analog"', f'kit  = "{kit}"', "", "[[corner]]"]
    lines += [f"{key} = {value}" for key, value in entry.items() if value is not None]
    path = tmp_path / "vco.limits.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_project_limits():
    corners = load_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    hot = corner_by_name(corners, "ss_hot")
    assert (hot.process, hot.vdd, hot.temp, hot.res, hot.cap) == ("ss", 1.08, 125, "wcs", "wcs")
    assert hot.model_lines() == [".lib cornerMOSlv.lib mos_ss", ".lib cornerCAP.lib cap_wcs",
                                 ".lib cornerRES.lib res_wcs"]
    cold = corner_by_name(corners, "ff_cold")
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ff", 1.32, -40, "bcs",
                                                                       "bcs")


def test_passives_default_to_typ(tmp_path):
    (corner,) = load_corners(write(tmp_path))
    assert (corner.res, corner.cap, corner.params) == ("typ", "typ", {})


def test_unknown_corner_name():
    with pytest.raises(CornerError, match="no corner 'sf_hot'"):
        corner_by_name(load_corners(LIMITS), "sf_hot")


# ---------------------------------------------------------------------------
# Broken files
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(CornerError, match="no such limits file"):
        load_corners(tmp_path / "absent.toml")


def test_not_toml(tmp_path):
    path = tmp_path / "vco.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n[[corner]\nname = tt\n')
    with pytest.raises(CornerError, match="not TOML"):
        load_corners(path)


def test_not_text(tmp_path):
    path = tmp_path / "vco.limits.toml"
    path.write_bytes(b"\xff\xfe\x00kit")
    with pytest.raises(CornerError, match="not TOML"):
        load_corners(path)


def test_wrong_kit(tmp_path):
    with pytest.raises(CornerError, match="kit 'nokit' is not supported"):
        load_corners(write(tmp_path, kit="nokit"))


def test_no_corners(tmp_path):
    path = tmp_path / "vco.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\n')
    with pytest.raises(CornerError, match="no \\[\\[corner\\]\\] entries"):
        load_corners(path)


def test_corner_not_a_table_array(tmp_path):
    path = tmp_path / "vco.limits.toml"
    path.write_text('kit = "ihp-sg13g2"\ncorner = ["tt"]\n')
    with pytest.raises(CornerError, match="array of tables"):
        load_corners(path)


@pytest.mark.parametrize("missing", ["name", "process", "vdd", "temp"])
def test_corner_lacks_field(tmp_path, missing):
    with pytest.raises(CornerError, match=f"lacks {missing}"):
        load_corners(write(tmp_path, **{missing: None}))


@pytest.mark.parametrize("fields, message", [
    ({"process": '"xx"'},                     "process 'xx'"),
    ({"process": '"TT"'},                     "process 'TT'"),
    ({"res": '"nom"'},                        "res 'nom'"),
    ({"cap": '"max"'},                        "cap 'max'"),
    ({"cpa": '"wcs"'},                        "unknown field cpa"),
    ({"vdd": "3.3"},                          "vdd 3.3"),
    ({"vdd": '"high"'},                       "wrong type"),
    ({"temp": "nan"},                         "temp nan"),
    ({"params": "1.0"},                       "params that are not a table"),
    ({"name": '"tt/../x"'},                   "not a plain word"),
])
def test_bad_corner_value(tmp_path, fields, message):
    with pytest.raises(CornerError, match=message):
        load_corners(write(tmp_path, **fields))


def test_corner_given_twice(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text() + '\n[[corner]]\nname = "tt"\nprocess = "ff"\n'
                    'vdd = 1.32\ntemp = -40\n')
    with pytest.raises(CornerError, match="tt is given twice"):
        load_corners(path)

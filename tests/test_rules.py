# ============================================================================
# test_rules.py : own rule script on drawn cases
# ============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
CASES      = REPOSITORY / "tests" / "cases"
sys.path.insert(0, str(CASES))

import make_rules_cases as cases                                # noqa: E402
import rules                                                    # noqa: E402
import vco_pair                                                 # noqa: E402

COMMAND_TIMEOUT = 120          # s
SIZES           = json.loads((REPOSITORY / "design" / "vco_sizes.json").read_text())


def run(*paths):
    command = [sys.executable, str(REPOSITORY / "layout" / "rules.py"), *map(str, paths)]
    try:
        return subprocess.run(command, capture_output=True, text=True, timeout=COMMAND_TIMEOUT,
                              cwd=REPOSITORY)
    except subprocess.TimeoutExpired:
        pytest.fail(f"rules.py ran past {COMMAND_TIMEOUT} s")


def found(path, rule=None):
    violations = rules.check_file(path).violations
    return [violation for violation in violations if rule is None or violation.rule == rule]


# ---------------------------------------------------------------------------
# LU.b
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("far_um, passes", [(19.995, True), (20.0, True), (20.005, False)])
def test_latchup_distance_limit(tmp_path, far_um, passes):
    violations = found(cases.latchup_line(tmp_path / "line.gds", far_um), "LU.b")
    assert (violations == []) == passes, violations


def test_latchup_distance_by_hand(tmp_path):
    # the strip's far edge is drawn 23.417 um from the tie's edge
    violations = found(cases.latchup_line(tmp_path / "line.gds", 23.417), "LU.b")
    assert len(violations) == 1
    assert "lies 23.417 um from the nearest substrate tie" in violations[0].text
    assert (violations[0].x_um, violations[0].y_um) == pytest.approx((23.417, 2.0), abs=0.0005)


def test_latchup_strip_partly_beyond_fails(tmp_path):
    # starts 5 um from the tie, so it touches the reach, and ends 25 um out
    violations = found(cases.latchup_line(tmp_path / "line.gds", 25.0, near_um=5.0), "LU.b")
    assert len(violations) == 1
    assert "lies 25.000 um" in violations[0].text


@pytest.mark.parametrize("corner_um, passes", [(14.1, True), (14.2, False)])
def test_latchup_distance_is_euclidean(tmp_path, corner_um, passes):
    # 14.1 um on both axes is 19.940 um away, 14.2 um is 20.082 um
    violations = found(cases.latchup_diagonal(tmp_path / "diagonal.gds", corner_um), "LU.b")
    assert (violations == []) == passes, violations
    if not passes:
        assert "lies 20.082 um" in violations[0].text


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("near_left", [True, False])
def test_latchup_nearest_tie_counts(tmp_path, near_first, near_left):
    clean = cases.latchup_two_ties(tmp_path / "clean.gds", 15.0, 30.0, near_first, near_left)
    assert found(clean, "LU.b") == []
    far = cases.latchup_two_ties(tmp_path / "far.gds", 22.0, 30.0, near_first, near_left)
    violations = found(far, "LU.b")
    assert len(violations) == 1
    assert "lies 22.500 um" in violations[0].text


@pytest.mark.parametrize("cover", ["nwell", "pwell_block", "nsd_block"])
def test_latchup_skips_what_is_no_nplus_in_pwell(tmp_path, cover):
    assert found(cases.latchup_line(tmp_path / "line.gds", 40.0, cover=cover), "LU.b") == []


@pytest.mark.parametrize("cover", ["tie_nwell", "tie_pwell_block"])
def test_latchup_tie_in_a_well_is_no_tie(tmp_path, cover):
    violations = found(cases.latchup_line(tmp_path / "line.gds", 6.0, cover=cover), "LU.b")
    assert len(violations) == 1
    assert "has no substrate tie in the cell" in violations[0].text


@pytest.mark.parametrize("contact", ["cont", "none"])
def test_latchup_tie_without_a_landed_contact_is_no_tie(tmp_path, contact):
    violations = found(cases.latchup_line(tmp_path / "line.gds", 6.0, contact=contact), "LU.b")
    assert len(violations) == 1
    assert "has no substrate tie in the cell" in violations[0].text


# ---------------------------------------------------------------------------
# Wide-line spacing
# ---------------------------------------------------------------------------
# Each level: (rule, layer, width, run, space) of its rule, and the other
# line's width.

LEVELS = [("M1.e", "Metal1", 0.30, 1.0, 0.22, 0.2)] + [
    (f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24, 0.2) for level in range(2, 6)
] + [("M1.f", "Metal1", 10.0, 10.0, 0.60, 0.2)] + [
    (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60, 0.2) for level in range(2, 6)
] + [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0)]
NAMES = [level[0] for level in LEVELS]
STEP  = 0.01                   # um past each limit


@pytest.mark.parametrize("rule, layer, width, run, space, other", LEVELS, ids=NAMES)
@pytest.mark.parametrize("wide_right", [False, True])
def test_wide_space_limit(tmp_path, rule, layer, width, run, space, other, wide_right):
    inside = cases.wide_line(tmp_path / "inside.gds", layer, width + STEP, space, run + STEP,
                             other, wide_right)
    assert found(inside, rule) == []
    past = cases.wide_line(tmp_path / "past.gds", layer, width + STEP, space - STEP,
                           run + STEP, other, wide_right)
    violations = found(past, rule)
    assert len(violations) == 1
    assert f"space {space - STEP:.3f} um" in violations[0].text


@pytest.mark.parametrize("rule, layer, width, run, space, other", LEVELS, ids=NAMES)
def test_wide_width_limit(tmp_path, rule, layer, width, run, space, other):
    # a line of exactly the rule's width is not wide
    exact = cases.wide_line(tmp_path / "exact.gds", layer, width, space - STEP, run + STEP, other)
    assert found(exact, rule) == []
    wider = cases.wide_line(tmp_path / "wider.gds", layer, width + STEP, space - STEP,
                            run + STEP, other)
    assert len(found(wider, rule)) == 1


@pytest.mark.parametrize("rule, layer, width, run, space, other", LEVELS, ids=NAMES)
def test_wide_run_limit(tmp_path, rule, layer, width, run, space, other):
    exact = cases.wide_line(tmp_path / "exact.gds", layer, width + STEP, space - STEP, run, other)
    assert found(exact, rule) == []
    longer = cases.wide_line(tmp_path / "longer.gds", layer, width + STEP, space - STEP,
                             run + STEP, other)
    assert len(found(longer, rule)) == 1


def test_wide_space_by_hand(tmp_path):
    # drawn 0.215 um apart over 2.000 um, the wide line 0.305 um wide
    path = cases.wide_line(tmp_path / "metal1.gds", "Metal1", 0.305, 0.215, 2.0)
    violations = found(path)
    assert [violation.rule for violation in violations] == ["M1.e"]
    assert "space 0.215 um over a 2.000 um run" in violations[0].text


def test_two_wide_lines_fail_once(tmp_path):
    # both lines are wide, so each could be taken as the wide one
    path = cases.wide_line(tmp_path / "two.gds", "Metal2", 0.4, 0.23, 1.01, other_um=0.4)
    violations = found(path, "M2.e")
    assert len(violations) == 1
    assert "space 0.230 um over a 1.010 um run" in violations[0].text


@pytest.mark.parametrize("ind, passes", [("both", True), ("wide", True), ("other", False),
                                         (None, False)])
def test_topmetal2_wide_rule_stops_at_the_inductor_marker(tmp_path, ind, passes):
    path = cases.wide_line(tmp_path / "tm2.gds", "TopMetal2", 5.01, 4.99, 50.01, 2.0, ind=ind)
    violations = found(path, "TM2.bR")
    assert (violations == []) == passes, violations


# A notch inside one shape is a space beside the wide prongs. The prongs
# run up from y = 0, the notch between them is as deep as the run.

@pytest.mark.parametrize("rule, layer, width, run, space, other", LEVELS, ids=NAMES)
def test_notch_space_limit(tmp_path, rule, layer, width, run, space, other):
    inside = cases.notch(tmp_path / "inside.gds", layer, width + STEP, space, run + STEP)
    assert found(inside, rule) == []
    past = cases.notch(tmp_path / "past.gds", layer, width + STEP, space - STEP, run + STEP)
    violations = found(past, rule)
    assert len(violations) == 1
    assert f"space {space - STEP:.3f} um" in violations[0].text


@pytest.mark.parametrize("rule, layer, width, run, space, other", LEVELS, ids=NAMES)
def test_notch_width_and_depth_limits(tmp_path, rule, layer, width, run, space, other):
    exact = cases.notch(tmp_path / "exact.gds", layer, width, space - STEP, run + STEP)
    assert found(exact, rule) == []
    shallow = cases.notch(tmp_path / "shallow.gds", layer, width + STEP, space - STEP, run)
    assert found(shallow, rule) == []
    deeper = cases.notch(tmp_path / "deeper.gds", layer, width + STEP, space - STEP,
                         run + STEP)
    assert len(found(deeper, rule)) == 1


@pytest.mark.parametrize("wide_right", [False, True])
def test_notch_beside_one_wide_prong_fails_once(tmp_path, wide_right):
    path = cases.notch(tmp_path / "notch.gds", "Metal2", 0.4, 0.23, 1.01, other_um=0.2,
                       wide_right=wide_right)
    violations = found(path, "M2.e")
    assert len(violations) == 1
    assert "space 0.230 um over a 1.010 um run" in violations[0].text


def test_notch_by_hand(tmp_path):
    # the two 0.8 um prongs of one Metal2 shape, 0.22 um apart over 1.27 um,
    # so the notch is centred at (0.91, 0.635) um
    path = cases.notch(tmp_path / "notch.gds", "Metal2", 0.8, 0.22, 1.27)
    violations = found(path)
    assert [violation.rule for violation in violations] == ["M2.e"]
    assert "space 0.220 um over a 1.270 um run" in violations[0].text
    assert (violations[0].x_um, violations[0].y_um) == pytest.approx((0.91, 0.635), abs=0.0005)


# ---------------------------------------------------------------------------
# Closed ring
# ---------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path):
    result = rules.check_file(cases.ring_alone(tmp_path / "pair.gds"))
    assert result.violations == [] and result.pairs == 1


@pytest.mark.parametrize("gap_um", [0.005, 0.001])
def test_ring_with_a_gap_fails(tmp_path, gap_um):
    violations = found(cases.ring_alone(tmp_path / "pair.gds", "gap", gap_um))
    assert [violation.rule for violation in violations] == ["closed ring"]
    assert "vco_pair at (0.000, 0.000) um is not enclosed by a closed substrate ring" in \
        violations[0].text


@pytest.mark.parametrize("gap_um", [0.005, 0.5])
def test_ring_with_a_gap_in_psd_fails(tmp_path, gap_um):
    violations = found(cases.ring_alone(tmp_path / "pair.gds", "psd_gap", gap_um), "closed ring")
    assert len(violations) == 1


def test_missing_ring_fails_where_latchup_passes(tmp_path):
    violations = found(cases.ring_alone(tmp_path / "pair.gds", "none", neighbour_tie=True))
    assert [violation.rule for violation in violations] == ["closed ring"]


@pytest.mark.parametrize("ring", ["short", "nwell"])
def test_ring_round_part_of_the_pair_or_in_a_well_fails(tmp_path, ring):
    violations = found(cases.ring_alone(tmp_path / "pair.gds", ring), "closed ring")
    assert len(violations) == 1


@pytest.mark.parametrize("contact", ["cont", "none"])
def test_ring_without_landed_contacts_fails(tmp_path, contact):
    violations = found(cases.ring_alone(tmp_path / "pair.gds", contact=contact), "closed ring")
    assert len(violations) == 1


def test_placed_pair_is_checked_where_it_lands(tmp_path):
    path, _ = cases.ring_placed(tmp_path / "placed.gds", 1, "none", top_rings=(0,))
    assert found(path, "closed ring") == []
    path, _ = cases.ring_placed(tmp_path / "unturned.gds", 1, "none", top_rings=(0,),
                                unturned=True)
    assert len(found(path, "closed ring")) == 1


@pytest.mark.parametrize("ringed", [0, 1])
def test_only_the_unringed_placement_fails(tmp_path, ringed):
    path, placed = cases.ring_placed(tmp_path / "two.gds", 2, "none", top_rings=(ringed,))
    violations = found(path, "closed ring")
    assert len(violations) == 1
    bare = placed[1 - ringed].disp
    assert f"vco_pair at ({bare.x / 1000:.3f}, {bare.y / 1000:.3f}) um" in violations[0].text


def test_placed_pairs_with_their_own_rings_pass(tmp_path):
    path, _ = cases.ring_placed(tmp_path / "two.gds", 2, "closed")
    result = rules.check_file(path)
    assert found(path, "closed ring") == [] and result.pairs == 2


def test_drawn_pair_passes_every_rule(tmp_path):
    path = tmp_path / "vco_pair.gds"
    vco_pair.build(SIZES).write(path)
    result = rules.check_file(path)
    assert result.violations == [] and result.pairs == 1


# ---------------------------------------------------------------------------
# Command and broken inputs
# ---------------------------------------------------------------------------

def test_command_prints_each_violation_and_a_summary(tmp_path):
    clean = cases.latchup_line(tmp_path / "clean.gds", 10.0)
    bad = cases.ring_alone(tmp_path / "bad.gds", "gap")
    result = run(clean, bad)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("clean.gds: 0 violations")
    assert lines[1].startswith("bad.gds: closed ring: vco_pair at")
    assert lines[2].startswith("bad.gds: 1 violation ")


def test_command_passes_clean_files(tmp_path):
    result = run(cases.latchup_line(tmp_path / "clean.gds", 10.0))
    assert result.returncode == 0, result.stdout + result.stderr


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "no GDS at" in result.stderr


def test_garbled_gds_fails(tmp_path):
    result = run(cases.garbled(tmp_path / "garbled.gds"))
    assert result.returncode != 0
    assert "cannot read" in result.stderr and "as GDS" in result.stderr


def test_gds_without_cells_fails(tmp_path):
    result = run(cases.empty(tmp_path / "empty.gds"))
    assert result.returncode != 0
    assert "holds no cell" in result.stderr


def test_missing_activ_fails(tmp_path):
    result = run(cases.without(tmp_path / "bare.gds", [cases.ACTIV]))
    assert result.returncode != 0
    assert "missing layer Activ 1/0" in result.stderr


def test_missing_psd_leaves_no_tie(tmp_path):
    result = run(cases.without(tmp_path / "bare.gds", [cases.PSD]))
    assert result.returncode == 1
    assert "LU.b: N+ active at" in result.stdout and "has no substrate tie" in result.stdout


def test_pair_without_gates_fails(tmp_path):
    result = run(cases.ring_alone(tmp_path / "pair.gds", gates=False))
    assert result.returncode != 0
    assert "vco_pair holds no gate" in result.stderr


def test_bad_file_among_good_ones_still_fails(tmp_path):
    clean = cases.latchup_line(tmp_path / "clean.gds", 10.0)
    result = run(clean, tmp_path / "none.gds")
    assert result.returncode != 0
    assert "clean.gds: 0 violations" in result.stdout


def test_no_file_given_fails():
    assert run().returncode != 0

# ============================================================================
# make_size_patches.py : write the size faults against the committed sizes
# ============================================================================
# The patches carry context lines of design/vco_sizes.json, so they must be
# written afresh whenever the sizes are.

import copy
import difflib
import json
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
SIZES = "design/vco_sizes.json"


def half_tail(data):
    data["tail"]["w_um"] = round(data["tail"]["w_um"] / 2, 3)
    return ("deliberate test bug: the tail device is drawn at half its width, with the\n"
            "same finger count, so the mirror gives half the tail current.\n")


def cut_varactor(data):
    for section in data["varactor"]:
        finger = section["w_um"] / section["ng"]
        section["ng"] //= 4
        section["w_um"] = round(finger * section["ng"], 4)
    return ("deliberate test bug: every varactor section keeps a quarter of its\n"
            "fingers, rounded down, at the same finger width.\n")


def spiral_spacing(data):
    data["tank"]["spiral"]["s_um"] = 1.9
    return ("deliberate test bug: the spiral's turns are drawn 1.9 um apart, under the\n"
            "2.0 um TopMetal2 spacing that holds inside the inductor marker.\n")


FAULTS = {"half_tail.patch": half_tail, "cut_varactor.patch": cut_varactor,
          "spiral_spacing.patch": spiral_spacing}


def patch_text(original, change):
    data = copy.deepcopy(original)
    header = change(data)
    before = (json.dumps(original, indent=2) + "\n").splitlines(keepends=True)
    after = (json.dumps(data, indent=2) + "\n").splitlines(keepends=True)
    body = "".join(difflib.unified_diff(before, after, f"a/{SIZES}", f"b/{SIZES}"))
    if not body:
        sys.exit(f"{change.__name__}: the patch changes nothing")
    return (header + f"Written by tests/faults/make_size_patches.py from {SIZES}.\n\n"
            + body)


def main():
    text = (ROOT / SIZES).read_text()
    original = json.loads(text)
    if json.dumps(original, indent=2) + "\n" != text:
        sys.exit(f"{SIZES} is not in the sizing tool's own layout")
    for name, change in FAULTS.items():
        (ROOT / "tests" / "faults" / name).write_text(patch_text(original, change))
        print(f"fault patch tests/faults/{name}")


if __name__ == "__main__":
    main()

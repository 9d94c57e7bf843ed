# ============================================================================
# predict.py : centre frequency, loop gain and amplitude at a corner
# ============================================================================

import json
from pathlib import Path

from chainsizer.corners import KIT, CornerError, corner_by_name, load_corners
from chainsizer.gmid import read_manifest
from chainsizer.vco import CoreModel, DesignError, Sizes, without_parasitics

TUNE_REPORTED = (0.0, 0.5, 1.0)


def load_sizes(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such sizes file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: expected an object")
    return data, Sizes.from_json(data)


def predict(sizes_path, corner_name, tables, parasitics=True):
    """CornerResult of the committed sizes at one corner of their limits file.

    With parasitics false the layout's share of the node is left out, as on
    the schematic, which draws none of it.
    """
    data, sizes = load_sizes(sizes_path)
    if not parasitics:
        sizes = without_parasitics(sizes)
    if data.get("kit") != KIT:
        raise DesignError(f"{sizes_path}: sizes for kit {data.get('kit')!r}, not {KIT!r}")
    limits = data.get("limits")
    if not isinstance(limits, str):
        raise DesignError(f"{sizes_path}: no limits file named")
    read_manifest(tables)
    try:
        corner = corner_by_name(load_corners(limits), corner_name)
    except CornerError as error:
        raise DesignError(str(error)) from None
    model = CoreModel(tables, corner, sizes.pair_length,
                      [section.length for section in sizes.sections])
    return model.evaluate(sizes, amplitude_at=TUNE_REPORTED)


def run(arguments):
    result = predict(arguments.sizes, arguments.corner, arguments.tables)
    lines = [("f_min_ghz", result.f_min / 1e9), ("f_max_ghz", result.f_max / 1e9),
             ("f_centre_ghz", result.centre / 1e9), ("span_ghz", result.span / 1e9)]
    lines += [(f"alpha_tune{tune:g}", result.alpha_at(tune)) for tune in TUNE_REPORTED]
    lines += [("alpha", result.alpha_at(0.5)), ("alpha_min", float(result.alpha.min()))]
    lines += [(f"vdiff_pk_v_tune{tune:g}", result.amplitude[tune]) for tune in TUNE_REPORTED]
    lines += [("tail_node_v", result.tail_node), ("gm_ms", result.gm * 1e3),
              ("gds_ms", result.gds * 1e3)]
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0

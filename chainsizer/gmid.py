# ============================================================================
# gmid.py : lookup in the swept device tables
# ============================================================================

import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from chainsizer.corners import KIT
from chainsizer.sweep import OPERATING_POINT


class TableLookupError(ValueError):
    """A table is missing, garbled, or asked for a point outside its grid."""


def _load(path, keys):
    path = Path(path)
    if not path.is_file():
        raise TableLookupError(f"{path}: no such table, run 'python3 -m chainsizer sweep'")
    # a truncated npz fails in zipfile, not in numpy
    try:
        archive = np.load(path)
        if not isinstance(archive, np.lib.npyio.NpzFile):
            raise TableLookupError(f"{path}: not an npz archive")
        with archive:
            missing = [key for key in keys if key not in archive.files]
            if missing:
                raise TableLookupError(f"{path}: table has no {', '.join(missing)}")
            data = {key: np.asarray(archive[key]) for key in keys}
    except TableLookupError:
        raise
    except (ValueError, OSError, EOFError, zipfile.BadZipFile) as error:
        raise TableLookupError(f"{path}: unreadable table ({error})") from None
    return data


def _scalar(path, data, key):
    """Positive finite scalar of an npz archive."""
    value = data[key]
    if value.shape != () or not np.issubdtype(value.dtype, np.number):
        raise TableLookupError(f"{path}: {key} is not a number")
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise TableLookupError(f"{path}: {key} is {value}, expected positive")
    return value


def _axis(path, data, key, least=2):
    """Grid axis of an npz archive, rising and finite."""
    axis = data[key]
    if axis.ndim != 1 or axis.size < least or not np.issubdtype(axis.dtype, np.number):
        raise TableLookupError(f"{path}: axis {key} has shape {axis.shape}, expected a "
                               f"list of at least {least} numbers")
    axis = axis.astype(float)
    if not np.all(np.isfinite(axis)) or not np.all(np.diff(axis) > 0):
        raise TableLookupError(f"{path}: axis {key} must be finite and rising")
    return axis


def _length_index(path, data, length):
    lengths = [round(float(value), 4) for value in _axis(path, data, "length_um", least=1)]
    if round(float(length), 4) not in lengths:
        raise TableLookupError(f"{path}: length {length} um not swept, "
                               f"only {', '.join(map(str, lengths))}")
    return lengths.index(round(float(length), 4))


def _slice(path, data, key, shape, index, length):
    """One length of a swept quantity, checked for shape and finite values."""
    values = data[key]
    if values.shape != shape or not np.issubdtype(values.dtype, np.number):
        raise TableLookupError(f"{path}: {key} has shape {values.shape}, expected {shape}")
    values = np.asarray(values[index], dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableLookupError(f"{path}: {key} at l {length} um is not finite everywhere")
    return values


def _check_folder(folder, corner):
    """The folder's manifest names this kit and the corner."""
    manifest = read_manifest(folder)
    corners = manifest.get("corners")
    if not isinstance(corners, dict) or corner not in corners:
        raise TableLookupError(f"{Path(folder) / 'manifest.json'}: no corner {corner!r}")
    return manifest


def _voltages(path, **named):
    """Broadcast voltages, refusing nan and inf."""
    try:
        values = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                       for value in named.values()))
    except (TypeError, ValueError) as error:
        raise TableLookupError(f"{path}: voltages {named} are not numbers ({error})") from None
    for name, value in zip(named, values):
        if not np.all(np.isfinite(value)):
            raise TableLookupError(f"{path}: {name} is not finite")
    return values


def _inside(path, name, values, low, high):
    outside = (values < low - 1e-9) | (values > high + 1e-9)
    if np.any(outside):
        value = float(np.asarray(values)[outside].flat[0])
        raise TableLookupError(f"{path}: {name} {value:g} V lies outside the swept "
                               f"{low:g} V to {high:g} V")


def read_manifest(folder):
    path = Path(folder) / "manifest.json"
    if not path.is_file():
        raise TableLookupError(f"{path}: no such manifest, run 'python3 -m chainsizer sweep'")
    try:
        manifest = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableLookupError(f"{path}: not JSON ({error})") from None
    if not isinstance(manifest, dict) or manifest.get("kit") != KIT:
        kit = manifest.get("kit") if isinstance(manifest, dict) else None
        raise TableLookupError(f"{path}: tables of kit {kit!r}, not {KIT!r}")
    return manifest


# ---------------------------------------------------------------------------
# MOS tables
# ---------------------------------------------------------------------------

class DeviceTable:
    """Per-micron operating point of one device at one corner and length.

    Voltages are magnitudes (VSG, VSD, VBS for pmos). Currents, conductances
    and capacitances are per micron of total width, taken from a device of
    the swept finger width.
    """

    def __init__(self, folder, corner, device, length):
        _check_folder(folder, corner)
        path = Path(folder) / f"{corner}_{device}.npz"
        data = _load(path, ("length_um", "vsb", "vgs", "vds", "width_um", "fingers")
                     + OPERATING_POINT)
        index = _length_index(path, data, length)
        self.path = path
        self.corner = corner
        self.device = device
        self.length = length
        self.width = _scalar(path, data, "width_um")
        self.finger_width = self.width / _scalar(path, data, "fingers")
        self.axes = tuple(_axis(path, data, key) for key in ("vsb", "vgs", "vds"))
        shape = (data["length_um"].size,) + tuple(axis.size for axis in self.axes)
        self._grids = {}
        for quantity in OPERATING_POINT:
            values = _slice(path, data, quantity, shape, index, length)
            if quantity in ("ids", "gm", "gds"):
                values = np.abs(values)
            scale = 1.0 if quantity == "vth" else 1.0 / self.width
            self._grids[quantity] = RegularGridInterpolator(self.axes, values * scale,
                                                            bounds_error=True)

        # node capacitance of a cross-coupled device, summed once on the grid
        node = sum(self._grids[part].values for part in ("cdd", "cgg", "cdg", "cgd", "cjd"))
        node = node + 4 * self._grids["cgdol"].values + self._grids["cgsol"].values
        self._node = RegularGridInterpolator(self.axes, node, bounds_error=True)

    def limits(self):
        return {name: (float(axis[0]), float(axis[-1]))
                for name, axis in zip(("vsb", "vgs", "vds"), self.axes)}

    def __call__(self, quantity, vgs, vds, vsb=0.0):
        """Per-micron value (A, S or F per um; vth in V) at the given voltages."""
        if quantity not in self._grids:
            raise TableLookupError(f"no quantity {quantity!r} in {self.path}")
        return self._interpolate(self._grids[quantity], vgs, vds, vsb)

    def _interpolate(self, grid, vgs, vds, vsb):
        vgs, vds, vsb = _voltages(self.path, vgs=vgs, vds=vds, vsb=vsb)
        points = np.stack([vsb, vgs, vds], axis=-1)
        for column, (name, (low, high)) in enumerate(self.limits().items()):
            _inside(self.path, name, points[..., column], low, high)
        points = np.clip(points, [axis[0] for axis in self.axes],
                         [axis[-1] for axis in self.axes])
        result = grid(points.reshape(-1, 3)).reshape(vgs.shape)
        return float(result) if result.ndim == 0 else result

    def gm_over_id(self, vgs, vds, vsb=0.0):
        return self("gm", vgs, vds, vsb) / self("ids", vgs, vds, vsb)

    def cross_coupled_capacitance(self, vgs, vds, vsb=0.0):
        """Per-micron capacitance one pair device puts on each tank node, half circuit.

        A node carries the drain of one device and the gate of the other, with
        the opposite node in antiphase, so C = cdd + cgg + cdg + cgd of the
        intrinsic charge model, four gate-drain overlaps, one gate-source
        overlap and the drain junction.
        """
        return self._interpolate(self._node, vgs, vds, vsb)

    def node_capacitance_parts(self, vgs, vds, vsb=0.0):
        """Per-micron drain-side and gate-side shares of the cross-coupled node.

        The drain side is cdd + cdg + cjd and two gate-drain overlaps, the gate
        side cgg + cgd, two gate-drain overlaps and the gate-source overlap.
        With both read at one bias they add up to cross_coupled_capacitance().
        """
        if not hasattr(self, "_parts"):
            grids = self._grids
            drain = (grids["cdd"].values + grids["cdg"].values + grids["cjd"].values
                     + 2 * grids["cgdol"].values)
            gate = (grids["cgg"].values + grids["cgd"].values + 2 * grids["cgdol"].values
                    + grids["cgsol"].values)
            self._parts = (RegularGridInterpolator(self.axes, drain, bounds_error=True),
                           RegularGridInterpolator(self.axes, gate, bounds_error=True))
        return tuple(self._interpolate(grid, vgs, vds, vsb) for grid in self._parts)

    def gate_source_for_current(self, current_per_um, vds, vsb=0.0):
        """VGS that gives the per-micron current, by bisection on the grid."""
        low, high = float(self.axes[1][0]), float(self.axes[1][-1])
        if not self("ids", high, vds, vsb) >= current_per_um > self("ids", low, vds, vsb):
            raise TableLookupError(f"{self.path}: {current_per_um:.3g} A/um is out of reach "
                                   f"at VDS {vds:.3f} V, VSB {vsb:.3f} V")
        for _ in range(60):
            middle = (low + high) / 2
            if self("ids", middle, vds, vsb) < current_per_um:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# ---------------------------------------------------------------------------
# Varactor and MIM tables
# ---------------------------------------------------------------------------

class VaractorTable:
    """Gate capacitance and conductance per micron of one varactor half."""

    def __init__(self, folder, corner, length):
        _check_folder(folder, corner)
        path = Path(folder) / f"{corner}_varactor.npz"
        data = _load(path, ("length_um", "vgate", "vtune", "width_um", "fingers",
                            "capacitance", "conductance"))
        index = _length_index(path, data, length)
        self.path = path
        self.width = _scalar(path, data, "width_um")
        self.finger_width = self.width / _scalar(path, data, "fingers")
        self.vgate = _axis(path, data, "vgate")
        self.vtune = _axis(path, data, "vtune")
        shape = (data["length_um"].size, self.vgate.size, self.vtune.size)
        self._grids = {}
        for key in ("capacitance", "conductance"):
            values = _slice(path, data, key, shape, index, length)
            if key == "capacitance" and np.any(values <= 0):
                raise TableLookupError(f"{path}: capacitance not positive")
            self._grids[key] = RegularGridInterpolator((self.vgate, self.vtune),
                                                       values / self.width)

    def __call__(self, key, vgate, vtune):
        if key not in self._grids:
            raise TableLookupError(f"no quantity {key!r} in {self.path}")
        vgate, vtune = _voltages(self.path, vgate=vgate, vtune=vtune)
        for name, values, axis in (("gate bias", vgate, self.vgate),
                                   ("VTUNE", vtune, self.vtune)):
            _inside(self.path, name, values, axis[0], axis[-1])
        points = np.stack([np.clip(vgate, self.vgate[0], self.vgate[-1]),
                           np.clip(vtune, self.vtune[0], self.vtune[-1])], axis=-1)
        result = self._grids[key](points.reshape(-1, 2)).reshape(vgate.shape)
        return float(result) if result.ndim == 0 else result


class MimTable:
    """cap_cmim capacitance from area and perimeter terms."""

    def __init__(self, folder, corner):
        _check_folder(folder, corner)
        path = Path(folder) / f"{corner}_mim.npz"
        data = _load(path, ("area_f_per_um2", "perimeter_f_per_um"))
        for key in ("area_f_per_um2", "perimeter_f_per_um"):
            if data[key].shape != () or not np.issubdtype(data[key].dtype, np.number):
                raise TableLookupError(f"{path}: {key} is not a number")
        self.area = float(data["area_f_per_um2"])
        self.perimeter = float(data["perimeter_f_per_um"])
        if not (self.area > 0 and self.perimeter >= 0 and math.isfinite(self.area)
                and math.isfinite(self.perimeter)):
            raise TableLookupError(f"{path}: cap_cmim terms {self.area}, {self.perimeter}")

    def capacitance(self, width, length):
        return self.area * width * length + self.perimeter * 2 * (width + length)

    def square_side(self, capacitance):
        """Side in um of the square cap_cmim of the given capacitance."""
        # area * s^2 + 4 * perimeter * s - C = 0
        a, b = self.area, 4 * self.perimeter
        return (-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a)

import itertools
import json
import zipfile
import zlib
from pathlib import Path

import numpy as np

FORMAT = "didcam-lut 1"
AXES = ("temp", "l", "w", "vsb", "vgs", "vds")
QUANTITIES = ("id", "gm", "gds", "cgg", "cgd", "cdd", "vth")

# Currents and conductances are interpolated as logarithms against log L and log W
LOG_QUANTITIES = ("id", "gm", "gds")
LOG_AXES = ("l", "w")

# A query this close to a grid end (share of the axis span) is taken as lying on it, to absorb rounding
EDGE = 1e-9


class LutError(ValueError):
    pass


def _text(value):
    return str(np.asarray(value)[()])


class Table:
    def __init__(self, device, corners, axes, arrays, meta, path=None):
        self.device = device
        self.corners = tuple(corners)
        self.axes = axes
        self.arrays = arrays
        self.meta = meta
        self.path = path

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as archive:
                contents = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile, zlib.error) as error:
            raise LutError(f"{path}: cannot be read as a table ({error})") from None

        missing = [name for name in ("meta", "corner", *AXES, *QUANTITIES) if name not in contents]
        if missing:
            raise LutError(f"{path}: incomplete, no {', '.join(missing)}")
        try:
            meta = json.loads(_text(contents["meta"]))
        except ValueError as error:
            raise LutError(f"{path}: metadata is not JSON ({error})") from None
        if not isinstance(meta, dict) or meta.get("format") != FORMAT:
            raise LutError(f"{path}: metadata does not declare the format {FORMAT}")
        device = meta.get("device")
        if not isinstance(device, str) or not device:
            raise LutError(f"{path}: metadata names no device")

        corners = contents["corner"]
        if corners.ndim != 1 or corners.dtype.kind != "U" or len(corners) == 0:
            raise LutError(f"{path}: the corner axis is not a list of names")
        if len(set(corners.tolist())) != len(corners):
            raise LutError(f"{path}: a corner is listed twice")

        axes = {}
        for name in AXES:
            axis = contents[name]
            if axis.ndim != 1 or axis.dtype.kind != "f" or len(axis) < 2:
                raise LutError(f"{path}: axis {name} is not a list of at least two numbers")
            if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise LutError(f"{path}: axis {name} does not rise at every step")
            if name in LOG_AXES and axis[0] <= 0:
                raise LutError(f"{path}: axis {name} is not positive")
            axes[name] = axis.astype(float)

        shape = (len(corners), *(len(axes[name]) for name in AXES))
        arrays = {}
        for name in QUANTITIES:
            array = contents[name]
            if array.shape != shape or array.dtype.kind != "f":
                raise LutError(f"{path}: {name} has the shape {array.shape}, not {shape}")
            if not np.all(np.isfinite(array)):
                raise LutError(f"{path}: {name} holds a value that is not finite")
            arrays[name] = array.astype(float)
        return cls(device, corners.tolist(), axes, arrays, meta, path)

    def _locate(self, name, values):
        axis = self.axes[name]
        margin = EDGE * (axis[-1] - axis[0])
        if not np.all(np.isfinite(values)):
            raise LutError(f"{name} is not a finite number")
        outside = (values < axis[0] - margin) | (values > axis[-1] + margin)
        if np.any(outside):
            raise LutError(f"{name} = {values[outside][0]:.6g} lies outside the grid "
                           f"{axis[0]:.6g} to {axis[-1]:.6g} of {self.device}")
        values = np.clip(values, axis[0], axis[-1])
        index = np.clip(np.searchsorted(axis, values, "right") - 1, 0, len(axis) - 2)
        low, high = axis[index], axis[index + 1]
        linear = (values - low) / (high - low)
        if name in LOG_AXES:
            logarithmic = (np.log(values) - np.log(low)) / (np.log(high) - np.log(low))
        else:
            logarithmic = linear
        return index, linear, logarithmic

    def _corner_index(self, corner):
        if corner not in self.corners:
            raise LutError(f"{self.device} has no corner {corner!r} (has {', '.join(self.corners)})")
        return self.corners.index(corner)

    def evaluate(self, quantities, corner, temp, l, w, vsb, vgs, vds):
        """Interpolated quantities at the given bias, as a dict; arrays broadcast together."""
        unknown = [name for name in quantities if name not in QUANTITIES]
        if unknown:
            raise LutError(f"no quantity {', '.join(unknown)} (has {', '.join(QUANTITIES)})")
        number = self._corner_index(corner)
        inputs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (temp, l, w, vsb, vgs, vds)))
        shape = inputs[0].shape
        located = [self._locate(name, values.ravel()) for name, values in zip(AXES, inputs)]

        # CELL CORNERS
        offsets = list(itertools.product((0, 1), repeat=len(AXES)))
        places = [tuple(item[0] + step for item, step in zip(located, offset)) for offset in offsets]
        linear_weight = np.array([np.prod([item[1] if step else 1 - item[1] for item, step in zip(located, offset)], axis=0)
                                  for offset in offsets])
        log_weight = np.array([np.prod([item[2] if step else 1 - item[2] for item, step in zip(located, offset)], axis=0)
                               for offset in offsets])

        # The first VDS step runs from zero current, so it is interpolated linearly.
        first_step = located[AXES.index("vds")][0] == 0

        results = {}
        for name in quantities:
            array = self.arrays[name][number]
            values = np.array([array[place] for place in places])
            if name in LOG_QUANTITIES:
                weights = log_weight
                positive = np.all(values > 0, axis=0) & ~first_step
                base = values[np.argmax(weights, axis=0), np.arange(values.shape[1])]
                safe = np.where(positive, values, 1.0)
                safe_base = np.where(positive, base, 1.0)
                logarithmic = safe_base * np.exp(np.sum(weights * (np.log(safe) - np.log(safe_base)), axis=0))
                result = np.where(positive, logarithmic, np.sum(weights * values, axis=0))
            else:
                result = np.sum(linear_weight * values, axis=0)
            results[name] = result.reshape(shape) if shape else float(result[0])
        return results

    def __call__(self, quantity, corner, temp, l, w, vsb, vgs, vds):
        return self.evaluate((quantity,), corner, temp, l, w, vsb, vgs, vds)[quantity]


def load(path):
    return Table.load(path)


def load_device(folder, device):
    return Table.load(Path(folder) / f"{device}.npz")

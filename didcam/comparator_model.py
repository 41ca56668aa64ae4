import json
import math
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent / "data" / "comparator_fit.json"


class ComparatorError(ValueError):
    pass


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparatorError(f"{where}: {key} is missing or not a finite number")
    return float(value)


class ComparatorModel:
    """Sense amplifier figures against the input pair's W and L (um), from a fitted model file.

    Each figure is a + b W L (offset sigma is a / sqrt(W L) Pelgrom style, plus the mean).
    """

    FIGURES = ("input_capacitance", "energy", "delay", "kickback")

    def __init__(self, data, where="comparator model"):
        try:
            offset = data["offset"]
            self.a_off = _number(offset, "a_off", f"{where}, offset")  # V um
            self.mean = _number(offset, "mean", f"{where}, offset")  # V
            self.linear = {}
            for name in self.FIGURES:
                part = data[name]
                self.linear[name] = (_number(part, "a", f"{where}, {name}"), _number(part, "b", f"{where}, {name}"))
            self.vdd = _number(data["energy"], "vdd", f"{where}, energy")
            sizes = [(float(w), float(l)) for w, l in data["pair_sizes"]]
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, ComparatorError):
                raise
            raise ComparatorError(f"{where}: {error!r} is missing or garbled") from error
        if self.a_off <= 0 or not sizes or any(w <= 0 or l <= 0 for w, l in sizes):
            raise ComparatorError(f"{where}: offset coefficient or pair sizes are not positive")
        self.sizes = sizes

    @classmethod
    def load(cls, path=DEFAULT):
        path = Path(path)
        if not path.is_file():
            raise ComparatorError(f"comparator model not found: {path}")
        try:
            data = json.loads(path.read_text())
        except ValueError as error:
            raise ComparatorError(f"{path}: not JSON ({error})") from error
        return cls(data, str(path))

    def pair_sizes(self):
        return list(self.sizes)

    def _line(self, name, w, l):
        a, b = self.linear[name]
        return a + b * w * l

    def sigma(self, w, l):
        return self.a_off / math.sqrt(w * l)

    def offset_3sigma(self, w, l):
        return abs(self.mean) + 3 * self.sigma(w, l)

    def input_capacitance(self, w, l):
        return self._line("input_capacitance", w, l)

    def delay(self, w, l):
        return self._line("delay", w, l)

    def kickback(self, w, l):
        return self._line("kickback", w, l)

    def energy(self, w, l, vdd):
        return self._line("energy", w, l) * (vdd / self.vdd) ** 2

import json
import math
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[1] / "data" / "comparator_fit.json"


class ComparatorError(ValueError):
    pass


def _number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ComparatorError(f"{where}: {key} is missing or not a finite number")
    return float(value)


class ComparatorModel:
    """Sense amplifier figures against the input pair's W and L (um), from a fitted model file.

    Each figure is a + b W L. The offset sigma is Pelgrom's a / sqrt(W L), with the latch's floor
    added in quadrature where the file has it. The mean comes from the other comparators kicking
    the shared VREF node, so it is scaled to the array's word count and VREF decoupling.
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
            self.floor = None
            if "floor" in offset:
                self.floor = (_number(offset, "floor_a_off", f"{where}, offset"), _number(offset, "floor", f"{where}, offset"))
            self.mean_line = None
            if "mean_a" in offset:
                if offset.get("mean_basis") != "W":
                    raise ComparatorError(f"{where}: the offset mean must be fitted against W")
                run = data["run"]
                self.mean_line = (_number(offset, "mean_a", f"{where}, offset"), _number(offset, "mean_b", f"{where}, offset"))
                self.companions = _number(run, "companions", f"{where}, run")
                self.decoupling = _number(run, "decoupling_f", f"{where}, run")
            self.sae = None
            if "sae_capacitance" in data:
                self.sae = (_number(data["sae_capacitance"], "a", f"{where}, sae_capacitance"),
                            _number(data["sae_capacitance"], "b", f"{where}, sae_capacitance"))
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
        if self.floor is not None:
            a_off, floor = self.floor
            return math.sqrt(a_off ** 2 / (w * l) + floor ** 2)
        return self.a_off / math.sqrt(w * l)

    def offset_mean(self, w, words, decoupling):
        """Systematic offset (V) with words - 1 other comparators on a VREF node of this decoupling."""
        if self.mean_line is None:
            return self.mean
        a, b = self.mean_line
        return (a + b * w) * (words - 1) / self.companions * self.decoupling / decoupling

    def offset_3sigma(self, w, l, words, decoupling):
        return abs(self.offset_mean(w, words, decoupling)) + 3 * self.sigma(w, l)

    def input_capacitance(self, w, l):
        return self._line("input_capacitance", w, l)

    def delay(self, w, l):
        return self._line("delay", w, l)

    def kickback(self, w, l):
        return self._line("kickback", w, l)

    def sae_capacitance(self, w, l):
        """Charge drawn from SAE on its rising edge over VDD."""
        if self.sae is None:
            raise ComparatorError("the comparator model has no sae_capacitance")
        a, b = self.sae
        return a + b * w * l

    def energy(self, w, l, vdd):
        return self._line("energy", w, l) * (vdd / self.vdd) ** 2

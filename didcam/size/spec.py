import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
DELAY_TARGET_NS = 0.8  # sizer target, tighter than the 1.0 ns limit
MIN_PERIOD_NS = 2 * DELAY_TARGET_NS
WORDS = (8, 64)
BITS = (8, 32)
VDD = (1.08, 1.32)  # V, lv devices
TEMP = (-40, 125)  # C
NAME = re.compile(r"[A-Za-z0-9_]+")

PERIOD_RULE = f"at least {MIN_PERIOD_NS:g} ns (twice the sizer's delay target of {DELAY_TARGET_NS:g} ns)"
VDD_RULE = f"a number {VDD[0]:g} to {VDD[1]:g} V"
TEMP_RULE = f"a number {TEMP[0]:g} to {TEMP[1]:g} C"
RULES = {
    "name": "a non-empty string of letters, digits and underscore",
    "kit": f'"{KIT}"',
    "words": f"an integer {WORDS[0]} to {WORDS[1]}",
    "bits": f"an integer {BITS[0]} to {BITS[1]}",
    "vdd": f"a table {{min, nom, max}} of numbers {VDD[0]:g} to {VDD[1]:g} V",
    "temp": f"a table {{min, max}} of numbers {TEMP[0]:g} to {TEMP[1]:g} C",
    "search_period_ns": f"a finite number of {PERIOD_RULE}",
}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Supply:
    min: float
    nom: float
    max: float


@dataclass(frozen=True)
class Temperature:
    min: float
    max: float


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    words: int
    bits: int
    vdd: Supply
    temp: Temperature
    search_period_ns: float

    def summary(self):
        return (f"{self.name}: {self.words} words x {self.bits} bits, {self.vdd.min:g}-{self.vdd.max:g} V, "
                f"{self.temp.min:g}..{self.temp.max:g} C, {self.search_period_ns} ns")


def shown(value):
    """A value as it would be written in TOML."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {shown(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "[" + ", ".join(shown(item) for item in value) + "]"
    return str(value)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


class Checker:
    def __init__(self, source):
        self.source = source

    def fail(self, message):
        raise SpecError(f"{self.source}: {message}")

    def refuse(self, key, value, allowed):
        self.fail(f"{key} = {shown(value)}: allowed {allowed}")

    def keys(self, table, rules, prefix=""):
        for key, value in table.items():
            if key not in rules:
                self.fail(f"{prefix}{key} = {shown(value)}: unknown key, allowed {', '.join(rules)}")
        for key, rule in rules.items():
            if key not in table:
                self.fail(f"{prefix}{key} is missing: required, {rule}")

    def table(self, key, value, rules):
        if not isinstance(value, dict):
            self.refuse(key, value, RULES[key])
        self.keys(value, rules, f"{key}.")
        return value

    def integer(self, key, value, limits):
        low, high = limits
        if not isinstance(value, int) or isinstance(value, bool):
            self.refuse(key, value, RULES[key])
        if not low <= value <= high:
            self.refuse(key, value, f"{low} to {high}")
        return value

    def number(self, key, value, limits, unit):
        low, high = limits
        if not is_number(value):
            self.refuse(key, value, f"a number {low:g} to {high:g} {unit}")

        # Written as one chained test so that nan is refused as well.
        if not low <= value <= high:
            self.refuse(key, value, f"{low:g} to {high:g} {unit}")
        return float(value)


def check(data, source="spec"):
    checker = Checker(source)
    if not data:
        checker.fail(f"empty, required keys are {', '.join(RULES)}")
    checker.keys(data, RULES)

    # NAME AND KIT
    name = data["name"]
    if not isinstance(name, str) or not NAME.fullmatch(name):
        checker.refuse("name", name, RULES["name"])
    if data["kit"] != KIT:
        checker.refuse("kit", data["kit"], RULES["kit"])

    # ARRAY SIZE
    words = checker.integer("words", data["words"], WORDS)
    bits = checker.integer("bits", data["bits"], BITS)

    # SUPPLY
    vdd = checker.table("vdd", data["vdd"], {"min": VDD_RULE, "nom": VDD_RULE, "max": VDD_RULE})
    supply = Supply(*(checker.number(f"vdd.{key}", vdd[key], VDD, "V") for key in ("min", "nom", "max")))
    if not supply.min <= supply.nom <= supply.max:
        checker.refuse("vdd", vdd, "min <= nom <= max")

    # TEMPERATURE
    temp = checker.table("temp", data["temp"], {"min": TEMP_RULE, "max": TEMP_RULE})
    temperature = Temperature(*(checker.number(f"temp.{key}", temp[key], TEMP, "C") for key in ("min", "max")))
    if not temperature.min <= temperature.max:
        checker.refuse("temp", temp, "min <= max")

    # SEARCH PERIOD
    period = data["search_period_ns"]
    if not is_number(period) or (isinstance(period, float) and not math.isfinite(period)):
        checker.refuse("search_period_ns", period, RULES["search_period_ns"])
    if period < MIN_PERIOD_NS:
        checker.refuse("search_period_ns", period, PERIOD_RULE)

    return Spec(name, KIT, words, bits, supply, temperature, float(period))


def load(path):
    source = os.fspath(path)
    try:
        raw = Path(path).read_bytes()
    except FileNotFoundError:
        raise SpecError(f"{source}: no such file") from None
    except OSError as error:
        raise SpecError(f"{source}: cannot be read ({error.strerror})") from None

    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{source}: not TOML ({error})") from None
    return check(data, source)

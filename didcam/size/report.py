import json
from dataclasses import asdict
from pathlib import Path

from didcam.size import energy, sizer

UNITS = {"c_ml": ("fF", 1e15), "c_mid": ("fF", 1e15), "c_sl": ("fF", 1e15), "c_foot": ("fF", 1e15),
         "i_on": ("uA", 1e6), "i_keeper": ("uA", 1e6), "i_discharge": ("uA", 1e6), "i_leak": ("nA", 1e9),
         "ratio": ("", 1), "delay": ("ns", 1e9), "slack": ("ns", 1e9), "shortfall": ("mV", 1e3),
         "precharge_time": ("ns", 1e9), "offset_3sigma": ("mV", 1e3),
         "mismatch_margin": ("mV", 1e3), "match_margin": ("mV", 1e3), "match_margin_key10": ("mV", 1e3),
         "energy_per_bit": ("fJ", 1e15)}


def devices(sizes):
    """W and L (um) of every sized device, by cell."""
    return [
        ("tcam_store", "access", sizes.w_access, sizer.L_LATCH),
        ("tcam_store", "pull-down", sizes.w_pulldown, sizer.L_LATCH),
        ("tcam_store", "pull-up", sizes.w_pullup, sizer.L_LATCH),
        ("tcam_compare", "search (SL1, SLB2)", sizes.w_search, sizer.L_STACK),
        ("tcam_compare", "data (O1, O2B)", sizes.w_data, sizer.L_STACK),
        ("ml_precharge", "precharge pMOS", sizes.w_precharge, sizer.L_PRECHARGE),
        ("ml_precharge", "keeper pMOS", sizes.w_keeper, sizes.l_keeper),
        ("ml_sense", "input pair", sizes.w_pair, sizes.l_pair),
    ]


def preferred(result):
    """Scheme with the least typical energy among those that miss no specification limit, or None.

    A miss of the sizer's own margins does not decide it.
    """
    met = {scheme: figures for scheme, (_, figures, limits, _) in result["schemes"].items() if not limits}
    if not met:
        return None
    typical = next(iter(next(iter(result["schemes"].values()))[1]))
    energies = {scheme: figures[typical].energy_per_bit[scheme] for scheme, figures in met.items()}
    return sizer.worst(energies, "min")


def to_json(spec, result, sources, built=None):
    """The report. built holds the scheme that the netlister builds, with leaf_cells and loads_ff."""
    schemes = {}
    for scheme, (sizes, figures, limits, margins) in result["schemes"].items():
        typical = next(iter(figures))
        terms = energy.search_energy(scheme, figures[typical].energy_inputs)
        schemes[scheme] = {
            "sizes": asdict(sizes),
            "devices": [{"cell": cell, "device": name, "w_um": w, "l_um": l} for cell, name, w, l in devices(sizes)],
            "missed_limits": limits,
            "missed_margins": margins,
            "worst": sizer.summarise(figures, scheme),
            "energy_terms_typical_fj": {name: value * 1e15 for name, value in terms.items() if name != "per_bit"},
            "conditions": {name: {key: sizer.figure(item, key, scheme) for key in sizer.SENSES}
                           | {"leak_state": item.leak_state}
                           for name, item in figures.items()},
        }
    choice = preferred(result)
    built = built or {"scheme": "full_swing", "leaf_cells": {}, "loads_ff": {}}
    return {
        "generator": "didcam size",
        "spec": asdict(spec),
        "sources": sources,
        "assumed_periphery": sizer.ASSUMED,
        "limits": {name: {"figure": quantity, "sense": sense, "value": value}
                   for name, (quantity, sense, value) in sizer.LIMITS.items()},
        "targets": {"delay_s": sizer.DELAY_TARGET, "ratio": sizer.RATIO_TARGET, "offset_3sigma_v": sizer.OFFSET_TARGET,
                    "sense_extra_v": sizer.SENSE_EXTRA, "hold_snm_v": sizer.HOLD_SNM_TARGET,
                    "write_level_vdd": sizer.WRITE_LEVEL},
        "latch": {"hold_snm_v": result["latch_snm"], "write_level_vdd": result["latch_write"]},
        "schemes": schemes,
        "preferred": choice,
        "built_scheme": built["scheme"],
        "loads_ff": built["loads_ff"],
        "built_energy_fj": built.get("energy_fj", {}),
        "leaf_cells": built["leaf_cells"],
    }


def _value(name, value):
    unit, scale = UNITS[name]
    return f"{value * scale:.3g}" + (f" {unit}" if unit else "")


def _misses(kind, missed):
    if not missed:
        return f"Every {kind} is met."
    return f"Missed {kind}s: " + ", ".join(f"{name} by {100 * value:.1f} %" for name, value in missed.items()) + "."


def to_markdown(report):
    spec = report["spec"]
    lines = [f"# Sizing of {spec['name']}", "",
             f"{spec['words']} words x {spec['bits']} bits, {spec['vdd']['min']} to {spec['vdd']['max']} V, "
             f"{spec['temp']['min']} to {spec['temp']['max']} C, search period {spec['search_period_ns']} ns. "
             f"Written by `didcam size` from the lookup in {report['sources']['lookup']} and the comparator model "
             f"{report['sources']['comparator']}.", ""]
    choice = report["preferred"]
    lines += [f"Preferred scheme: **{choice}**, the least energy at the typical corner among the schemes that miss "
              "no specification limit." if choice else
              "No scheme is preferred, because every scheme misses a specification limit.", ""]

    lines += ["## Latch", "", "| condition | hold SNM (mV) |", "|---|---|"]
    lines += [f"| {name} | {1e3 * value:.0f} |" for name, value in report["latch"]["hold_snm_v"].items()]
    lines += ["", f"Write level at most {max(report['latch']['write_level_vdd'].values()):.2f} VDD "
              f"(target {report['targets']['write_level_vdd']}).", ""]

    for scheme, data in report["schemes"].items():
        lines += [f"## {scheme}", "", "| cell | device | W (um) | L (um) |", "|---|---|---|---|"]
        lines += [f"| {item['cell']} | {item['device']} | {item['w_um']:g} | {item['l_um']:g} |" for item in data["devices"]]
        lines += ["", f"VREF = {data['sizes']['k']} VDD. " + _misses("specification limit", data["missed_limits"]) + " "
                  + _misses("sizer margin", data["missed_margins"]),
                  "", "| figure | worst | condition |", "|---|---|---|"]
        lines += [f"| {name} | {_value(name, item['value'])} | {item['condition']} |" for name, item in data["worst"].items()]
        lines += ["", "Energy at the typical corner, term by term (fJ per search):", "",
                  "| term | fJ |", "|---|---|"]
        lines += [f"| {name} | {value:.1f} |" for name, value in data["energy_terms_typical_fj"].items()]
        names = list(sizer.SENSES)
        lines += ["", "| condition | " + " | ".join(f"{name} ({UNITS[name][0]})" if UNITS[name][0] else name
                                                   for name in names) + " |",
                  "|---|" + "---|" * len(names)]
        for condition, values in data["conditions"].items():
            lines.append(f"| {condition} | " + " | ".join(f"{values[name] * UNITS[name][1]:.3g}" for name in names) + " |")
        lines.append("")

    lines += ["## Cells as built", "",
              f"The netlister builds the {report['built_scheme']} scheme and takes the W and L of every device "
              "from leaf_cells in sizing.json. The cells' parameters:", ""]
    for name, cell in report["leaf_cells"].items():
        lines.append(f"- {name}: " + ", ".join(f"{key} {value:g}" for key, value in cell["params"].items()))
    if report["loads_ff"]:
        lines += ["", "Loads of the periphery drivers at the typical corner (fF): "
                  + ", ".join(f"{name.replace('_', ' ')} {value:.1f}" for name, value in report["loads_ff"].items()) + "."]
    built = report.get("built_energy_fj") or {}
    if built:
        wirings = ("wired", "schematic")
        lines += ["", "Energy of the array as built at the typical corner (fJ per search), from the switched "
                  "capacitance of the sized periphery. The schematic columns leave out the ML and search-line "
                  "wiring, as the netlist does:", "",
                  "| term | " + " | ".join(f"{stream} {wiring}" for stream in built for wiring in wirings) + " |",
                  "|---|" + "---|" * (len(built) * len(wirings))]
        names = list(next(iter(built.values()))["wired"])
        lines += [f"| {name} | " + " | ".join(f"{built[stream][wiring][name]:.{3 if name == 'per_bit' else 1}f}"
                                              for stream in built for wiring in wirings) + " |" for name in names]
    lines += ["", "## Drawn cells", ""]
    lines.append("The drawn tcam_store and tcam_compare of the library take their sizes from the report of "
                 "tcam_16x16 (make cells).")
    lines += ["", "## Assumed figures", "",
              "The periphery is not drawn yet, so these figures of the first-cut budget stand in for it:", ""]
    lines += [f"- {name} = {value:g}" for name, value in report["assumed_periphery"].items()]
    return "\n".join(lines) + "\n"


def write(report, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.json").write_text(json.dumps(report, indent=1) + "\n")
    (folder / "sizing.md").write_text(to_markdown(report))

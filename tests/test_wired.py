import json
import re
import tomllib
from pathlib import Path

import pytest

from didcam import cli, netlist, place, wired_summary
from didcam.periphery import CELLS, SCHEME
from didcam.spec import load

REPO = Path(__file__).resolve().parents[1]
RECORD = REPO / "tests" / "cases" / "wired" / "record.json"


def default_report(spec_name, path):
    """A sizing report with what the netlister reads, every cell at its generator's own sizes."""
    cells = {}
    for name, module in CELLS.items():
        params = module.DRAWN if name in ("tcam_store", "tcam_compare") else None
        cells[name] = {"params": {"wake_up_ns": 1110.0} if name == "tcam_ctrl" else {},
                       "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                   for device, (model, w, l) in module.device_sizes(params).items()}}
    path.write_text(json.dumps({"spec": {"name": spec_name}, "leaf_cells": cells, "built_scheme": SCHEME,
                                "schemes": {SCHEME: {"sizes": {"k": 0.72}}}}))
    return path


@pytest.fixture
def placed(tmp_path):
    spec = load(REPO / "specs" / "tcam_8x8.toml")
    found = place.placement(spec, default_report(spec.name, tmp_path / "sizing.json"))
    path = tmp_path / "placement.json"
    place.write(found, path)
    return found, path


def capacitors(text):
    return {name: (first, second, value) for name, first, second, value
            in re.findall(r"(?m)^X(C\S+) (\S+) (\S+) cparasitic c=(\S+)f$", text)}


def body(text, cell):
    return text[text.index(f".subckt {cell} "):text.index(f".ends {cell}\n")]


# LUMPED VALUES
def test_replica_runs_against_the_placement(placed):
    """The bit array starts east of wl_driver (8.00 um), and the replica row lies on the south edge, so the
    east end of its ML (1.06 um up the cell) is at (8.00 + 8 x 5.76, 1.06) = (54.08, 1.06) um. RPRE takes
    the next 2.88 um, and tcam_ctrl sits at (56.96, 0) with RML at (0, 1.06), a run of 2.88 um. Its RSL
    pin is at (56.96, 0). The conducting stacks are RBIT5, RBIT6 and RBIT7, SLB2 at 1.44 um on their south
    edge: (38.24, 0), (44.00, 0) and (49.76, 0). The nearest is 56.96 - 49.76 = 7.20 um away, and the
    farthest 2 x 5.76 um further, 18.72 um."""
    found, _ = placed
    runs = netlist.replica_runs(found)
    assert (runs["ml_net"], runs["sl_net"], runs["sl_line"]) == ("RML", "RSL", "SLB2")
    assert (runs["bits"], runs["stacks"]) == (8, 3)
    assert (runs["ml_nm"], runs["sl_nm"]) == (2880, 18720)


def test_replica_runs_in_either_order_of_the_instances(placed):
    found, _ = placed
    forward = netlist.replica_runs(found)
    found["cells"][-1]["instances"].reverse()
    assert netlist.replica_runs(found) == forward


def test_lumped_values_of_tcam_8x8(placed, tmp_path):
    """From the 8-bit row of the test record (fF per bit: ML 1.2, WL 2.0, SL1 1.0, SLB2 1.1, D1 1.25,
    D1B 1.5, D2 1.75, D2B 2.5; pitch 5.76 x 4.34 um):
    row ML 8 x 1.2 = 9.6 and WL 8 x 2.0 = 16.0;
    each column of 8 words SL1 8.0, SLB2 8.8, D1 10.0, D1B 12.0, D2 14.0, D2B 20.0;
    RML 8 x 1.2 + 2.88 um x 1.2 / 5.76 = 9.6 + 0.6 = 10.2;
    RSL 18.72 um x 1.1 / 4.34 = 4.74470.
    The record's other rows, tcam_row16 and tcam_row8_32x8 (9.0 and 5.0 on every line), must not be taken."""
    _, path = placed
    netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=RECORD)
    text = (tmp_path / "wired" / "tcam_8x8.spice").read_text()
    row = capacitors(body(text, "tcam_row8_8x8"))
    assert row == {"CWML": ("ML", "VSS", "9.6"), "CWWL": ("WL", "VSS", "16")}
    array = capacitors(body(text, "tcam_8x8"))
    expected = {"SL1": 8.0, "SLB2": 8.8, "D1": 10.0, "D1B": 12.0, "D2": 14.0, "D2B": 20.0}
    for bit in range(8):
        for line, value in expected.items():
            net = f"{line}_{bit}"
            assert array.pop(f"CW{net}") == (net, "VSS", f"{value:g}")
    assert array == {"CWRML": ("RML", "VSS", "10.2"), "CWRSL": ("RSL", "VSS", "4.7447")}
    assert "RML has 8 bits of ML and a run of 2.88 um" in text and "RSL has a run of 18.72 um of SLB2" in text
    assert "tcam_row8_8x8" in text.split("\n")[1] and "never signed off" in text


def test_wired_netlist_holds_every_device_of_the_schematic(placed, tmp_path):
    _, path = placed
    netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=RECORD)
    plain = (tmp_path / "schematic" / "tcam_8x8.spice").read_text().split("\n")
    wired = (tmp_path / "wired" / "tcam_8x8.spice").read_text().split("\n")
    kept = [line for line in wired if not line.startswith(("*", "XCW"))]
    assert kept == [line for line in plain if not line.startswith("*")]
    assert len(wired) - len(kept) == 4 + (1 + 2) + (3 + 6 * 8 + 2)  # header, then each cell's comments and capacitors


# REFUSED RECORDS
def garbled(path, change):
    record = json.loads(RECORD.read_text())
    change(record)
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, message", [
    (None, "no wiring record"),
    ("{not json", "not JSON"),
    (lambda record: record["rows"]["tcam_row8_8x8"]["lines"]["SLB2"].update(total_ff="1.1"), "SLB2 has total_ff"),
    (lambda record: [record["rows"].pop(name) for name in ("tcam_row8_8x8", "tcam_row8_32x8")], "no row of 8 bits"),
    (lambda record: record["rows"]["tcam_row8_8x8"].update(pitch_nm=[5760, 4000]), "bit pitch"),
])
def test_refused_record_fails_and_writes_nothing(placed, tmp_path, change, message):
    _, path = placed
    record = tmp_path / "record.json"
    if isinstance(change, str):
        record.write_text(change)
    elif change:
        garbled(record, change)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.write(path, tmp_path / "schematic", wired=tmp_path / "wired", record=record)
    assert not (tmp_path / "schematic").exists() and not (tmp_path / "wired").exists()


def test_netlist_command_exits_1_with_the_message(placed, tmp_path, capsys):
    _, path = placed
    code = cli.main(["netlist", str(path), "--out", str(tmp_path / "schematic"), "--wired", str(tmp_path / "wired"),
                     "--wiring", str(tmp_path / "absent.json")])
    assert code == 1
    assert "absent.json: no wiring record" in capsys.readouterr().err
    assert cli.main(["netlist", str(path), "--out", str(tmp_path / "schematic"), "--wired", str(tmp_path / "wired"),
                     "--wiring", str(RECORD)]) == 0
    assert (tmp_path / "wired" / "tcam_8x8.spice").is_file()


# CONFIGURATION
def configuration(name):
    return tomllib.loads((REPO / "signoff" / name).read_text())


def test_corners_are_those_of_the_specification():
    wired = {corner["name"]: corner for corner in configuration("wired.toml")["corner"]}
    limits = {corner["name"]: corner for corner in configuration("tcam.limits.toml")["corner"]}
    assert {name: wired[name] for name in limits} == limits
    assert wired["ss_cold"] == dict(limits["ss_hot"], name="ss_cold", temp=-40)
    assert list(wired) == ["tt", "ss_hot", "ff_hot", "ss_cold"]


def test_benches_are_those_of_the_design():
    wired = {bench["name"]: bench for bench in configuration("wired.toml")["bench"]}
    design = {bench["name"]: bench for bench in configuration("tcam_design.toml")["bench"]}
    for name in ("search", "search_8x8", "search_32x8", "truth", "wake"):
        assert wired[name] == design[name]
    for name, base, size in (("truth_16x16", "truth", "tcam_16x16"), ("wake_8x8", "wake", "tcam_8x8")):
        assert wired[name]["cell"] == size and wired[name]["deck"] == f"benches/{name}.sp"
        assert wired[name]["post"] == re.sub(r"build/tcam_\w+/", f"build/{size}/", design[base]["post"])
        deck = (REPO / wired[name]["deck"]).read_text().split("\n")
        own = (REPO / design[base]["deck"]).read_text().split("\n")
        changed = [(line, other) for line, other in zip(deck, own) if line != other]
        assert len(deck) == len(own) and len(changed) == 2 and all(size in line for line, _ in changed)
    library = configuration("wired.toml")["library"]
    assert library == {"cells": ["tcam_8x8", "tcam_16x16", "tcam_32x8"], "schematic": "build/$netlist/{cell}.spice",
                       "layout": ""}
    assert configuration("wired.toml")["vars"] == {"netlist": "wired"}


# SUMMARY
FIGURES = "misses = 0\ndelay_ns = 0.708834\nslack_ns = 0.112\nmatch_margin_mv = 244.835\ncore_s = 39.4\n"


def run(runs, netlist_name, bench, corner, post=FIGURES, log="Circuit: search\n"):
    folder = runs / netlist_name / "spec" / bench / corner
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    return folder


def summarise(tmp_path, benches="search_8x8", wired="tt", schematic="tt"):
    out = tmp_path / "out"
    code = wired_summary.main([str(tmp_path / "runs"), str(out), "--benches", benches, "--wired", wired,
                               "--schematic", schematic])
    return code, json.loads((out / "summary.json").read_text()), (out / "summary.rst").read_text()


def test_every_figure_is_gathered(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt")
    run(tmp_path / "runs", "schematic", "search_8x8", "tt", post=FIGURES.replace("0.708834", "0.513"))
    code, found, table = summarise(tmp_path)
    assert code == 0 and found["problems"] == []
    figures = {item["netlist"]: item["figures"] for item in found["runs"]}
    assert figures["wired"] == {"misses": 0, "delay_ns": 0.708834, "slack_ns": 0.112, "match_margin_mv": 244.835,
                                "core_s": 39.4}
    assert figures["schematic"]["delay_ns"] == 0.513
    assert "     - tt, schematic\n     - tt, wired" in table and "   * - delay_ns\n     - 0.513\n     - 0.7088" in table


def test_slack_sits_beside_the_delay(tmp_path):
    late = "misses = 0\ndelay_ns = 0.912\nmatch_margin_mv = 101.3\nslack_ns = -0.643\ncore_s = 181.1\n"
    run(tmp_path / "runs", "schematic", "search_8x8", "tt", post=late)
    run(tmp_path / "runs", "wired", "search_8x8", "tt")
    code, _, table = summarise(tmp_path)
    assert code == 0
    assert ("   * - delay_ns\n     - 0.912\n     - 0.7088\n   * - slack_ns\n     - -0.643\n     - 0.112\n"
            "   * - match_margin_mv\n") in table


def test_search_bench_without_slack_fails(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt", post=FIGURES.replace("slack_ns = 0.112\n", ""))
    run(tmp_path / "runs", "wired", "wake_8x8", "tt", post="misses = 0\ncore_s = 12.0\n")
    code, found, table = summarise(tmp_path, benches="search_8x8 wake_8x8", schematic="")
    assert code == 1
    assert found["problems"] == ["search_8x8 on the wired netlist at tt, failed: the post script printed no slack_ns"]
    assert "   * - delay_ns\n     - failed\n" in table and [run["status"] for run in found["runs"]] == ["failed", "ok"]


def test_missing_run_is_shown_and_fails(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt")
    code, found, table = summarise(tmp_path, wired="tt,ss_cold", schematic="")
    assert code == 1
    assert found["problems"] == [f"search_8x8 on the wired netlist at ss_cold, missing: no run folder "
                                 f"{tmp_path / 'runs' / 'wired' / 'spec' / 'search_8x8' / 'ss_cold'}"]
    assert "   * - delay_ns\n     - 0.7088\n     - missing" in table


def test_failed_bench_is_reported_with_its_message(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt", post="search_post: SAE does not rise in search 1\n")
    run(tmp_path / "runs", "schematic", "search_8x8", "tt")
    code, found, table = summarise(tmp_path)
    assert code == 1
    assert found["problems"] == ["search_8x8 on the wired netlist at tt, failed: search_post: SAE does not rise in search 1"]
    assert "- search_8x8 on the wired netlist at tt, failed: search_post: SAE does not rise in search 1" in table
    assert "   * - misses\n     - 0\n     - failed" in table


def test_run_that_stopped_before_its_post_script(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt", post=None, log="Error: no such vector v(xdut.sae)\n")
    run(tmp_path / "runs", "wired", "wake_8x8", "tt", post=None, log=None)
    code, found, _ = summarise(tmp_path, benches="search_8x8 wake_8x8", schematic="")
    assert code == 1
    assert [item["message"] for item in found["runs"]] == ["ngspice: Error: no such vector v(xdut.sae)",
                                                          "no ngspice log, so the run did not start"]


@pytest.mark.parametrize("post, message", [
    (FIGURES.replace("0.708834", "0.7O8"), "delay_ns = '0.7O8' is not a number"),
    (FIGURES.replace("0.708834", "nan"), "delay_ns = 'nan' is not a number"),
    (FIGURES + "misses = 1\n", "misses is printed twice"),
])
def test_garbled_figure_fails(tmp_path, post, message):
    run(tmp_path / "runs", "wired", "search_8x8", "tt", post=post)
    code, found, _ = summarise(tmp_path, schematic="")
    assert code == 1
    assert found["runs"][0]["status"] == "garbled" and found["runs"][0]["message"] == message


def test_figures_without_core_s_are_a_stopped_run(tmp_path):
    run(tmp_path / "runs", "wired", "search_8x8", "tt", post="misses = 0\nTraceback (most recent call last):\nOSError: run.log\n")
    code, found, _ = summarise(tmp_path, schematic="")
    assert code == 1
    assert found["runs"][0]["message"] == "the post script stopped before core_s: OSError: run.log"

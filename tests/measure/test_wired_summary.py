import json
import re
import tomllib
from pathlib import Path

import pytest

from didcam.measure import wired_summary

REPO = Path(__file__).resolve().parents[2]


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

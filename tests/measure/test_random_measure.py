import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from didcam.measure.random_measure import RandomError, load_plan, measure
from didcam.measure.search_measure import SAMPLE_BEFORE_EDGE, SearchError, read_waveforms
from didcam.stimulus import random_vectors
from didcam.stimulus.search_vectors import matches

VDD = 1.2
STEP = 5e-12
ROOT = Path(__file__).resolve().parents[2]

# Answers of the worked plan below, by search and word
WORKED = {
    "stored": ["01X1", "0110", "X0X0", "1XXX"],
    "keys": ["KKKK", "0XK1", "1X0X"],
    "answers": [[False, False, False, False], [True, False, False, False], [False, False, True, True]],
}


def worked_plan():
    return {"words": 4, "bits": 4, "stored": list(WORKED["stored"]), "keys": list(WORKED["keys"]), "warm_up": 1,
            "period_ns": 2.0, "first_edge_ns": 1.0}


# MEASUREMENT
def waveforms(plan, level=None):
    """MATCH of every word as the equation gives it, ramping 0.5 ns after each rising edge.
    level overrides one (word, search) each."""
    level = level or {}
    period = plan["period_ns"] * 1e-9
    first = plan["first_edge_ns"] * 1e-9
    time = np.arange(0.0, first + len(plan["keys"]) * period + STEP / 2, STEP)
    waves = {"time": time}
    for word, stored in enumerate(plan["stored"]):
        output = np.full_like(time, VDD)
        for search, key in enumerate(plan["keys"]):
            edge = first + search * period
            target = level.get((word, search), VDD if matches(stored, key) else 0.0)
            inside = time >= edge + 0.5e-9
            output = np.where(inside, target, output)
        waves[f"match{word}"] = output
    return waves


def test_worked_plan_reads_every_answer_right():
    found = measure(worked_plan(), waveforms(worked_plan()), VDD)
    assert found == {"misses": 0, "answers": 8, "wrong": []}


@pytest.mark.parametrize("word, search", [(0, 1), (1, 1)])
def test_wrong_answer_is_counted(word, search):
    plan = worked_plan()
    expected = WORKED["answers"][search][word]
    found = measure(plan, waveforms(plan, level={(word, search): 0.0 if expected else VDD}), VDD)
    assert found["misses"] == 1 and found["answers"] == 8
    assert found["wrong"][0]["word"] == word and found["wrong"][0]["found"] is (not expected)


def test_undecided_answer_is_counted():
    plan = worked_plan()
    found = measure(plan, waveforms(plan, level={(2, 2): VDD / 2}), VDD)
    assert found["misses"] == 1 and found["wrong"][0]["found"] is None


@pytest.mark.parametrize("word, share, misses", [
    (0, 0.79, 1), (0, 0.81, 0),  # word 0 matches in search 1
    (1, 0.21, 1), (1, 0.19, 0),  # word 1 misses
])
def test_levels_just_past_and_just_inside(word, share, misses):
    plan = worked_plan()
    assert measure(plan, waveforms(plan, level={(word, 1): share * VDD}), VDD)["misses"] == misses


def test_warm_up_is_not_judged():
    plan = worked_plan()
    found = measure(plan, waveforms(plan, level={(0, 0): VDD / 2, (3, 0): VDD}), VDD)
    assert found["misses"] == 0 and found["answers"] == 8


def test_every_answer_is_read_before_the_next_edge():
    plan = worked_plan()
    waves = waveforms(plan)
    # word 3 matches in search 2 but falls 10 ps before the end, after its sampling instant
    late = waves["time"] > 7e-9 - SAMPLE_BEFORE_EDGE + 10e-12
    waves["match3"] = np.where(late, 0.0, waves["match3"])
    assert measure(plan, waves, VDD)["misses"] == 0
    waves["match3"] = np.where(waves["time"] > 7e-9 - SAMPLE_BEFORE_EDGE - 10e-12, 0.0, waves["match3"])
    assert measure(plan, waves, VDD)["misses"] == 1


def test_short_run_fails():
    plan = worked_plan()
    waves = {name: values[: len(values) * 3 // 4] for name, values in waveforms(plan).items()}
    with pytest.raises(RandomError, match="before the last search"):
        measure(plan, waves, VDD)


def test_missing_output_fails():
    plan = worked_plan()
    waves = waveforms(plan)
    del waves["match2"]
    with pytest.raises(SearchError, match="no match2"):
        measure(plan, waves, VDD)


@pytest.mark.parametrize("vdd", [0.0, float("nan"), "1.2"])
def test_garbled_supply_fails(vdd):
    with pytest.raises(RandomError):
        measure(worked_plan(), waveforms(worked_plan()), vdd)


# FILES
def write_waveforms(path, waves, rows=None):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])[:rows]
    shown = ["time"] + [f"v({name})" for name in names[1:]]
    path.write_text(" ".join(shown) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in table) + "\n")


def test_waveform_file_round_trip(tmp_path):
    plan = worked_plan()
    path = tmp_path / "random.txt"
    write_waveforms(path, waveforms(plan))
    assert measure(plan, read_waveforms(path), VDD)["misses"] == 0


def test_truncated_waveform_file_fails(tmp_path):
    plan = worked_plan()
    path = tmp_path / "random.txt"
    write_waveforms(path, waveforms(plan), rows=1000)
    with pytest.raises(RandomError, match="before the last search"):
        measure(plan, read_waveforms(path), VDD)
    text = path.read_text()
    path.write_text(text[: text.rfind(" ", 0, len(text) // 2)])
    with pytest.raises(SearchError, match="values under"):
        read_waveforms(path)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "random.txt"
    write_waveforms(path, waveforms(worked_plan()))
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(SearchError, match="line 41: not a row of numbers"):
        read_waveforms(path)


@pytest.mark.parametrize("change", [
    lambda found: found.pop("warm_up"),
    lambda found: found.update(warm_up=7),
    lambda found: found.update(warm_up=True),
    lambda found: found.update(stored=found["stored"][:-1]),
    lambda found: found["keys"].__setitem__(2, "Z" * 16),
    lambda found: found.update(first_edge_ns="1"),
])
def test_garbled_plan_fails(tmp_path, change):
    found = random_vectors.plan(16, 16)
    change(found)
    path = tmp_path / "random.json"
    path.write_text(json.dumps(found))
    with pytest.raises(RandomError):
        load_plan(path)


def test_missing_plan_and_text_that_is_not_json_fail(tmp_path):
    with pytest.raises(RandomError, match="no random plan"):
        load_plan(tmp_path / "random.json")
    (tmp_path / "random.json").write_text('{"words": 16,')
    with pytest.raises(RandomError, match="not JSON"):
        load_plan(tmp_path / "random.json")


# POST SCRIPT
def post(tmp_path, plan, waves):
    plan_path = tmp_path / "random.json"
    plan_path.write_text(json.dumps(plan))
    if waves is not None:
        write_waveforms(tmp_path / "random.txt", waves)
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 12.5 \n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "random_post.py"), str(plan_path)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_the_figures_and_lists_each_wrong_answer(tmp_path):
    plan = worked_plan()
    run = post(tmp_path, plan, waveforms(plan, level={(1, 2): VDD / 2}))
    assert run.returncode == 0, run.stderr
    assert run.stdout.split("\n")[:3] == ["misses = 1", "answers = 8", "core_s = 12.5"]
    assert re.search(r"search 2, word 1 \(0110 on key 1X0X\) reads undecided at 0\.50 VDD, the equation gives a miss",
                     run.stderr)


def test_post_without_waveforms_fails(tmp_path):
    run = post(tmp_path, worked_plan(), None)
    assert run.returncode == 1 and "no waveforms" in run.stderr and "misses" not in run.stdout

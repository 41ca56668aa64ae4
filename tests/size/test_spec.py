import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import pytest

from didcam import cli
from didcam.size.spec import DELAY_TARGET_NS, SpecError, load

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "specs"
REFUSED = CASES / "refused"
ACCEPTED = CASES / "accepted"
COMMITTED = ["tcam_8x8", "tcam_16x16", "tcam_32x8", "tcam_64x32"]

PERIOD = "at least 1.6 ns (twice the sizer's delay target of 0.8 ns)"
MESSAGES = {
    "words_7": "words = 7: allowed 8 to 64",
    "words_65": "words = 65: allowed 8 to 64",
    "words_string": 'words = "16": allowed an integer 8 to 64',
    "words_true": "words = true: allowed an integer 8 to 64",
    "words_float": "words = 16.0: allowed an integer 8 to 64",
    "bits_7": "bits = 7: allowed 8 to 32",
    "bits_33": "bits = 33: allowed 8 to 32",
    "vdd_min_1.07": "vdd.min = 1.07: allowed 1.08 to 1.32 V",
    "vdd_max_1.33": "vdd.max = 1.33: allowed 1.08 to 1.32 V",
    "vdd_min_above_nom": "vdd = {min = 1.25, nom = 1.2, max = 1.32}: allowed min <= nom <= max",
    "vdd_nom_above_max": "vdd = {min = 1.08, nom = 1.3, max = 1.25}: allowed min <= nom <= max",
    "vdd_number": "vdd = 1.2: allowed a table {min, nom, max} of numbers 1.08 to 1.32 V",
    "vdd_missing_nom": "vdd.nom is missing: required, a number 1.08 to 1.32 V",
    "vdd_unknown_typ": "vdd.typ = 1.2: unknown key, allowed min, nom, max",
    "vdd_nom_nan": "vdd.nom = nan: allowed 1.08 to 1.32 V",
    "vdd_min_string": 'vdd.min = "1.08": allowed a number 1.08 to 1.32 V',
    "temp_min_-41": "temp.min = -41: allowed -40 to 125 C",
    "temp_max_126": "temp.max = 126: allowed -40 to 125 C",
    "temp_min_above_max": "temp = {min = 100, max = 27}: allowed min <= max",
    "temp_missing_max": "temp.max is missing: required, a number -40 to 125 C",
    "search_period_0": f"search_period_ns = 0: allowed {PERIOD}",
    "search_period_negative": f"search_period_ns = -2.0: allowed {PERIOD}",
    "search_period_1.59": f"search_period_ns = 1.59: allowed {PERIOD}",
    "search_period_nan": f"search_period_ns = nan: allowed a finite number of {PERIOD}",
    "search_period_inf": f"search_period_ns = inf: allowed a finite number of {PERIOD}",
    "missing_name": "name is missing: required, a non-empty string of letters, digits and underscore",
    "missing_kit": 'kit is missing: required, "ihp-sg13g2"',
    "missing_words": "words is missing: required, an integer 8 to 64",
    "missing_bits": "bits is missing: required, an integer 8 to 32",
    "missing_vdd": "vdd is missing: required, a table {min, nom, max} of numbers 1.08 to 1.32 V",
    "missing_temp": "temp is missing: required, a table {min, max} of numbers -40 to 125 C",
    "missing_search_period_ns": f"search_period_ns is missing: required, a finite number of {PERIOD}",
    "unknown_key": "banks = 2: unknown key, allowed name, kit, words, bits, vdd, temp, search_period_ns",
    "kit_nokit": 'kit = "nokit": allowed "ihp-sg13g2"',
    "name_hyphen": 'name = "tcam-16x16": allowed a non-empty string of letters, digits and underscore',
    "name_empty": 'name = "": allowed a non-empty string of letters, digits and underscore',
    "empty": "empty, required keys are name, kit, words, bits, vdd, temp, search_period_ns",
    "absent": "no such file",
}

# value that each accepted case moves to its limit
EDGES = {
    "words_8": lambda spec: spec.words == 8,
    "words_64": lambda spec: spec.words == 64,
    "bits_8": lambda spec: spec.bits == 8,
    "bits_32": lambda spec: spec.bits == 32,
    "vdd_all_1.08": lambda spec: (spec.vdd.min, spec.vdd.nom, spec.vdd.max) == (1.08, 1.08, 1.08),
    "vdd_all_1.32": lambda spec: (spec.vdd.min, spec.vdd.nom, spec.vdd.max) == (1.32, 1.32, 1.32),
    "temp_all_-40": lambda spec: (spec.temp.min, spec.temp.max) == (-40, -40),
    "temp_all_125": lambda spec: (spec.temp.min, spec.temp.max) == (125, 125),
    "search_period_1.6": lambda spec: spec.search_period_ns == 1.6,
}


def run_cli(*arguments, cwd):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(REPO), os.environ.get("PYTHONPATH")])))
    return subprocess.run([sys.executable, "-m", "didcam", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


# LIBRARY

def test_case_files_match_table():
    assert {path.stem for path in REFUSED.glob("*.toml")} == set(MESSAGES) - {"absent"} | {"garbled"}
    assert {path.stem for path in ACCEPTED.glob("*.toml")} == set(EDGES)
    assert not (REFUSED / "absent.toml").exists()


@pytest.mark.parametrize("stem", MESSAGES)
def test_refused(stem):
    path = REFUSED / f"{stem}.toml"
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value) == f"{path}: {MESSAGES[stem]}"


def test_garbled_file_is_refused():
    path = REFUSED / "garbled.toml"
    with pytest.raises(SpecError) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: not TOML (")


def test_message_keeps_path_as_given(monkeypatch):
    monkeypatch.chdir(REPO)
    with pytest.raises(SpecError, match=r"^tests/cases/specs/refused/words_65\.toml: words = 65: allowed 8 to 64$"):
        load("tests/cases/specs/refused/words_65.toml")


@pytest.mark.parametrize("stem", EDGES)
def test_accepted_at_limit(stem):
    spec = load(ACCEPTED / f"{stem}.toml")
    assert EDGES[stem](spec)


def test_period_limit_is_twice_delay_target():
    assert DELAY_TARGET_NS == 0.8
    assert load(ACCEPTED / "search_period_1.6.toml").search_period_ns == 2 * DELAY_TARGET_NS


@pytest.mark.parametrize("name", COMMITTED)
def test_committed_specs(name):
    spec = load(REPO / "specs" / f"{name}.toml")
    words, bits = name.removeprefix("tcam_").split("x")
    assert spec.name == name
    assert spec.kit == "ihp-sg13g2"
    assert (spec.words, spec.bits) == (int(words), int(bits))
    assert (spec.vdd.min, spec.vdd.nom, spec.vdd.max) == (1.08, 1.2, 1.32)
    assert (spec.temp.min, spec.temp.max) == (-40, 125)
    assert spec.search_period_ns == 2.0


def test_spec_is_frozen():
    spec = load(REPO / "specs" / "tcam_16x16.toml")
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.words = 32
    with pytest.raises(dataclasses.FrozenInstanceError):
        spec.vdd.min = 1.0


# COMMAND LINE

def test_main_good_spec(capsys):
    assert cli.main(["check-spec", str(REPO / "specs" / "tcam_16x16.toml")]) == 0
    out, err = capsys.readouterr()
    assert out == "tcam_16x16: 16 words x 16 bits, 1.08-1.32 V, -40..125 C, 2.0 ns: ok\n"
    assert err == ""


def test_main_bad_spec(capsys):
    path = REFUSED / "bits_33.toml"
    assert cli.main(["check-spec", str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == f"{path}: bits = 33: allowed 8 to 32\n"


def test_main_needs_a_command(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main([])
    assert caught.value.code != 0


def test_module_good_spec(tmp_path):
    done = run_cli("check-spec", str(REPO / "specs" / "tcam_64x32.toml"), cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "tcam_64x32: 64 words x 32 bits, 1.08-1.32 V, -40..125 C, 2.0 ns: ok\n"
    assert done.stderr == ""
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("stem", ["words_65", "vdd_min_1.07", "search_period_1.59", "kit_nokit", "absent"])
def test_module_bad_spec(tmp_path, stem):
    path = REFUSED / f"{stem}.toml"
    done = run_cli("check-spec", str(path), cwd=tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr == f"{path}: {MESSAGES[stem]}\n"
    assert not (tmp_path / "build").exists()
    assert list(tmp_path.iterdir()) == []


def test_module_garbled_spec(tmp_path):
    path = REFUSED / "garbled.toml"
    done = run_cli("check-spec", str(path), cwd=tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith(f"{path}: not TOML (")
    assert list(tmp_path.iterdir()) == []

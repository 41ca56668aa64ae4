import json
import re
from pathlib import Path

import pytest

from didcam import netlist, offset_companion, offset_vectors, place
from didcam.cells import ml_sense, tcam_compare, tcam_store
from didcam.offset_companion import RecordError, check, largest_difference, read_record
from didcam.offset_vectors import CompanionError
from didcam.periphery import CELLS, SCHEME
from didcam.spec import load

REPO = Path(__file__).resolve().parents[1]
DEVICE = re.compile(r"^X(\S+) (\S+ \S+ \S+ \S+) (sg13_lv_[np]mos) w=(\S+)u l=(\S+)u$")

# A comparator away from the generator's own sizes, so that every width is checked
SENSE = {"pair_w": 2.0, "pair_fingers": 4, "clamp_w": 0.25, "latch_p_w": 0.45}


def sizing_report(spec_name, path):
    cells = {}
    for name, module in CELLS.items():
        if name == ml_sense.NAME:
            params = dict(SENSE)
            table = module.device_sizes(params)
        else:
            params = {"wake_up_ns": 1110.0} if name == "tcam_ctrl" else {}
            table = module.device_sizes(module.DRAWN if name in (tcam_store.NAME, tcam_compare.NAME) else None)
        cells[name] = {"params": params, "devices": {device: {"model": model, "w_um": w, "l_um": l}
                                                     for device, (model, w, l) in table.items()}}
    path.write_text(json.dumps({"spec": {"name": spec_name}, "leaf_cells": cells, "built_scheme": SCHEME,
                                "schemes": {SCHEME: {"sizes": {"k": 0.72}}}}))
    return path


def placed(tmp_path, name):
    spec = load(REPO / "specs" / f"{name}.toml")
    path = tmp_path / name / "placement.json"
    path.parent.mkdir()
    place.write(place.placement(spec, sizing_report(spec.name, path.parent / "sizing.json")), path)
    return spec, path


def subckt(text, name):
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")].split("\n")
    return body[0].split()[2:], [DEVICE.fullmatch(line).groups() for line in body[1:] if line]


# COMPANION
@pytest.mark.parametrize("name", ["tcam_16x16", "tcam_8x8"])
def test_companion_is_ml_sense_widened_by_the_other_words(tmp_path, name):
    spec, path = placed(tmp_path, name)
    netlist.write(path, tmp_path / "out", leaves=True)
    ports, leaf = subckt((tmp_path / "out" / "ml_sense.spice").read_text(), ml_sense.NAME)
    text = (path.parent / "offset.inc").read_text()
    wide_ports, wide = subckt(text, offset_vectors.NAME)
    assert wide_ports == ports == ml_sense.PORTS
    assert len(leaf) == len(ml_sense.device_sizes(SENSE))
    assert [item[:3] for item in wide] == [item[:3] for item in leaf]
    for (_, _, _, w, l), (_, _, _, wide_w, wide_l) in zip(leaf, wide):
        assert float(wide_w) == pytest.approx(float(w) * (spec.words - 1), abs=1e-9)
        assert wide_l == l
    assert not re.search(r"(?i)\bm\s*=", text)


def test_report_without_ml_sense_fails(tmp_path):
    _, path = placed(tmp_path, "tcam_16x16")
    sizing = path.parent / "sizing.json"
    report = json.loads(sizing.read_text())
    del report["leaf_cells"][ml_sense.NAME]
    sizing.write_text(json.dumps(report))
    with pytest.raises(netlist.NetlistError, match="no devices of ml_sense"):
        netlist.write(path, tmp_path / "out")
    assert not (path.parent / "offset.inc").exists()


def test_companion_without_ml_sense_or_other_words_fails(tmp_path):
    _, tables = netlist.load_sizing(sizing_report("tcam_16x16", tmp_path / "sizing.json"))
    with pytest.raises(CompanionError, match="no ml_sense"):
        offset_vectors.companion({name: item for name, item in tables.items() if name != ml_sense.NAME}, 16)
    with pytest.raises(CompanionError, match="no other word"):
        offset_vectors.companion(tables, 1)
    assert offset_vectors.companion(tables, 2).name == offset_vectors.NAME


def test_width_off_the_grid_fails(tmp_path):
    _, tables = netlist.load_sizing(sizing_report("tcam_16x16", tmp_path / "sizing.json"))
    table, params = tables[ml_sense.NAME]
    table["NTAIL1"] = (table["NTAIL1"][0], 0.155, table["NTAIL1"][2])
    with pytest.raises(CompanionError, match="NTAIL1"):
        offset_vectors.companion(tables, 16)


def test_bench_holds_one_companion_after_the_dut():
    bench = (REPO / "benches" / "offset.sp").read_text()
    instances = re.findall(r"(?m)^x\S+ .*$", bench)
    assert instances == ["xdut ml vref sae match vdd 0 ml_sense",
                         "xcompanion matched vref sae companion vdd 0 ml_sense_companion"]
    assert ".include $ROOT/build/tcam_16x16/offset.inc" in bench


# RECORD OF THE COMPARISON
def entries(pairs):
    return [{"sample": sample, "fifteen_mv": fifteen, "wide_mv": wide, "fifteen_core_s": 17.0, "wide_core_s": 1.8}
            for sample, (fifteen, wide) in enumerate(pairs, start=1)]


def written(tmp_path, samples, **changes):
    path = tmp_path / "record.json"
    path.write_text(json.dumps({"format": offset_companion.FORMAT, "commands": ["signoff sim"], "samples": samples,
                                **changes}))
    return path


def test_committed_record_holds_every_pair():
    pairs = read_record()
    assert sorted(pairs) == list(range(1, 11))
    _, difference = check(pairs)
    assert difference <= offset_companion.TOLERANCE_MV


@pytest.mark.parametrize("wide", [13.625, 9.625])
def test_pair_2_mv_apart_holds(tmp_path, wide):
    pairs = read_record(written(tmp_path, entries([(11.625, wide)] + [(0.0, 0.0)] * 9)))
    assert check(pairs) == (1, pytest.approx(2.0))


@pytest.mark.parametrize("wide", [13.635, 9.615])
def test_pair_just_past_2_mv_fails(tmp_path, wide):
    pairs = read_record(written(tmp_path, entries([(11.625, wide)] + [(0.0, 0.0)] * 9)))
    with pytest.raises(RecordError, match="1 pairs differ by more than 2 mV: sample 1"):
        check(pairs)


@pytest.mark.parametrize("first, second, largest", [((0.0, 3.0), (0.0, -5.0), 2), ((0.0, -5.0), (0.0, 3.0), 1)])
def test_largest_difference_in_either_order(first, second, largest):
    assert largest_difference({1: first, 2: second}) == (largest, 5.0)


@pytest.mark.parametrize("change, message", [
    (lambda samples: samples.pop(), "not 1 to 10"),
    (lambda samples: samples.append(dict(samples[0])), "not a new sample number"),
    (lambda samples: samples[2].update(wide_mv="1.5"), "wide_mv = '1.5', not a number"),
    (lambda samples: samples[2].pop("fifteen_mv"), "fifteen_mv = None"),
    (lambda samples: samples[2].update(wide_core_s=0), "took no time"),
    (lambda samples: samples[2].update(sample=True), "not a new sample number"),
])
def test_broken_record_fails(tmp_path, change, message):
    samples = entries([(1.0, 1.0)] * 10)
    change(samples)
    with pytest.raises(RecordError, match=re.escape(message)):
        read_record(written(tmp_path, samples))


@pytest.mark.parametrize("text, message", [("", "not JSON"), ("{garbled", "not JSON"), ("[]", "not a record"),
                                           ('{"format": "other"}', "not a record")])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "record.json"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        read_record(path)


def test_record_without_commands_fails(tmp_path):
    with pytest.raises(RecordError, match="no commands"):
        read_record(written(tmp_path, entries([(1.0, 1.0)] * 10), commands=[]))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no record"):
        read_record(tmp_path / "absent.json")


# RECORD FROM THE RUN FOLDERS
def runs(folder, offsets, cell, count):
    for sample, value in enumerate(offsets, start=1):
        run = folder / "spec" / "offset" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        lines = ["xdut ml vref sae match vdd 0 ml_sense"]
        lines += [f"xcompanion{index} matched vref sae companion{index} vdd 0 {cell}" for index in range(count)]
        (run / "run.sp").write_text("\n".join(lines) + "\n")
        (run / "run.log").write_text(f"offset_mv = {value}\nTotal elapsed time (seconds) = 2.5 \n")
    return folder


def test_main_records_the_runs(tmp_path):
    fifteen = runs(tmp_path / "fifteen", [1.0 + sample for sample in range(10)], "ml_sense", 15)
    wide = runs(tmp_path / "wide", [1.25 + sample for sample in range(10)], offset_vectors.NAME, 1)
    out = tmp_path / "record.json"
    assert offset_companion.main([str(fifteen), str(wide), str(out)]) == 0
    assert read_record(out)[3] == (3.0, 3.25, 2.5, 2.5)


def test_main_keeps_a_record_past_2_mv_and_fails(tmp_path):
    fifteen = runs(tmp_path / "fifteen", [0.0] * 10, "ml_sense", 15)
    wide = runs(tmp_path / "wide", [0.0] * 9 + [2.25], offset_vectors.NAME, 1)
    out = tmp_path / "record.json"
    assert offset_companion.main([str(fifteen), str(wide), str(out)]) == 1
    assert read_record(out)[10][:2] == (0.0, 2.25)


def test_swapped_or_broken_runs_fail(tmp_path, capsys):
    fifteen = runs(tmp_path / "fifteen", [0.0] * 10, "ml_sense", 15)
    wide = runs(tmp_path / "wide", [0.0] * 10, offset_vectors.NAME, 1)
    out = tmp_path / "record.json"
    assert offset_companion.main([str(wide), str(fifteen), str(out)]) == 1
    assert "companions" in capsys.readouterr().err
    (wide / "spec" / "offset" / "tt_sample_4" / "run.log").write_text("offset_mv = 0.0\n")
    assert offset_companion.main([str(fifteen), str(wide), str(out)]) == 1
    assert "no elapsed time" in capsys.readouterr().err
    assert not out.exists()

import json
import re

import pytest

from didcam.measure import offset_companion
from didcam.measure.offset_companion import RecordError, check, largest_difference, read_record
from didcam.stimulus import offset_vectors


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

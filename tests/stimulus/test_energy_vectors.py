
import numpy as np
import pytest

from didcam.measure.energy_measure import window
from didcam.stimulus import energy_vectors
from didcam.stimulus.search_vectors import matches


# PLAN AND STIMULUS
def test_every_key_matches_exactly_one_word():
    found = energy_vectors.plan(16, 16)
    assert len(found["keys"]) == 17
    for key in found["keys"]:
        assert set(key) <= set("01")
        assert sum(matches(word, key) for word in found["stored"]) == 1


def test_complement_stream_flips_every_bit():
    found = energy_vectors.plan(16, 16)
    first, stop = found["windows"]["complement"]
    for before, after in zip(found["keys"][first - 1:stop - 1], found["keys"][first:stop]):
        assert all(a != b for a, b in zip(before, after))
    first, stop = found["windows"]["random"]
    changed = [sum(a != b for a, b in zip(before, after))
               for before, after in zip(found["keys"][first - 1:stop - 1], found["keys"][first:stop])]
    assert 0 < np.mean(changed) < 16


def test_plan_is_fixed_by_its_seed():
    assert energy_vectors.plan(16, 16) == energy_vectors.plan(16, 16)
    assert energy_vectors.plan(16, 16)["keys"] != energy_vectors.plan(16, 16, seed=11)["keys"]


@pytest.mark.parametrize("words, bits", [(10, 16), (16, 3)])
def test_plan_refuses_small_arrays(words, bits):
    with pytest.raises(energy_vectors.PlanError):
        energy_vectors.plan(words, bits)


def test_windows_run_from_fall_to_fall():
    found = energy_vectors.plan(16, 16)
    assert window(found, "random") == pytest.approx((2e-9, 18e-9), rel=1e-9, abs=0)
    assert window(found, "complement") == pytest.approx((18e-9, 34e-9), rel=1e-9, abs=0)
    assert energy_vectors.window_ns(found, "random") == pytest.approx((2.0, 18.0))


def test_split_stimulus_drives_every_block(tmp_path):
    inc, _ = energy_vectors.write_split("tcam_16x16", 16, 16, tmp_path, "tcam_16x16_split")
    text = inc.read_text()
    for block in energy_vectors.BLOCKS:
        assert f"vdd_{block} vdd_{block} 0 {{vdd}}" in text
    assert "vsupply" not in text and " tcam_16x16_split" in text

import pytest

from didcam.measure import mc_summary
from didcam.measure.mc_summary import SummaryError, read_offsets, summary


def runs(folder, values):
    for number, value in enumerate(values, start=1):
        run = folder / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Circuit: ml_sense offset\noffset_mv = {value}\n")
    return folder


def test_reads_every_sample(tmp_path):
    found = read_offsets(runs(tmp_path, ["-8.625", "22.625", "1.0"]), 3)
    assert found == {1: -8.625, 2: 22.625, 3: 1.0}


def test_missing_sample_fails(tmp_path):
    with pytest.raises(SummaryError, match="1 of 3 samples"):
        read_offsets(runs(tmp_path, ["1", "2"]), 3)


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(SummaryError, match="not a number"):
        read_offsets(runs(tmp_path, ["1", "nan?"]), 2)


def test_log_without_figure_fails(tmp_path):
    runs(tmp_path, ["1", "2"])
    (tmp_path / "tt_sample_2" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(SummaryError, match="0 offset_mv lines"):
        read_offsets(tmp_path, 2)


@pytest.mark.parametrize("values, worst", [({1: -30.0, 2: 20.0}, 1), ({1: 20.0, 2: -30.0}, 2),
                                           ({1: 30.0, 2: -20.0}, 1), ({1: -20.0, 2: 30.0}, 2)])
def test_worst_is_the_largest_magnitude_in_either_order(values, worst):
    assert summary(values)["worst_sample"] == worst


def test_limit_counts_only_past_45_mv():
    assert summary({1: 45.0, 2: -45.0, 3: 0.0})["beyond_limit"] == 0
    assert summary({1: 45.01, 2: -45.01, 3: 0.0})["beyond_limit"] == 2


def test_three_sigma_is_about_the_mean():
    figures = summary({1: 10.0, 2: 20.0, 3: 30.0})
    assert figures["mean_mv"] == pytest.approx(20.0)
    assert figures["sigma_mv"] == pytest.approx(10.0)
    assert figures["three_sigma_mv"] == pytest.approx(50.0)


def test_one_sample_fails():
    with pytest.raises(SummaryError, match="fewer than two"):
        summary({1: 3.0})


def test_main_writes_nothing_on_a_missing_run(tmp_path):
    out = tmp_path / "note.rst"
    assert mc_summary.main([str(tmp_path / "absent"), str(out), "--samples", "2"]) == 1
    assert not out.exists()

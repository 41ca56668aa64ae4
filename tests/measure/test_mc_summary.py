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
    assert mc_summary.main([str(tmp_path / "absent"), str(out), "--samples", "2", "--netlist", "extracted"]) == 1
    assert not out.exists()


# NOTE WITH ONE SECTION PER NETLIST
def write_note(tmp_path, netlist, values, out):
    folder = runs(tmp_path / netlist, values)
    return mc_summary.main([str(folder), str(out), "--samples", str(len(values)), "--netlist", netlist,
                            "--commit", "abc1234", "--date", "2026-12-24"])


def test_each_netlist_keeps_the_other_section(tmp_path):
    out = tmp_path / "note.rst"
    assert write_note(tmp_path, "schematic", ["-8.0", "10.0"], out) == 0
    assert write_note(tmp_path, "extracted", ["5.0", "-20.0"], out) == 0
    text = out.read_text()
    assert text.index("Drawn cell, extracted netlist") < text.index("Schematic\n---")
    assert "-20.00 mV (sample 2)" in text and "10.00 mV (sample 2)" in text
    sections = mc_summary.read_sections(out)
    assert set(sections) == {"schematic", "extracted"}
    assert "the extracted netlist of the drawn ml_sense" in sections["extracted"]
    assert "the ml_sense schematic" in sections["schematic"]


def test_a_new_run_replaces_its_own_section(tmp_path):
    out = tmp_path / "note.rst"
    write_note(tmp_path / "first", "extracted", ["1.0", "2.0"], out)
    write_note(tmp_path / "second", "extracted", ["3.0", "-4.0"], out)
    text = out.read_text()
    assert text.count("Drawn cell, extracted netlist") == 1 and "-4.00 mV (sample 2)" in text
    assert "2.00 mV (sample 2)" not in text


@pytest.mark.parametrize("text", ["", "Offset\n======\n\nsome other note\n",
                                  mc_summary.TITLE + "\n\nno sections\n\n" + mc_summary.FOOTER + "\n"])
def test_note_of_another_kind_fails_and_is_kept(tmp_path, text):
    out = tmp_path / "note.rst"
    out.write_text(text)
    assert write_note(tmp_path, "extracted", ["1.0", "2.0"], out) == 1
    assert out.read_text() == text


def test_netlist_must_be_named(tmp_path):
    folder = runs(tmp_path, ["1.0", "2.0"])
    with pytest.raises(SystemExit):
        mc_summary.main([str(folder), str(tmp_path / "note.rst"), "--samples", "2"])

import json

import pytest

from didcam.measure import energy_terms
from didcam.stimulus import energy_vectors


# TERM CHECK
def _record(tmp_path, blocks):
    record = {"format": energy_terms.FORMAT, "netlist_sha256": "0" * 64,
              "streams": {"random": {"blocks_fj_per_search": {block: 100.0 for block in energy_vectors.BLOCKS} | blocks}}}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("predicted, passed", [(149.9, True), (150.1, False), (66.7, True), (66.6, False)])
def test_term_is_held_within_one_and_a_half_either_way(tmp_path, predicted, passed):
    record = energy_terms.load_record(_record(tmp_path, {}))
    terms = {term: 100.0 for term in energy_terms.TERM_BLOCKS} | {"comparators": predicted}
    rows = {row[0]: row for row in energy_terms.compare(terms, record)}
    assert rows["comparators"][4] is passed
    assert all(row[4] for name, row in rows.items() if name != "comparators")


def test_block_that_draws_nothing_fails(tmp_path):
    record = energy_terms.load_record(_record(tmp_path, {"replica": 0.0}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.compare({term: 100.0 for term in energy_terms.TERM_BLOCKS}, record)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(tmp_path / "none.json")
    path = _record(tmp_path, {})
    record = json.loads(path.read_text())
    del record["streams"]["random"]["blocks_fj_per_search"]["vref"]
    path.write_text(json.dumps(record))
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(path)
    path.write_text(json.dumps({"format": "something else"}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.load_record(path)


def test_report_without_built_terms_fails(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"built_scheme": "full_swing"}))
    with pytest.raises(energy_terms.TermError):
        energy_terms.model_terms(path)


def test_record_is_of_the_built_netlist():
    record = energy_terms.load_record()
    assert record["netlist_sha256"] == energy_terms.digest(energy_terms.NETLIST), \
        "the split-supply record is of another netlist: run make energy-terms"


def test_every_term_of_the_model_against_the_split_record():
    """Each term of didcam.size.energy for the array as built, without wiring as the netlist has none,
    within 1.5 times of its block in the recorded split-supply run."""
    record = energy_terms.load_record()
    rows = energy_terms.compare(energy_terms.model_terms(), record)
    outside = [f"{term}: {predicted:.1f} against {simulated:.1f} fJ" for term, predicted, simulated, _, passed in rows
               if not passed]
    assert not outside, "; ".join(outside)


def test_split_record_adds_up_to_the_bench():
    """The blocks of the split run sum to the energy of the one-supply bench, taken from the same
    record's run of benches/energy.sp at tt (a second simulation of the bench figure)."""
    record = energy_terms.load_record()
    for stream, found in record["streams"].items():
        total = sum(found["blocks_fj_per_search"].values())
        assert total == pytest.approx(found["fj_per_search"], rel=1e-9)
        assert total == pytest.approx(record["bench"][stream]["fj_per_search"], rel=0.01)


def test_write_drivers_draw_leakage_alone():
    record = energy_terms.load_record()
    blocks = record["streams"]["random"]["blocks_fj_per_search"]
    assert blocks["write_drivers"] < 0.01 * sum(blocks.values())


def test_budget_without_a_cell_of_the_report_fails():
    from types import SimpleNamespace

    from didcam.size import energy_budget
    spec = SimpleNamespace(name="tcam_16x16", words=16, bits=16, vdd=SimpleNamespace(nom=1.2))
    with pytest.raises(energy_budget.BudgetError, match="no sizes"):
        energy_budget.switched(spec, None, {})

import dataclasses
import math

import pytest

from didcam.size.energy import SCHEMES, TERMS, EnergyError, EnergyInputs, foot_sharing_level, search_energy

FEMTO = 1e-15
TIGHT = 1e-9

# Round inputs for the calculations in the tests, 16 x 16 at 1.2 V
ROUND = EnergyInputs(words=16, bits=16, vdd=1.2, period=2e-9, c_ml=15e-15, c_sl=12e-15, c_foot=15e-15,
                     c_foot_switch=0.5e-15, e_decision=12e-15, c_latch=3e-15, c_clock=80e-15, c_replica=15e-15,
                     r_divider=100e3, k=0.75, i_race=27e-6, t_eval=0.5e-9)

# Inputs chosen so that scheme 1 gives the first-cut budget term by term
BUDGET_FJ = {"match_lines": 324, "search_lines": 276, "comparators": 192, "latches": 64, "clocks": 115,
             "replica": 22, "feet": 0, "vref_divider": 29, "race": 0}
BUDGET = dataclasses.replace(ROUND, c_sl=276e-15 / (16 * 1.44), c_latch=64e-15 / (16 * 1.44),
                             c_clock=115e-15 / 1.44, c_replica=22e-15 / 1.44, period=29e-15 * 100e3 / 1.44)


def femto(terms):
    return {name: value / FEMTO for name, value in terms.items()}


def close(value, expected):
    return value == pytest.approx(expected, rel=TIGHT, abs=1e-24)


# FULL SWING
def test_full_swing_terms():
    terms = femto(search_energy("full_swing", ROUND))
    assert close(terms["match_lines"], 15 * 15 * 1.44)  # 324 fJ
    assert close(terms["search_lines"], 16 * 12 * 1.44)  # 276.48 fJ
    assert close(terms["comparators"], 16 * 12)
    assert close(terms["latches"], 16 * 3 * 1.44)
    assert close(terms["clocks"], 80 * 1.44)
    assert close(terms["replica"], 15 * 1.44)
    assert close(terms["vref_divider"], 1.44 / 100e3 * 2e-9 / FEMTO)  # 28.8 fJ
    assert terms["feet"] == 0
    assert terms["race"] == 0
    assert close(terms["total"], 324 + 276.48 + 192 + 69.12 + 115.2 + 21.6 + 28.8)


def test_full_swing_reproduces_first_cut_budget():
    terms = femto(search_energy("full_swing", BUDGET))
    for name, expected in BUDGET_FJ.items():
        assert close(terms[name], expected), name
    assert close(terms["total"], 1022)
    assert round(terms["per_bit"], 1) == 4.0


def test_full_swing_ignores_stream():
    random = search_energy("full_swing", ROUND, "random")
    complement = search_energy("full_swing", ROUND, "complement")
    assert random == complement


# FOOT SHARING
def test_foot_as_large_as_match_line_halves_match_line_term():
    full = search_energy("full_swing", ROUND)
    shared = femto(search_energy("foot_sharing", ROUND))
    assert close(shared["match_lines"], 15 * 15 * 1.44 / 2)  # 162 fJ
    assert close(shared["match_lines"] * FEMTO, full["match_lines"] / 2)
    assert close(foot_sharing_level(ROUND), 0.6)


def test_small_foot_leaves_match_line_high():
    inputs = dataclasses.replace(ROUND, c_foot=5e-15)
    assert close(foot_sharing_level(inputs), 1.2 * 15 / 20)  # 0.9 V
    terms = femto(search_energy("foot_sharing", inputs))
    assert close(terms["match_lines"], 15 * 15 * 1.2 * 0.3)  # 81 fJ, recharge 0.3 V from VDD


def test_large_foot_pulls_match_line_low():
    inputs = dataclasses.replace(ROUND, c_foot=45e-15)
    assert close(foot_sharing_level(inputs), 1.2 * 15 / 60)  # 0.3 V
    terms = femto(search_energy("foot_sharing", inputs))
    assert close(terms["match_lines"], 15 * 15 * 1.2 * 0.9)  # 243 fJ


def test_foot_sharing_other_terms():
    terms = femto(search_energy("foot_sharing", ROUND))
    assert close(terms["feet"], 16 * 0.5 * 1.44)  # 11.52 fJ
    assert close(terms["search_lines"], 16 * 12 * 1.44)
    assert close(terms["replica"], 15 * 1.44)
    assert terms["race"] == 0
    assert close(terms["total"], 162 + 276.48 + 192 + 69.12 + 115.2 + 21.6 + 11.52 + 28.8)


def test_foot_sharing_near_first_cut_figure():
    terms = femto(search_energy("foot_sharing", BUDGET))
    assert close(terms["total"], 1022 - 162 + 11.52)
    assert round(terms["per_bit"], 1) == 3.4


def test_foot_sharing_ignores_stream():
    assert search_energy("foot_sharing", ROUND, "random") == search_energy("foot_sharing", ROUND, "complement")


def test_foot_sharing_level_without_foot_is_vdd():
    assert foot_sharing_level(dataclasses.replace(ROUND, c_foot=0.0)) == 1.2


# CURRENT RACE
def test_current_race_terms():
    terms = femto(search_energy("current_race", ROUND))
    assert close(terms["match_lines"], 27e-6 * 0.5e-9 * 1.2 / FEMTO)  # 13.5 fC from 1.2 V, 16.2 fJ
    assert close(terms["race"], 15 * 16.2)  # 243 fJ
    assert close(terms["replica"], 16.2)
    assert close(terms["search_lines"], 8 * 12 * 1.44)  # 138.24 fJ
    assert terms["feet"] == 0
    assert close(terms["total"], 16.2 + 138.24 + 192 + 69.12 + 115.2 + 16.2 + 28.8 + 243)


def test_race_search_lines_half_of_full_swing_for_random_keys():
    full = search_energy("full_swing", ROUND)
    race = search_energy("current_race", ROUND, "random")
    assert close(race["search_lines"], full["search_lines"] / 2)


def test_race_search_lines_equal_full_swing_for_complement_stream():
    full = search_energy("full_swing", ROUND)
    race = search_energy("current_race", ROUND, "complement")
    assert close(race["search_lines"], full["search_lines"])
    assert close(race["total"] - search_energy("current_race", ROUND)["total"], 8 * 12 * 1.44 * FEMTO)


def test_race_match_line_takes_source_charge_below_full_line():
    inputs = dataclasses.replace(ROUND, i_race=27e-6)  # 13.5 fC, below 15 fF x 1.2 V = 18 fC
    assert close(search_energy("current_race", inputs)["match_lines"], 13.5e-15 * 1.2)


def test_race_match_line_stops_at_full_line():
    inputs = dataclasses.replace(ROUND, i_race=54e-6)  # 27 fC, above 18 fC
    terms = search_energy("current_race", inputs)
    assert close(terms["match_lines"], 18e-15 * 1.2)
    assert close(terms["race"], 15 * 54e-6 * 1.2 * 0.5e-9)


def test_current_race_with_budget_inputs():
    # 13.5 fC per row brings the matching line to k VDD = 0.9 V at the end of evaluate
    random = femto(search_energy("current_race", BUDGET))
    assert close(random["total"], 16.2 + 138 + 192 + 64 + 115 + 16.2 + 29 + 243)  # 813.4 fJ
    assert round(random["per_bit"], 2) == 3.18
    complement = femto(search_energy("current_race", BUDGET, "complement"))
    assert close(complement["total"], 813.4 + 138)


# SUMS
@pytest.mark.parametrize("scheme", SCHEMES)
def test_per_bit_is_total_over_array(scheme):
    inputs = dataclasses.replace(ROUND, words=8, bits=32)
    terms = search_energy(scheme, inputs)
    assert close(terms["per_bit"], terms["total"] / 256)
    assert close(terms["total"], sum(terms[name] for name in TERMS))
    assert list(terms) == [*TERMS, "total", "per_bit"]


def test_words_and_bits_enter_their_own_terms():
    terms = femto(search_energy("full_swing", dataclasses.replace(ROUND, words=8, bits=32)))
    assert close(terms["match_lines"], 7 * 15 * 1.44)
    assert close(terms["search_lines"], 32 * 12 * 1.44)
    assert close(terms["comparators"], 8 * 12)
    assert close(terms["latches"], 8 * 3 * 1.44)


@pytest.mark.parametrize("scheme", SCHEMES)
def test_single_word_has_no_miss(scheme):
    terms = search_energy(scheme, dataclasses.replace(ROUND, words=1))
    assert terms["race"] == 0
    if scheme != "current_race":
        assert terms["match_lines"] == 0


# REFUSED INPUTS
@pytest.mark.parametrize("k", [0.0, 1.0, -0.1, 1.1])
def test_k_outside_open_interval_refused(k):
    with pytest.raises(EnergyError, match="k = .*: allowed more than 0 and less than 1"):
        dataclasses.replace(ROUND, k=k)


@pytest.mark.parametrize("k", [1e-6, 1 - 1e-6])
def test_k_just_inside_accepted(k):
    assert dataclasses.replace(ROUND, k=k).k == k


@pytest.mark.parametrize("name", ["words", "bits"])
def test_zero_size_refused(name):
    with pytest.raises(EnergyError, match=f"{name} = 0: allowed at least 1"):
        dataclasses.replace(ROUND, **{name: 0})


@pytest.mark.parametrize("value", [16.0, True, "16", None])
def test_size_not_integer_refused(value):
    with pytest.raises(EnergyError, match="words = .*: allowed an integer of at least 1"):
        dataclasses.replace(ROUND, words=value)


@pytest.mark.parametrize("name", ["c_sl", "c_foot", "c_foot_switch", "c_latch", "c_clock", "c_replica",
                                  "e_decision", "i_race", "t_eval"])
def test_negative_value_refused_and_zero_accepted(name):
    with pytest.raises(EnergyError, match=f"{name} = -1e-18: allowed 0 or more"):
        dataclasses.replace(ROUND, **{name: -1e-18})
    assert getattr(dataclasses.replace(ROUND, **{name: 0.0}), name) == 0


@pytest.mark.parametrize("name", ["vdd", "period", "c_ml", "r_divider"])
def test_zero_refused_where_positive_required(name):
    with pytest.raises(EnergyError, match=f"{name} = 0: allowed more than 0"):
        dataclasses.replace(ROUND, **{name: 0.0})


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(EnergyInputs)
                                  if field.name not in ("words", "bits")])
@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-15", None])
def test_garbled_number_refused(name, value):
    with pytest.raises(EnergyError, match=f"{name} = .*: allowed a finite number"):
        dataclasses.replace(ROUND, **{name: value})


def test_evaluate_longer_than_period_refused():
    with pytest.raises(EnergyError, match="t_eval = 2.001e-09: allowed at most the period of 2e-09 s"):
        dataclasses.replace(ROUND, t_eval=2.001e-9)
    assert dataclasses.replace(ROUND, t_eval=2e-9).t_eval == 2e-9


def test_missing_input_refused():
    values = dataclasses.asdict(ROUND)
    del values["c_foot"]
    with pytest.raises(TypeError, match="c_foot"):
        EnergyInputs(**values)


@pytest.mark.parametrize("scheme", ["full-swing", "FULL_SWING", "", None])
def test_unknown_scheme_refused(scheme):
    with pytest.raises(EnergyError, match="scheme .* is unknown, allowed full_swing, foot_sharing, current_race"):
        search_energy(scheme, ROUND)


@pytest.mark.parametrize("scheme", SCHEMES)
@pytest.mark.parametrize("stream", ["worst", "Random", None])
def test_unknown_stream_refused(scheme, stream):
    with pytest.raises(EnergyError, match="stream .* is unknown, allowed random, complement"):
        search_energy(scheme, ROUND, stream)


def test_inputs_not_a_record_refused():
    with pytest.raises(EnergyError, match="inputs must be an EnergyInputs record, not dict"):
        search_energy("full_swing", dataclasses.asdict(ROUND))
    with pytest.raises(EnergyError, match="inputs must be an EnergyInputs record, not dict"):
        foot_sharing_level(dataclasses.asdict(ROUND))

# Trim judgement known answers

import pytest

from lepod.measure import MeasureError
from lepod.trimjudge import PHASES, count_holds, kept_code, kept_from_runs, may_hold


def holding_phases(error, window):
    return sum(count_holds(error, window, index / PHASES) for index in range(PHASES))


def test_exact_division_holds_in_every_phase():
    assert holding_phases(0.0, 32) == PHASES


def test_band_step_offset_holds_in_every_phase():
    # The oscillator sits up to one band step (78 MHz) below 7.5 GHz during the search
    assert holding_phases(-0.0104, 32) == PHASES
    assert holding_phases(0.0104, 32) == PHASES


def test_tenth_off_trips_in_every_phase():
    assert holding_phases(-0.10, 32) == 0
    assert holding_phases(0.10, 32) == 0


def test_silent_code_never_holds():
    assert not may_hold(None)


def test_no_output_is_refused():
    with pytest.raises(MeasureError):
        count_holds(-1.0, 32, 0.0)


@pytest.mark.parametrize("dividing, kept, edge", [
    ([True] * 8, 4, False),
    ([True] * 5 + [False] * 3, 3, True),
    ([False] * 3 + [True] * 5, 4, True),
    ([False, False, True, True, True, True, False, False], 3, False),
    ([True, False, True, True, True, False, True, True], 3, False),
    ([False] * 8, None, False),
])
def test_keep_rule(dividing, kept, edge):
    assert kept_from_runs(dividing) == (kept, edge)


def test_kept_code_needs_eight_codes():
    with pytest.raises(MeasureError):
        kept_code([0.0] * 7)


def test_kept_code_with_no_dividing_code_fails():
    with pytest.raises(MeasureError):
        kept_code([None] * 8)


def test_edge_count_trips_on_an_output_a_few_percent_off():
    for error in (-0.04, -0.032, 0.03, 0.04):
        assert holding_phases(error, 80) == 0


def test_edge_count_holds_a_band_step_off():
    assert holding_phases(-0.0125, 80) == PHASES


def test_short_count_passes_an_output_four_percent_off():
    # The reason for the longer count at the run's inner ends
    assert 0 < holding_phases(-0.04, 32) < PHASES


@pytest.mark.parametrize("errors, kept, dividing", [
    # Slow-cold: the upper codes run unlocked on their own tank, lowest first
    ([0.0, 0.0, 0.0, 0.0, -0.032, -0.044, -0.10, -0.116], 2, [True] * 4 + [False] * 4),
    # The same fault at the run's lower end
    ([None, None, 0.04, 0.0, 0.0, 0.0, None, None], 4, [False] * 3 + [True] * 3 + [False] * 2),
    ([None, None, 0.0, 0.0, 0.0, -0.035, None, None], 3, [False] * 2 + [True] * 3 + [False] * 3),
    ([0.0] * 8, 4, [True] * 8),
    # An oscillator one band step low passes every dividing code
    ([-0.0104] * 5 + [None] * 3, 3, [True] * 5 + [False] * 3),
])
def test_kept_code(errors, kept, dividing):
    assert kept_code(errors) == (kept, dividing)


def test_two_failing_ends_in_turn():
    errors = [0.0, 0.0, 0.0, -0.03, -0.035, None, None, None]
    assert kept_code(errors) == (1, [True] * 3 + [False] * 5)

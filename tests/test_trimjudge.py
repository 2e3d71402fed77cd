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

# ---------------------------------------------------------------------------
# test_search_rules.py  Reference of the search rules on drawn waveforms
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from search_rules import (CLOCK_PS, HALF_PS, Reference, RuleError, Wave)  # noqa: E402

RISES = [1000 + n * CLOCK_PS for n in range(1500)]
SETTLE_START = 10
FIRST_TRIAL = SETTLE_START + 64


def waves():
    return Wave(1), Wave(1)


def draw_trial(reference, lo, hi, start, window_half_clocks, recharge=True):
    """Both comparators fall during the discharge; CMP_LO rises 6 clocks
    later and CMP_HI the given number of half-clocks after it."""
    base = reference.rises[start]
    hi.add(base + 3000, 0)
    lo.add(base + 5000, 0)
    if recharge:
        rise = reference.rises[start + 6] + 7000
        lo.add(rise, 1)
        if window_half_clocks is not None:
            hi.add(rise + window_half_clocks * HALF_PS, 1)


def search_with_windows(windows):
    lo, hi = waves()
    reference = Reference(RISES, lo, hi)
    start = FIRST_TRIAL
    for count, window in zip((6, 5, 4), windows):
        draw_trial(reference, lo, hi, start, window)
        start = reference.trial(count, start).decision + 1
    return reference.search("low", SETTLE_START)


# ---------------------------------------------------------------------------
# Trials
# ---------------------------------------------------------------------------
def test_score_counts_half_clocks():
    lo, hi = waves()
    reference = Reference(RISES, lo, hi)
    draw_trial(reference, lo, hi, FIRST_TRIAL, 40)
    trial = reference.trial(6, FIRST_TRIAL)
    assert trial.score == 40 and not trial.timed_out
    assert trial.release == FIRST_TRIAL + 3


def test_discharge_limit():
    lo, hi = waves()
    reference = Reference(RISES, lo, hi)
    trial = reference.trial(6, FIRST_TRIAL)
    assert trial.timed_out == "discharge" and trial.score == 128
    assert trial.decision == FIRST_TRIAL + 64


def test_recharge_limit():
    lo, hi = waves()
    reference = Reference(RISES, lo, hi)
    draw_trial(reference, lo, hi, FIRST_TRIAL, None, recharge=False)
    trial = reference.trial(6, FIRST_TRIAL)
    assert trial.timed_out == "recharge"
    assert trial.decision == trial.release + 128


def test_window_limit():
    lo, hi = waves()
    reference = Reference(RISES, lo, hi)
    draw_trial(reference, lo, hi, FIRST_TRIAL, None)
    trial = reference.trial(6, FIRST_TRIAL)
    assert trial.timed_out == "window" and trial.score == 128
    assert trial.decision == trial.window + 64


# ---------------------------------------------------------------------------
# Searches
# ---------------------------------------------------------------------------
def test_shortest_score_wins():
    result = search_with_windows((60, 41, 50))
    assert [trial.score for trial in result.trials] == [60, 41, 50]
    assert result.code == 5
    assert result.lock_edge == result.trials[-1].decision + 1


@pytest.mark.parametrize("windows, code", [((50, 50, 60), 6), ((60, 45, 45), 5)])
def test_tie_goes_to_the_larger_count(windows, code):
    assert search_with_windows(windows).code == code


def test_all_worst_locks_the_largest_count():
    lo, hi = waves()
    result = Reference(RISES, lo, hi).search("low", SETTLE_START)
    assert result.timeouts == 3 and result.code == 6


def test_sample_racing_an_edge_is_refused():
    lo, hi = waves()
    lo.add(RISES[FIRST_TRIAL + 1], 0)
    with pytest.raises(RuleError):
        Reference(RISES, lo, hi).trial(6, FIRST_TRIAL)

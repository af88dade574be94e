# ---------------------------------------------------------------------------
# test_model.py  Equations, search and bad input of the behavioural model
# ---------------------------------------------------------------------------
import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bayrex import model  # noqa: E402
from bayrex.model import ModelError  # noqa: E402

STAGES = dict(v_th_v=0.05, v_ov_v=0.08, alpha=0.5, g_loss_s=3e-4, c_in_f=0.75e-12,
              match_h=41e-9, match_ohm=7.728)
FIGURES = {
    "low": STAGES,
    "high": dict(STAGES, v_th_v=0.1, v_ov_v=0.02, g_loss_s=6e-4, c_in_f=0.6e-12, match_h=46e-9,
                 match_ohm=8.67),
    "discharge_ohm": {"low": 54e3, "high": 800.0},
    "comparator": {"delay_s": 170e-9, "offset_v": 0.01, "jitter_s": 8e-9},
}


@pytest.fixture
def fit():
    return model.Fit("tt", copy.deepcopy(FIGURES))


# ---------------------------------------------------------------- source and match
def test_source_amplitude_at_zero_and_minus_twenty_dbm():
    assert model.source_amplitude(0) == pytest.approx(math.sqrt(0.4))
    assert model.source_amplitude(-20) == pytest.approx(math.sqrt(0.4) / 10)


def test_matched_resistor_takes_half_the_source():
    assert model.pin_amplitude(0, 0.0, 0.0, 50.0, 0.0) == pytest.approx(math.sqrt(0.4) / 2)


def test_resonant_match_lifts_the_pin():
    # 41 nH resonates 0.766 pF at 900 MHz, so a high R_in sees a voltage gain
    r_in, c_in = 5e3, 1 / ((2 * math.pi * model.F_RF) ** 2 * 41e-9)
    lifted = model.pin_amplitude(-10, 41e-9, 7.728, r_in, c_in)
    assert lifted > 3 * model.source_amplitude(-10)
    assert model.pin_amplitude(-10, 41e-9, 7.728, r_in, 2 * c_in) < lifted / 2


# ---------------------------------------------------------------- stage law
def test_overdrive_scales_with_two_fifths_of_current_and_one_fifth_of_amplitude():
    assert model.overdrive(0.1, 1e-6, 0.5) == pytest.approx(0.1)
    assert model.overdrive(0.1, 32e-6, 0.5) == pytest.approx(0.4)
    assert model.overdrive(0.1, 1e-6, 16.0) == pytest.approx(0.2)
    assert model.overdrive(0.1, 0.0, 0.5) == 0.0


def test_output_follows_n_times_boost():
    # 4 x (0.5 - 0.05) - 4^1.6 x 0.1 x 2^0.4
    expected = 4 * 0.45 - 4 ** 1.6 * 0.1 * 2 ** 0.4
    assert model.output_voltage(4, 0.5, 0.05, 0.1, 2e-6) == pytest.approx(expected)
    assert model.output_voltage(6, 0.5, 0.05, 0.1, 0.0) == pytest.approx(2.7)


def test_stage_fit_recovers_its_figures_in_both_orders():
    points = [(v_rf, current, v_a) for current, v_a in ((12e-6, 0.55), (5e-6, 0.58))
              for v_rf in [model.output_voltage(4, v_a, 0.05, 0.07, current)]]
    for ordered in (points, points[::-1]):
        v_th, v_ov = model.fit_stage(4, ordered)
        assert v_th == pytest.approx(0.05)
        assert v_ov == pytest.approx(0.07)


def test_stage_fit_keeps_v_th_at_zero_and_fits_v_ov_to_both_points():
    points = [(v_rf, current, v_a) for current, v_a in ((12e-6, 0.55), (5e-6, 0.58))
              for v_rf in [model.output_voltage(4, v_a, -0.05, 0.07, current)]]
    v_th, v_ov = model.fit_stage(4, points)
    assert v_th == 0.0
    errors = [v_rf - model.output_voltage(4, v_a, 0.0, v_ov, current) for v_rf, current, v_a in points]
    # least squares: the residuals are orthogonal to the overdrive column
    weights = [4 ** 1.6 * model.overdrive(1.0, current, v_a) for _, current, v_a in points]
    assert sum(e * w for e, w in zip(errors, weights)) == pytest.approx(0.0, abs=1e-12)
    assert 0.04 < v_ov < 0.07


def test_stage_fit_rejects_current_rising_with_voltage():
    with pytest.raises(ModelError, match="not positive"):
        model.fit_stage(4, [(0.6, 5e-6, 0.55), (1.0, 12e-6, 0.55)])


def test_stage_fit_rejects_a_negative_current_and_one_point():
    with pytest.raises(ModelError, match="held current"):
        model.fit_stage(4, [(0.6, 5e-6, 0.55), (1.2, -1e-7, 0.55)])
    with pytest.raises(ModelError, match="two held points"):
        model.fit_stage(4, [(0.6, 5e-6, 0.55)])


def test_input_fit_recovers_its_figures():
    points = [(current, v_a, 1 / (2 * 0.4 * 4 * current / v_a + 4e-4)) for current, v_a in
              ((12e-6, 0.55), (5e-6, 0.58))]
    assert model.fit_input(4, points) == pytest.approx((0.4, 4e-4))
    assert model.fit_input(4, points[::-1]) == pytest.approx((0.4, 4e-4))


# ---------------------------------------------------------------- loaded array
def test_loaded_point_satisfies_every_equation(fit):
    stages = fit.stages["low"]
    v_rf, current, v_a = stages.loaded(4, -10, 200e3)
    assert current == pytest.approx(v_rf / 200e3)
    assert v_rf == pytest.approx(model.output_voltage(4, v_a, 0.05, 0.08, current), abs=1e-9)
    r_in = model.input_resistance(4, v_a, current, 0.5, 3e-4)
    assert v_a == pytest.approx(model.pin_amplitude(-10, 41e-9, 7.728, r_in, 0.75e-12), rel=1e-6)


def test_pce_rises_with_power_and_the_sweep_covers_every_count(fit):
    sweep = fit.sweep("low", 200e3)
    assert sorted(sweep) == [4, 5, 6]
    for values in sweep.values():
        assert len(values) == len(model.SWEEP_DBM)
        assert values[-1] > values[0]
        assert all(0 <= value < 1 for value in values)


def test_charging_source_passes_through_the_window(fit):
    v_open, r_out = fit.charging("low", 4, -15)
    for level in model.WINDOW_V["low"]:
        current = fit.stages["low"].held(4, -15, level)
        assert current > 0
        assert current == pytest.approx((v_open - level) / r_out)


def test_count_that_cannot_lift_its_output_has_no_source():
    weak = copy.deepcopy(FIGURES)
    weak["low"]["v_th_v"] = 1.0
    assert model.Fit("tt", weak).charging("low", 4, -20) == (0.0, math.inf)


# ---------------------------------------------------------------- search
def test_charge_time_of_a_known_source():
    # 2 V through 100 kohm into 200 kohm and 22 pF: 1.333 V final, tau 1.467 us
    time = model.charge_time(2.0, 100e3, 200e3, 22e-12, 0.5, 1.0)
    tau = 22e-12 * 100e3 * 200e3 / 300e3
    assert time == pytest.approx(tau * math.log((4 / 3 - 0.5) / (4 / 3 - 1.0)))
    assert model.charge_time(2.0, 100e3, 200e3, 22e-12, 0.5, 1.4) == math.inf


def test_scores_are_whole_half_clocks_and_cap_at_worst(fit):
    low, high = model.WINDOW_V["low"]
    # 1 ohm source into 1 uF: tau 1 us, so 10.3 half clocks need this final voltage
    ratio = math.exp(10.3 * model.HALF_CLOCK_S / 1e-6)
    v_final = (ratio * high - low) / (ratio - 1)
    v_open = v_final * (200e3 + 1.0) / 200e3
    dead = (0.0, math.inf)
    scores = fit.scores("low", {6: dead, 5: (v_open, 1.0), 4: (1.01 * high, 1.0)}, 200e3, 1e-6)
    assert scores[5] == 11
    assert scores[6] == model.WORST_SCORE
    assert scores[4] == model.WORST_SCORE
    late = fit.scores("low", {6: dead, 5: (v_open, 1.0), 4: dead}, 200e3, 1e-6, phase=0.5)
    assert late[5] == 10


def test_tie_goes_to_the_larger_count():
    assert model.pick("low", {6: 40, 5: 40, 4: 41}) == 6
    assert model.pick("high", {3: 90, 2: 30, 1: 30}) == 2
    assert model.pick("high", {3: 128, 2: 128, 1: 128}) == 3


def test_wrong_lock_odds_repeat_with_the_seed_and_vanish_without_spread(fit):
    first = fit.wrong_lock_odds("low", -15, 200e3, 22e-12, draws=200, seed=3)
    assert fit.wrong_lock_odds("low", -15, 200e3, 22e-12, draws=200, seed=3) == first
    assert 0 <= first <= 1
    quiet = copy.deepcopy(FIGURES)
    quiet["comparator"].update(offset_v=1e-12, jitter_s=1e-15)
    quiet_fit = model.Fit("tt", quiet)
    picked = quiet_fit.picked_count("low", -15, 200e3, 22e-12)
    pce = {count: quiet_fit.pce("low", count, -15, 200e3) for count in (4, 5, 6)}
    expected = 1.0 if pce[picked] < 0.9 * max(pce.values()) else 0.0
    assert quiet_fit.wrong_lock_odds("low", -15, 200e3, 22e-12, draws=50) == expected


# ---------------------------------------------------------------- bad input
def test_unknown_range_and_counts_outside_the_range(fit):
    with pytest.raises(ModelError, match="unknown range"):
        fit.charging("mid", 4, -15)
    with pytest.raises(ModelError, match="not in the low range"):
        fit.charging("low", 3, -15)
    with pytest.raises(ModelError, match="not in the high range"):
        fit.charging("high", 4, 0)
    with pytest.raises(ModelError, match="not in the low range"):
        fit.charging("low", 4.0, -15)
    with pytest.raises(ModelError, match="unknown range"):
        fit.discharge_ohm("both")


def test_bad_power_and_load(fit):
    with pytest.raises(ModelError, match="power"):
        fit.charging("low", 4, float("nan"))
    with pytest.raises(ModelError, match="load"):
        fit.pce("low", 4, -10, -200e3)
    with pytest.raises(ModelError, match="storage"):
        fit.wrong_lock_odds("low", -15, 200e3, 0.0, draws=1)


def test_missing_or_bad_figures():
    lacking = copy.deepcopy(FIGURES)
    del lacking["low"]["v_ov_v"]
    with pytest.raises(ModelError, match="lacks v_ov_v"):
        model.Fit("tt", lacking)
    no_comparator = copy.deepcopy(FIGURES)
    del no_comparator["comparator"]
    with pytest.raises(ModelError, match="lacks comparator"):
        model.Fit("tt", no_comparator)
    negative = copy.deepcopy(FIGURES)
    negative["comparator"]["jitter_s"] = -1e-9
    with pytest.raises(ModelError, match="jitter"):
        model.Fit("tt", negative)


def test_unknown_corner_missing_file_and_garbled_file(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"about": "test", "corners": {"tt": FIGURES}}))
    assert model.load_fit("tt", path).corner == "tt"
    with pytest.raises(ModelError, match="no model fit for corner 'sf_hot'"):
        model.load_fit("sf_hot", path)
    with pytest.raises(ModelError, match="no model fit at"):
        model.load_fit("tt", tmp_path / "absent.json")
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(ModelError, match="not valid JSON"):
        model.load_fit("tt", path)
    path.write_text('{"about": "no corners"}')
    with pytest.raises(ModelError, match="holds no corners"):
        model.load_fit("tt", path)


# ---------------------------------------------------------------- committed fit
@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_committed_fit_reads_at_every_corner(corner):
    fit = model.load_fit(corner)
    assert fit.corner == corner
    assert fit.comparator_delay_s > 0 and fit.comparator_offset_v > 0 and fit.comparator_jitter_s > 0
    for name, counts in model.COUNTS.items():
        assert fit.discharge_ohm(name) > 0
        for count in counts:
            v_open, r_out = fit.charging(name, count, -15 if name == "low" else 0)
            assert v_open >= 0 and r_out > 0

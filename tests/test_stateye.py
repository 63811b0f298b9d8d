"""Statistical eye and timing budget tests"""

import numpy as np
import pytest

import stateye
import timing_budget

UI = 125.0


def ramp(start, edge, swing, points=1024):
    tau = np.arange(points, dtype=float)
    return swing * np.clip((tau - start) / edge, 0.0, 1.0)


def synthetic(rise_start=50.0, fall_start=50.0, edge=40.0, swing=0.7, crosstalk_mv=0.0, jitter=1.0):
    tau = np.arange(1024, dtype=float)
    bump = 1e-3 * crosstalk_mv * np.exp(-((tau - 90.0) / 15.0) ** 2)
    index = np.arange(128, dtype=float)
    return {
        "V_LOW_V": 0.0, "V_HIGH_V": swing, "SAMPLER_APERTURE_PS": 0.0,
        "STEP_RISE_V": ramp(rise_start, edge, swing), "STEP_FALL_V": -ramp(fall_start, edge, swing),
        "XTALK_RISE_V": bump, "XTALK_FALL_V": -bump,
        "QUICK_RISE_V": ramp(rise_start, edge, swing), "QUICK_FALL_V": -ramp(fall_start, edge, swing),
        "SAMPLER_OFFSET_MV": 0.0, "SAMPLER_HYSTERESIS_MV": 0.0, "RANDOM_JITTER_PS": jitter,
        "RISE_CURRENT_A": np.zeros(620), "PDN_BUMP_OHM": 0.03, "PDN_BUMP_H": 40e-12,
        "PDN_DAMP_OHM": 0.5, "PDN_DECAP_F": 200e-12,
        "VREF_V": swing * (0.2 + 0.6 * np.arange(64) / 64),
        "DELAY_RISE_PS": 100.0 + 2.0 * index, "DELAY_FALL_PS": 100.0 + 2.0 * index,
        "DELAY_PS_PER_MV": np.zeros(128), "DELAY_PS_PER_C": np.zeros(128), "CORNER": "ss",
    }


def test_q_of_known_ratios():
    assert stateye.q_of(1e-12) == pytest.approx(7.034, abs=0.002)
    assert stateye.q_of(0.158655) == pytest.approx(1.0, abs=0.001)


def test_opening_picks_the_widest_run():
    taus = np.arange(0.0, 100.0, stateye.STEP_PS)
    errors = np.ones(taus.size)
    errors[(taus >= 10) & (taus < 20)] = 0.0
    errors[(taus >= 50) & (taus < 80)] = 0.0
    width, centre = stateye.opening(taus, errors, 0.5)
    assert width == pytest.approx(30.0)
    assert centre == pytest.approx(64.875)
    errors = errors[::-1]
    width, centre = stateye.opening(taus, errors, 0.5)
    assert width == pytest.approx(30.0)


def test_opening_cut_by_the_span_fails():
    taus = np.arange(0.0, 100.0, stateye.STEP_PS)
    errors = np.ones(taus.size)
    errors[taus >= 60] = 0.0
    with pytest.raises(ValueError, match="end of its time span"):
        stateye.opening(taus, errors, 0.5)
    with pytest.raises(ValueError, match="end of its time span"):
        stateye.opening(taus, errors[::-1], 0.5)

    # A narrower run at the end beside a whole wider run is no fault
    errors[(taus >= 10) & (taus < 55)] = 0.0
    width, _ = stateye.opening(taus, errors, 0.5)
    assert width == pytest.approx(45.0)


def test_eye_centre_of_a_clean_ramp():
    centre, width = stateye.eye_centre(synthetic())
    # the mid-swing crossing is 20 ps into the 40 ps ramp that starts 50 ps after launch
    assert centre == pytest.approx(70.0 + UI / 2, abs=0.5)
    assert width == pytest.approx(UI, abs=0.5)


def test_eye_centre_follows_a_later_edge():
    early, _ = stateye.eye_centre(synthetic(rise_start=50.0, fall_start=50.0))
    late, _ = stateye.eye_centre(synthetic(rise_start=80.0, fall_start=80.0))
    assert late - early == pytest.approx(30.0, abs=0.5)


def test_margin_shrinks_by_the_jitter_tails():
    clean = stateye.margin(synthetic(jitter=1.0), 32, 10)
    wide = stateye.margin(synthetic(jitter=2.0), 32, 10)
    q = stateye.q_of(stateye.BER)
    assert clean["width_ps"] == pytest.approx(UI - 2 * q * 1.0, abs=1.0)
    assert clean["width_ps"] - wide["width_ps"] == pytest.approx(2 * q * 1.0, abs=1.0)


def test_margin_counts_the_strobe_mismatch_either_way():
    params = synthetic()
    params["DELAY_FALL_PS"] = params["DELAY_RISE_PS"] + 6.0
    late = stateye.margin(params, 32, 10)
    params["DELAY_FALL_PS"] = params["DELAY_RISE_PS"] - 6.0
    early = stateye.margin(params, 32, 10)
    base = stateye.margin(synthetic(), 32, 10)
    assert base["width_ps"] - late["width_ps"] == pytest.approx(6.0, abs=0.6)
    assert late["width_ps"] == pytest.approx(early["width_ps"], abs=0.3)


def test_margin_closes_with_the_threshold_outside_the_eye():
    params = synthetic(swing=0.7)
    params["VREF_V"] = np.full(64, 0.9)
    assert stateye.margin(params, 32, 10)["width_ps"] == 0.0


def test_crosstalk_narrows_the_clean_eye():
    _, clean = stateye.eye_centre(synthetic())
    _, noisy = stateye.eye_centre(synthetic(crosstalk_mv=60.0))
    assert noisy < clean - 2.0


def test_budget_skew_and_jitter_terms():
    params = synthetic(rise_start=50.0, fall_start=53.0)
    terms = {name: value for name, value, _ in timing_budget.budget(params, 10)}
    assert terms["rise and fall skew"] == pytest.approx(3.0, abs=0.1)
    assert terms["random jitter at 1e-12"] == pytest.approx(2 * 7.034, abs=0.01)
    params = synthetic(rise_start=53.0, fall_start=50.0)
    terms = {name: value for name, value, _ in timing_budget.budget(params, 10)}
    assert terms["rise and fall skew"] == pytest.approx(3.0, abs=0.1)
    assert terms["ISI"] == pytest.approx(0.0, abs=0.5)


def test_budget_phase_skew_from_the_mismatch_run(monkeypatch):
    monkeypatch.setattr(timing_budget, "PHASE_SKEW_PS", {"ss": 7.5, "ff": 4.0})
    params = synthetic()
    params["DELAY_FALL_PS"] = params["DELAY_RISE_PS"] + np.linspace(0.0, 12.7, 128)
    terms = {name: value for name, value, _ in timing_budget.budget(params, 100)}
    assert terms["strobe phase skew"] == pytest.approx(7.5)
    params["CORNER"] = "ff"
    terms = {name: value for name, value, _ in timing_budget.budget(params, 100)}
    assert terms["strobe phase skew"] == pytest.approx(4.0)
    monkeypatch.setattr(timing_budget, "PHASE_SKEW_PS", {"ss": 3.0, "ff": 9.0})
    params["CORNER"] = "tt"
    terms = {name: value for name, value, _ in timing_budget.budget(params, 100)}
    assert terms["strobe phase skew"] == pytest.approx(9.0)


def test_budget_refuses_an_unknown_corner():
    params = synthetic()
    params["CORNER"] = "sf"
    with pytest.raises(ValueError):
        timing_budget.budget(params, 10)


def test_quick_responses_follow_an_edge_of_the_other_sign():
    bits = np.array([[0, 0, 1, 1], [0, 1, 0, 0], [1, 0, 0, 0]], dtype=np.int8)
    taus = np.array([3.5 * UI])
    plain = ramp(0.0, 1.0, 1.0)
    quick = ramp(0.0, 1.0, 2.0)
    levels = stateye.edge_levels(bits, taus, plain, -plain, 0.0, 1.0, quick, -quick)
    # one rise two UI before; a rise then a quick fall; a settled one then a plain fall
    assert levels[:, 0] == pytest.approx([1.0, 1.0 - 2.0, 0.0])


def test_slow_quick_edges_narrow_the_eye():
    params = synthetic()
    _, plain = stateye.eye_centre(params)
    params["QUICK_RISE_V"] = ramp(70.0, 40.0, 0.7)
    params["QUICK_FALL_V"] = -ramp(70.0, 40.0, 0.7)
    _, slow = stateye.eye_centre(params)
    assert slow == pytest.approx(plain - 20.0, abs=1.0)


def test_bathtub_tails_follow_the_random_jitter():
    # with 0.5 of the patterns wrong before the 70 ps crossing, the tail is 0.5 Q(x / sigma)
    narrow = stateye.bathtub(synthetic(jitter=1.0), 32, 10)
    wide = stateye.bathtub(synthetic(jitter=2.0), 32, 10)
    taus = narrow["taus"]
    at = int(np.argmin(np.abs(taus - 75.0)))
    assert narrow["errors"][int(np.argmin(np.abs(taus - 69.0)))] == pytest.approx(0.5, abs=1e-9)
    assert narrow["errors"][at] == 0.0
    assert narrow["total"][at] == pytest.approx(0.5 * 2.867e-7, rel=0.2)
    assert wide["total"][at] == pytest.approx(0.5 * 6.21e-3, rel=0.1)
    assert narrow["total"][int(np.argmin(np.abs(taus - 132.5)))] < 1e-15


def test_bathtub_opening_is_the_margin():
    params = synthetic()
    params["DELAY_FALL_PS"] = params["DELAY_RISE_PS"] + 6.0
    scan = stateye.bathtub(params, 32, 10)
    width, centre = stateye.opening(scan["taus"], scan["total"], stateye.BER)
    result = stateye.margin(params, 32, 10)
    assert width == result["width_ps"]
    assert centre == result["centre_ps"]
    assert scan["mismatch_ps"] == pytest.approx(6.0)


def test_bathtub_needs_the_ladder():
    params = synthetic()
    del params["VREF_V"]
    with pytest.raises(KeyError):
        stateye.bathtub(params, 32, 10)


def test_bathtub_takes_levels_from_a_sweep():
    params = synthetic(crosstalk_mv=20.0)
    levels = stateye.victim_and_crosstalk(params, np.arange(0.0, 2 * UI, stateye.STEP_PS))
    fresh = stateye.bathtub(params, 30, 10)
    reused = stateye.bathtub(params, 30, 10, levels)
    assert np.array_equal(fresh["total"], reused["total"])


def test_sampling_time_wraps_to_the_nearest_eye():
    params = synthetic()
    params.update(STROBE_FAR_PS=90.0, SAMPLER_DELAY_PS=6.0, EYE_CENTRE_PS=150.0)
    params["DELAY_FALL_PS"] = params["DELAY_RISE_PS"] + 4.0
    # 90 + 6 + 120 + 2 = 218 ps, 68 ps after the centre, so one UI earlier
    assert stateye.sampling_time(params, 10) == pytest.approx(218.0 - UI)
    params["STROBE_FAR_PS"] = 0.0
    # 128 ps lies 22 ps before the centre, and stays
    assert stateye.sampling_time(params, 10) == pytest.approx(128.0)
    params["EYE_CENTRE_PS"] = 260.0
    assert stateye.sampling_time(params, 10) == pytest.approx(128.0 + UI)
    del params["SAMPLER_DELAY_PS"]
    with pytest.raises(KeyError):
        stateye.sampling_time(params, 10)

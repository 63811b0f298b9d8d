"""VDDQ bounce measurement tests"""

import numpy as np
import pytest

import measure
import pdn

UI = pdn.UI
S = pdn.SAMPLES


def dip(length=6 * S):
    # A made-up edge response: 3 mV down over the first UI, 1 mV up in the second, then zero
    response = np.zeros(length)
    response[:S] = -3e-3 * np.sin(np.pi * np.arange(S) / S)
    response[S:2 * S] = 1e-3 * np.sin(np.pi * np.arange(S) / S)
    return response


def trace(function, stop):
    t = np.arange(0.0, stop, pdn.STEP)
    return t, function(t)


# Patterns

def test_byte_bits_round_trip_lsb_first():
    byte = pdn.byte_bits([0x01, 0x80, 0x0F])
    assert byte[0].tolist() == [1, 0, 0, 0, 0, 0, 0, 0]
    assert byte[1].tolist() == [0, 0, 0, 0, 0, 0, 0, 1]
    assert pdn.byte_values(byte) == [0x01, 0x80, 0x0F]


@pytest.mark.parametrize("values", [[], [256], [-1], [1.5], [True]])
def test_byte_bits_bad_values_fail(values):
    with pytest.raises(ValueError):
        pdn.byte_bits(values)


def test_prbs_byte_lanes_are_shifted_prbs7():
    byte = pdn.prbs_byte(300)
    stream = measure.prbs7(300 + 7 * 17)
    for line in range(8):
        assert np.array_equal(byte[:, line], stream[17 * line:17 * line + 300])
    assert np.array_equal(byte[:127], byte[127:254])


# Rising edges

def test_rising_counts_ignore_falling_edges():
    lanes = np.array([[1, 0], [1, 1], [0, 1], [0, 0], [1, 1]])
    assert pdn.rising_counts(lanes).tolist() == [1, 1, 0, 0, 2]


def test_whole_byte_flip_is_one_dbi_edge_with_dbi_on():
    byte = pdn.byte_bits([0x00, 0xFF, 0x00, 0xFF])
    assert pdn.rising_counts(pdn.sent_lanes(byte, True)).tolist() == [0, 1, 0, 1]
    assert pdn.rising_counts(pdn.sent_lanes(byte, False)).tolist() == [0, 8, 0, 8]


def test_four_and_four_bytes_rise_four_lines_twice():
    byte = pdn.tile(pdn.FOUR_4UI, 8)
    on = pdn.sent_lanes(byte, True)
    assert np.array_equal(on, pdn.sent_lanes(byte, False))
    assert pdn.rising_counts(on).tolist() == [0, 4, 4, 0, 0, 4, 4, 0]


@pytest.mark.parametrize("lanes", [np.array([0, 1, 1]), np.array([[0, 2]]), np.zeros((0, 9))])
def test_rising_counts_bad_input_fails(lanes):
    with pytest.raises(ValueError):
        pdn.rising_counts(lanes)


# Superposition

def test_superpose_shifts_and_scales_the_response():
    response = dip()
    wave = pdn.superpose([0, 2, 0, 1], response)
    expected = np.zeros(4 * S + response.size)
    expected[S:S + response.size] += 2 * response
    expected[3 * S:3 * S + response.size] += response
    assert np.allclose(wave, expected)


def test_superposed_peak_to_peak_known_answer():
    # Two edges one UI apart: the first dip is the low, the second rebound the high
    wave = pdn.superpose([1, 1], dip())
    assert wave.min() == pytest.approx(-3e-3, rel=1e-3)
    assert pdn.window_peak_to_peak(wave, 0, 6) == pytest.approx(4e-3, rel=1e-3)
    assert pdn.window_peak_to_peak(pdn.superpose([8], dip()), 0, 4) == pytest.approx(8 * 4e-3, rel=1e-3)


def test_window_peak_to_peak_of_sine():
    wave = 5e-3 * np.sin(2 * np.pi * np.arange(10 * S) / (2 * S))
    assert pdn.window_peak_to_peak(wave, 2, 6) == pytest.approx(10e-3, rel=1e-3)


@pytest.mark.parametrize("counts,response", [([], dip()), ([1, -1], dip()), ([1, np.nan], dip()),
                                             ([1], dip()[:10]), ([1], np.full(2 * S, np.inf))])
def test_superpose_bad_input_fails(counts, response):
    with pytest.raises(ValueError):
        pdn.superpose(counts, response)


@pytest.mark.parametrize("first,last", [(3, 3), (-1, 2), (0, 100)])
def test_window_outside_wave_fails(first, last):
    with pytest.raises(ValueError):
        pdn.window_peak_to_peak(np.zeros(10 * S), first, last)


def test_estimate_four_and_four_above_whole_byte_with_dbi_on():
    response = dip()
    four = pdn.estimate(pdn.tile(pdn.FOUR_4UI, 8), True, response, 0, 12)
    flip = pdn.estimate(pdn.tile(pdn.WHOLE_BYTE, 8), True, response, 0, 12)
    raw = pdn.estimate(pdn.tile(pdn.WHOLE_BYTE, 8), False, response, 0, 12)
    assert flip < four < raw


# Search

def test_search_finds_a_known_worst():
    # Score rewards ones in the low nibble and zeros in the high nibble of every UI
    target = pdn.byte_bits([0x0F] * 4)
    best, value = pdn.search_worst(lambda trial: float(np.sum(trial == target)), 4, 3, 2, 400)
    assert value == 32
    assert np.array_equal(best, target)


def test_search_repeats_with_its_seed():
    def score(trial):
        return pdn.estimate(trial, True, dip(), 0, 8)
    first = pdn.search_worst(score, 4, 11, 2, 100)
    second = pdn.search_worst(score, 4, 11, 2, 100)
    assert np.array_equal(first[0], second[0]) and first[1] == second[1]


def test_search_keeps_the_better_start_in_either_order():
    low, high = pdn.byte_bits([0x00] * 4), pdn.byte_bits([0x0F] * 4)
    def score(trial):
        return float(trial.sum())
    for starts in ([low, high], [high, low]):
        best, value = pdn.search_worst(score, 4, 1, 0, 0, starts)
        assert value == 16 and np.array_equal(best, high)


@pytest.mark.parametrize("length,restarts,starts", [(0, 1, ()), (4, 0, ()), (4, 0, [np.zeros((3, 8))])])
def test_search_bad_setup_fails(length, restarts, starts):
    with pytest.raises(ValueError):
        pdn.search_worst(lambda trial: 0.0, length, 1, restarts, 10, starts)


# Die node on transistors

def test_bounce_per_window_and_worst_in_both_orders():
    t, v = trace(lambda t: 0.7 + 2e-3 * np.sin(2e9 * np.pi * t) + 4e-3 * np.sin(2e9 * np.pi * t) * (t > 5e-9),
                 10e-9)
    figures = pdn.bounce(t, v, {"small": (1e-9, 4e-9), "large": (6e-9, 9e-9)})
    assert figures["small"] == pytest.approx(4e-3, rel=1e-3)
    assert figures["large"] == pytest.approx(12e-3, rel=1e-3)
    assert pdn.worst({"small": figures["small"], "large": figures["large"]})[0] == "large"
    assert pdn.worst({"large": figures["large"], "small": figures["small"]})[0] == "large"


@pytest.mark.parametrize("figures", [{}, {"a": np.nan}, {"a": 1e-3, "b": -1e-3}])
def test_worst_bad_input_fails(figures):
    with pytest.raises(ValueError):
        pdn.worst(figures)


def test_bounce_bad_trace_fails():
    t = np.arange(0.0, 2e-9, 1e-12)
    v = np.full_like(t, 0.7)
    v[100] = np.nan
    with pytest.raises(ValueError):
        pdn.bounce(t, v, {"a": (0.5e-9, 1.5e-9)})
    with pytest.raises(ValueError):
        pdn.bounce(t, np.full_like(t, 0.7), {"a": (1.5e-9, 3e-9)})
    with pytest.raises(ValueError):
        pdn.bounce(t, np.full_like(t, 0.7), {})


def test_settle_spread_sees_a_decay_but_not_a_ripple():
    tau = 300e-12
    ripple = trace(lambda t: 0.7 + 3e-3 * np.sin(2 * np.pi * t / UI), 3e-9)
    decay = trace(lambda t: 0.7 + 20e-3 * np.exp(-t / tau), 3e-9)

    def mean(start):
        return 20e-3 * tau / UI * (np.exp(-start / tau) - np.exp(-(start + UI) / tau))
    assert pdn.settle_spread(*ripple, 1e-9, 4) < 1e-5
    assert pdn.settle_spread(*decay, 1e-9, 4) == pytest.approx(mean(1e-9) - mean(1e-9 + 3 * UI), rel=0.02)


def test_edge_response_known_dip():
    edge = 2e-9
    response = dip(8 * S)
    t, v = trace(lambda t: 0.7 + np.interp(t - edge, pdn.STEP * np.arange(response.size), response,
                                           left=0.0, right=0.0), 4e-9)
    found = pdn.edge_response(t, v, edge, 8 * S)
    assert np.allclose(found, response, atol=1e-9)


@pytest.mark.parametrize("case", ["early", "rising", "ringing", "short"])
def test_edge_response_bad_trace_fails(case):
    edge = 2e-9
    response = {"early": dip(8 * S), "rising": -dip(8 * S), "ringing": np.full(8 * S, -1e-3),
                "short": dip(8 * S)}[case]
    start = edge - 50e-12 if case == "early" else edge
    stop = 2.5e-9 if case == "short" else 4e-9
    t, v = trace(lambda t: 0.7 + np.interp(t - start, pdn.STEP * np.arange(response.size), response,
                                           left=0.0, right=response[-1]), stop)
    with pytest.raises(ValueError):
        pdn.edge_response(t, v, edge, 8 * S)


# Packing

def segment(name, byte, first, last, response):
    sent = pdn.sent_lanes(byte, False)
    return {"name": name, "sent": sent, "first_ui": first, "last_ui": last,
            "estimate": pdn.estimate(byte, False, response, first, last)}


def test_pack_places_each_distinct_sequence_once():
    response = dip()
    four = segment("four", pdn.tile(pdn.FOUR_4UI, 8), 0, 12, response)
    flip = segment("flip", pdn.tile(pdn.WHOLE_BYTE, 8), 0, 12, response)
    stream, placed, error = pdn.pack([four, flip, dict(four, name="again")], response)
    assert placed == [pdn.SETTLE_UI, pdn.SETTLE_UI + 8 + pdn.GAP_UI, pdn.SETTLE_UI]
    assert stream.shape == (pdn.SETTLE_UI + 2 * (8 + pdn.GAP_UI), pdn.LANES)
    assert np.array_equal(stream[placed[1]:placed[1] + 8], flip["sent"])
    assert not stream[:pdn.SETTLE_UI].any() and not stream[placed[1] - pdn.GAP_UI:placed[1]].any()
    assert error < 1e-9


def test_pack_fails_when_a_gap_is_too_short():
    # A response that holds for 14 UI carries one sequence into the next window
    response = -1e-3 * np.ones(14 * S)
    four = segment("four", pdn.tile(pdn.FOUR_4UI, 8), 0, 12, response)
    flip = segment("flip", pdn.tile(pdn.WHOLE_BYTE, 8), 0, 12, response)
    with pytest.raises(pdn.BenchError):
        pdn.pack([four, flip], response)


# Encoder

def test_rtl_encoder_matches_reference(tmp_path):
    encoder = pdn.build_encoder(tmp_path)
    byte = np.vstack([pdn.prbs_byte(40), pdn.tile(pdn.WHOLE_BYTE, 8)])
    assert np.array_equal(pdn.encode_checked(encoder, byte, "mixed"), pdn.sent_lanes(byte, True))


def test_rtl_encoder_difference_fails(tmp_path, monkeypatch):
    byte = pdn.tile(pdn.WHOLE_BYTE, 8)
    wrong = pdn.sent_lanes(byte, True)
    wrong[5, 8] ^= 1
    monkeypatch.setattr(pdn, "rtl_encode", lambda encoder, byte, name: wrong)
    with pytest.raises(pdn.BenchError, match="UI 5"):
        pdn.encode_checked(None, byte, "flip")


def test_rtl_encoder_garbled_output_fails(tmp_path, monkeypatch):
    encoder = pdn.build_encoder(tmp_path)
    monkeypatch.setattr(pdn.subprocess, "run", lambda *args, **kwargs: type(
        "Result", (), {"returncode": 0, "stdout": "1 words encoded", "stderr": ""})())
    (tmp_path / "encoder" / "short_out.hex").write_text("zz 0000\n")
    with pytest.raises(pdn.BenchError, match="garbled"):
        pdn.rtl_encode(encoder, pdn.tile(pdn.FOUR_4UI, 4), "short")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(pdn.shutil, "which", lambda name: None)
    with pytest.raises(pdn.BenchError, match="not installed"):
        pdn.build_encoder(tmp_path)

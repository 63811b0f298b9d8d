"""Measurement code tests"""

import math

import numpy as np
import pytest

import measure

UI = 125e-12


def byte_rows(values):
    return np.array([[(value >> line) & 1 for line in range(8)] for value in values], dtype=np.uint8)


def toggles(encoded):
    previous = np.vstack([np.zeros((1, 8), dtype=np.uint8), encoded[:-1]])
    return np.count_nonzero(encoded != previous, axis=1)


def nrz(bits, t, delay, edge):
    # Sum linear edges that start at each bit boundary
    x = np.zeros_like(t)
    previous = 0
    for index, bit in enumerate(int(value) for value in bits):
        x += (bit - previous) * np.clip((t - delay - index * UI) / edge, 0.0, 1.0)
        previous = bit
    return x


def lane_wave(bits, delay, offset=0.05, swing=0.7, isi=0.07, edge=30e-12):
    # Start two UI early so that the first bit's fold lies on the trace
    t = np.arange(-2 * UI, (len(bits) + 4) * UI, 0.5e-12)
    bits = np.asarray(bits, dtype=int)
    current = nrz(bits, t, delay, edge)
    previous = nrz(np.r_[0, bits[:-1]], t, delay, edge)
    return t, offset + swing * current + isi * (previous - 0.5)


def write_table(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


# PRBS

def test_prbs7_period_and_balance():
    bits = measure.prbs7(3 * 127)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert int(bits[:127].sum()) == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_prbs7_first_bits_default_seed():
    # Worked by hand from s[n] = s[n-7] ^ s[n-6] with all seven register bits at one
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert measure.prbs7(20).tolist() == expected


def test_prbs7_other_seed_is_a_shift():
    default = measure.prbs7(254)
    other = measure.prbs7(127, seed=0x01)
    assert any(np.array_equal(other, default[shift:shift + 127]) for shift in range(127))
    assert not np.array_equal(other, default[:127])


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_prbs7_bad_seed_fails(seed):
    with pytest.raises(ValueError):
        measure.prbs7(10, seed=seed)


def test_prbs_words_lsb_first():
    assert measure.prbs_words([1, 0, 0, 0, 1, 1, 0, 1], 4) == [[1, 0, 0, 0], [1, 1, 0, 1]]
    words = measure.prbs_words(measure.prbs7(160), 16)
    assert len(words) == 10 and words[0] == measure.prbs7(16).tolist()


@pytest.mark.parametrize("bits, width", [([1, 0, 1], 2), ([1, 2, 0, 1], 2), ([1, 0], 0), ([], 4)])
def test_prbs_words_bad_input_fails(bits, width):
    with pytest.raises(ValueError):
        measure.prbs_words(bits, width)


# DBI-AC

def test_dbi_whole_byte_flip_is_inverted():
    data = byte_rows([0x00, 0xFF, 0x00, 0xFF])
    encoded, dbi = measure.dbi_ac_encode(data)
    assert dbi.tolist() == [0, 1, 0, 1]
    assert not encoded.any()


def test_dbi_first_ui_counts_from_zeros():
    encoded, dbi = measure.dbi_ac_encode(byte_rows([0xFF, 0x0F, 0xF1]))
    assert dbi.tolist() == [1, 0, 1]
    assert np.array_equal(encoded, byte_rows([0x00, 0x0F, 0x0E]))


def test_dbi_four_and_four_never_inverted():
    data = byte_rows([0x00, 0x0F, 0xFF, 0xF0] * 8)
    encoded, dbi = measure.dbi_ac_encode(data)
    assert not dbi.any()
    assert np.array_equal(encoded, data)
    assert toggles(encoded).tolist() == [0] + [4] * 31


def test_dbi_five_toggles_inverted():
    encoded, dbi = measure.dbi_ac_encode(byte_rows([0x1F]))
    assert dbi.tolist() == [1]
    assert np.array_equal(encoded, byte_rows([0xE0]))


def test_dbi_random_bytes_round_trip():
    data = np.random.default_rng(7).integers(0, 2, size=(500, 8)).astype(np.uint8)
    encoded, dbi = measure.dbi_ac_encode(data)
    assert toggles(encoded).max() <= 4
    assert 0 < dbi.sum() < len(dbi)
    assert np.array_equal(measure.dbi_ac_decode(encoded, dbi), data)


@pytest.mark.parametrize("data", [np.zeros((4, 7)), np.full((4, 8), 2), np.zeros((0, 8)), np.zeros(8)])
def test_dbi_bad_shape_or_values_fail(data):
    with pytest.raises(ValueError):
        measure.dbi_ac_encode(data)


def test_dbi_decode_mismatched_lengths_fail():
    with pytest.raises(ValueError):
        measure.dbi_ac_decode(np.zeros((4, 8)), np.zeros(3))


# Bit compare

def test_compare_finds_latency_five():
    sent = measure.prbs7(127)
    received = np.r_[[1, 0, 1, 1, 0], sent, [0, 1, 1]]
    assert measure.compare_bits(sent, received, 8) == (0, 127, 5)


def test_compare_counts_one_flipped_bit():
    sent = measure.prbs7(127)
    received = np.r_[[0] * 5, sent, [0] * 10]
    received[5 + 60] ^= 1
    assert measure.compare_bits(sent, received, 10) == (1, 127, 5)


@pytest.mark.parametrize("latency", [0, 3, 9])
def test_compare_best_latency_in_any_position(latency):
    sent = measure.prbs7(100)
    received = np.r_[np.ones(latency, dtype=np.uint8), sent, np.zeros(9 - latency, dtype=np.uint8)]
    errors, compared, found = measure.compare_bits(sent, received, 9)
    assert (errors, compared, found) == (0, 100, latency)


def test_compare_span_is_the_same_for_every_latency():
    # A flipped last bit lies outside the common span, so latency 0 stays clean
    sent = measure.prbs7(40)
    received = sent.copy()
    received[-1] ^= 1
    assert measure.compare_bits(sent, received, 3) == (0, 37, 0)
    assert measure.compare_bits(sent, received, 0) == (1, 40, 0)


@pytest.mark.parametrize("sent, received, latency", [
    ([1, 0, 2], [1, 0, 1], 0),
    ([], [1, 0], 0),
    ([1, 0], [], 0),
    ([1, 0, 1], [1, 0], 2),
    ([1, 0], [1, 0], -1),
])
def test_compare_bad_input_fails(sent, received, latency):
    with pytest.raises(ValueError):
        measure.compare_bits(sent, received, latency)


# Eye

# With 0.7 V swing, 30 ps edges, 70 mV of one-UI ISI and 50 mV offset, the opening is
# 0.63 V. At the 0.40 V mid level the eye opens 16.5 ps after the edge starts (f = 0.5
# + 0.07 / 1.4) and closes 15 ps into the next edge, so it is 123.5 ps wide.

@pytest.mark.parametrize("delay", [40e-12, 40e-12 + UI / 2])
def test_eye_known_height_and_width(delay):
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, delay)
    result = measure.eye(t, v, bits, 0.0, UI)
    assert result["height"] == pytest.approx(0.63, abs=1e-3)
    assert result["vth"] == pytest.approx(0.40, abs=1e-3)
    assert result["width"] == pytest.approx(123.5e-12, abs=1e-12)
    assert result["width_ui"] == pytest.approx(123.5 / 125, abs=0.008)
    assert result["centre_tau"] == pytest.approx(delay + 78.25e-12, abs=1e-12)


def test_eye_past_two_ui_keeps_its_whole_width():
    # The eye centre sits at 190.75 ps and its right edge at 252.5 ps, past the end of a
    # 2-UI fold from the bit start.
    delay = 40e-12 + UI / 2 + 10e-12
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, delay)
    result = measure.eye(t, v, bits, 0.0, UI)
    assert result["centre_tau"] + result["width"] / 2 > 2 * UI
    assert result["height"] == pytest.approx(0.63, abs=1e-3)
    assert result["width"] == pytest.approx(123.5e-12, abs=1e-12)
    assert result["centre_tau"] == pytest.approx(delay + 78.25e-12, abs=1e-12)


def test_eye_open_across_the_whole_fold_fails(monkeypatch):
    # No real bit pattern passes for 1.5 UI each side, so the fold is replaced by levels
    # that pass everywhere.
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)

    def open_everywhere(t, v, bits, t0, ui, taus):
        return np.full(taus.size, 0.7), np.zeros(taus.size)

    monkeypatch.setattr(measure, "_fold", open_everywhere)
    with pytest.raises(ValueError, match="end of its fold"):
        measure.eye(t, v, bits, 0.0, UI)
    with pytest.raises(ValueError, match="end of its fold"):
        measure.width_at(t, v, bits, 0.0, UI, 0.35)


def test_eye_open_to_one_end_of_the_fold_fails(monkeypatch):
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)

    def open_to_the_right(t, v, bits, t0, ui, taus):
        ones = np.where(taus > taus[taus.size // 2] - 30e-12, 0.7, 0.1)
        return ones, np.zeros(taus.size)

    monkeypatch.setattr(measure, "_fold", open_to_the_right)
    with pytest.raises(ValueError, match="end of its fold"):
        measure.eye(t, v, bits, 0.0, UI)


def test_eye_at_offset_threshold_has_uneven_edges():
    # At 0.45 V the eye opens at f = 0.435 / 0.7 and closes at f = 0.265 / 0.63
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)
    left = 30 * 0.435 / 0.7
    right = 125 + 30 * 0.265 / 0.63
    result = measure.eye(t, v, bits, 0.0, UI, vth=0.45)
    assert result["vth"] == 0.45
    assert result["width"] == pytest.approx((right - left) * 1e-12, abs=1e-12)
    assert result["centre_tau"] == pytest.approx((40 + (left + right) / 2) * 1e-12, abs=1e-12)
    assert result["height"] == pytest.approx(0.63, abs=1e-3)
    assert measure.width_at(t, v, bits, 0.0, UI, 0.45) == pytest.approx((right - left) / 125, abs=0.008)


def test_eye_smaller_swing_gives_smaller_height():
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12, swing=0.35, isi=0.0)
    result = measure.eye(t, v, bits, 0.0, UI)
    assert result["height"] == pytest.approx(0.35, abs=1e-3)
    assert result["width"] == pytest.approx(125e-12, abs=1e-12)


def test_eye_swapped_labels_are_closed():
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)
    result = measure.eye(t, v, 1 - bits, 0.0, UI)
    assert result["height"] <= 0
    assert result["width"] == 0


def test_eye_threshold_above_rail_has_no_width():
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)
    assert measure.eye(t, v, bits, 0.0, UI, vth=0.9)["width"] == 0
    assert measure.width_at(t, v, bits, 0.0, UI, 0.9) == 0


def test_eye_bad_input_fails():
    bits = measure.prbs7(160)
    t, v = lane_wave(bits, 40e-12)
    with pytest.raises(ValueError):
        measure.eye(t, v, bits, 4 * UI, UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, bits[:15], 0.0, UI)
    with pytest.raises(ValueError):
        measure.eye(t, v, np.ones(160, dtype=np.uint8), 0.0, UI)
    with pytest.raises(ValueError):
        measure.eye(t, v[:-1], bits, 0.0, UI)
    with pytest.raises(ValueError):
        measure.width_at(t, v, bits, 0.0, UI, math.nan)
    with pytest.raises(ValueError):
        measure.width_at(t, v, bits, 0.0, UI, None)


# Strobe edges and sampler delay

def trapezoid(t, period, edge, low, high, delay=0.0):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((phase - period / 2) / edge, 0.0, 1.0)
    return low + (high - low) * (rise - fall)


def test_clock_edges_of_a_trapezoid():
    # A 0 to 0.7 V ramp of 50 ps takes 30 ps from 0.14 V to 0.56 V
    t = np.arange(0.0, 5e-9, 0.5e-12)
    v = trapezoid(t, 250e-12, 50e-12, 0.0, 0.7, delay=10e-12)
    clock = measure.clock_edges(t, v, 0.7, 1e-9, 4e-9)
    assert clock["partial"] == 0
    assert np.allclose(clock["rise"], 30e-12, atol=0.1e-12)
    assert np.allclose(clock["fall"], 30e-12, atol=0.1e-12)
    assert np.allclose(clock["high"], 0.7) and np.allclose(clock["low"], 0.0)
    assert clock["rise"].size == 12


def test_clock_edges_of_a_partial_swing():
    t = np.arange(0.0, 5e-9, 0.5e-12)
    v = trapezoid(t, 250e-12, 50e-12, 0.05, 0.5, delay=10e-12)
    clock = measure.clock_edges(t, v, 0.7, 1e-9, 4e-9)
    assert clock["rise"].size == 0 and clock["fall"].size == 0 and clock["partial"] == 24
    assert np.allclose(clock["high"], 0.5) and np.allclose(clock["low"], 0.05)
    with pytest.raises(ValueError):
        measure.clock_edges(t, v, 0.7, 1e-9, 1.1e-9)


DECISIONS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]


def step(t, at, edge=10e-12):
    return np.clip((t - at) / edge + 0.5, 0.0, 1.0)


def sampler_outputs(t, decisions, q_rise, q_fall, qb_rise, qb_fall, missing=None):
    # Clock mid-level at index * 250 ps + 10 ps; each output crosses its delay later
    q = np.zeros_like(t)
    qb = np.full_like(t, 0.7)
    previous = 0
    for index, bit in enumerate(decisions):
        edge = index * 250e-12 + 10e-12
        if bit != previous:
            sign = bit - previous
            q += sign * 0.7 * step(t, edge + (q_rise if bit else q_fall))
            if index != missing:
                qb -= sign * 0.7 * step(t, edge + (qb_fall if bit else qb_rise))
        previous = bit
    return q, qb


def sampler_bench(**known):
    t = np.arange(0.0, 3e-9, 0.5e-12)
    clock = trapezoid(t, 250e-12, 20e-12, 0.0, 0.7)
    delays = dict(q_rise=25e-12, q_fall=44e-12, qb_rise=27e-12, qb_fall=33e-12)
    delays.update(known)
    return t, clock, delays


def test_clock_to_output_on_both_decisions():
    t, clock, delays = sampler_bench()
    q, qb = sampler_outputs(t, DECISIONS, **delays)
    found = measure.clock_to_output(t, clock, q, qb, 0.35, 0.0, 2.9e-9)
    ones = sum(1 for a, b in zip([0] + DECISIONS[:-1], DECISIONS) if b > a)
    zeros = sum(1 for a, b in zip([0] + DECISIONS[:-1], DECISIONS) if b < a)
    assert found["rise"].size == ones and found["fall"].size == zeros
    assert np.allclose(found["rise"], 25e-12, atol=0.1e-12)
    assert np.allclose(found["fall"], 44e-12, atol=0.1e-12)
    assert found["pair"].size == ones + zeros
    assert found["pair"].max() == pytest.approx(44e-12, abs=0.1e-12)
    assert found["pair"].min() == pytest.approx(33e-12, abs=0.1e-12)


def test_clock_to_output_follows_q_not_qb():
    # With the pair swapped, q's figures are qb's edges
    t, clock, delays = sampler_bench()
    q, qb = sampler_outputs(t, DECISIONS, **delays)
    found = measure.clock_to_output(t, clock, qb, q, 0.35, 0.0, 2.9e-9)
    assert np.allclose(found["rise"], 27e-12, atol=0.1e-12)
    assert np.allclose(found["fall"], 33e-12, atol=0.1e-12)


def test_clock_to_output_reads_the_rising_clock():
    t, clock, delays = sampler_bench()
    q, qb = sampler_outputs(t, DECISIONS, **delays)
    found = measure.clock_to_output(t, 0.7 - clock, q, qb, 0.35, 0.0, 2.9e-9)
    assert not np.allclose(found["rise"], 25e-12, atol=1e-12)


def test_clock_to_output_without_decisions_fails():
    t, clock, _ = sampler_bench()
    with pytest.raises(ValueError):
        measure.clock_to_output(t, clock, np.zeros_like(t), np.full_like(t, 0.7), 0.35, 0.0, 2.9e-9)


def test_clock_to_output_needs_both_decisions():
    t, clock, delays = sampler_bench()
    q, qb = sampler_outputs(t, [0, 0, 1, 1, 1, 1], **delays)
    with pytest.raises(ValueError, match="fall"):
        measure.clock_to_output(t, clock, q, qb, 0.35, 0.0, 2.9e-9)


def test_clock_to_output_with_a_missing_crossing_fails():
    t, clock, delays = sampler_bench()
    q, qb = sampler_outputs(t, DECISIONS, missing=3, **delays)
    with pytest.raises(ValueError):
        measure.clock_to_output(t, clock, q, qb, 0.35, 0.0, 2.9e-9)


def test_clock_to_output_with_outputs_in_phase_fails():
    t, clock, delays = sampler_bench()
    q, _ = sampler_outputs(t, DECISIONS, **delays)
    with pytest.raises(ValueError, match="same way"):
        measure.clock_to_output(t, clock, q, q.copy(), 0.35, 0.0, 2.9e-9)


# Energy

METERS = {"victim": [(0.4e-12, 1.0), (0.6e-12, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(0.8e-12, 1.0)],
          "bench": [(8e-12, 1.0)]}


def test_energy_counts_victim_ninth_of_strobe_and_eighth_of_dbi():
    assert measure.energy_pj_per_bit(METERS, 10) == pytest.approx(0.21, rel=1e-9)
    assert measure.energy_pj_per_bit({**METERS, "decap": [(5e-12, 1.0)]}, 10) == pytest.approx(0.21, rel=1e-9)


def test_energy_scales_with_supply_voltage():
    meters = {"victim": [(1e-12, 0.7)], "strobe": [(9e-12, 0.7)], "dbi": [(0.8e-12, 0.7)]}
    assert measure.energy_pj_per_bit(meters, 10) == pytest.approx(0.147, rel=1e-9)


@pytest.mark.parametrize("meters, bits", [
    ({"victim": [(1e-12, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)], "clock": [(1e-12, 1.0)]}, 10),
    ({"victim": [(1e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
    ({"strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
    ({"victim": [(1e-12, 1.0)], "strobe": [(9e-12, 1.0)]}, 10),
    ({"victim": [], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
    ({"victim": [(1e-12, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 0),
    ({"victim": [(-1e-12, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
    ({"victim": [(1e-12, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(-1e-12, 1.0)]}, 10),
    ({"victim": [(1e-12,)], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
    ({"victim": [(math.nan, 1.0)], "strobe": [(9e-12, 1.0)], "dbi": [(1e-12, 1.0)]}, 10),
])
def test_energy_bad_input_fails(meters, bits):
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(meters, bits)


# Waveform files

def test_read_wrdata_both_layouts(tmp_path):
    t = np.linspace(0.0, 1e-9, 11)
    pad = 0.35 + 0.3 * np.sin(2e9 * math.pi * t)
    vddq = 0.7 - 0.01 * t / 1e-9
    paired = write_table(tmp_path / "paired.data", np.column_stack([t, pad, t, vddq]))
    single = write_table(tmp_path / "single.data", np.column_stack([t, pad, vddq]))
    for path in (paired, single):
        times, waves = measure.read_wrdata(str(path), ["pad", "vddq"])
        assert np.allclose(times, t, rtol=1e-7, atol=0)
        assert np.allclose(waves["pad"], pad, rtol=1e-7) and np.allclose(waves["vddq"], vddq, rtol=1e-7)
    times, waves = measure.read_wrdata(str(paired), ["pad", "dq", "vddq"])
    assert list(waves) == ["pad", "dq", "vddq"] and np.allclose(waves["vddq"], vddq, rtol=1e-7)


@pytest.mark.parametrize("text", [
    "0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n2e-12 0.1 2e-12\n",
    "0 0.1 0 0.2\n1e-12 0.1 1e-12 abc\n",
    "0 0.1 0 0.2\n1e-12 nan 1e-12 0.2\n",
    "0 0.1 0 0.2\n0 0.1 0 0.2\n",
    "0 0.1 0 0.2\n1e-12 0.1 2e-12 0.2\n",
    "0 0.1 0.2 0.3 0.4\n1e-12 0.1 0.2 0.3 0.4\n",
    "0 0.1 0 0.2\n",
    "",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(str(path), ["pad", "vddq"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.data"), ["pad"])


# Sampling, charge and peak-to-peak

def test_sample_interpolates_and_checks_range():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 0.7, 0.1])
    assert measure.sample(t, v, [0.5e-9, 1.5e-9]) == pytest.approx([0.35, 0.4])
    with pytest.raises(ValueError):
        measure.sample(t, v, [2.1e-9])
    with pytest.raises(ValueError):
        measure.sample(t, v, [-1e-12])


def test_charge_of_constant_and_ramp():
    t = np.sort(np.r_[0.0, np.random.default_rng(3).uniform(0, 10e-9, 200), 10e-9])
    assert measure.charge(t, np.full_like(t, 2e-3), 1.25e-9, 7.5e-9) == pytest.approx(12.5e-12, rel=1e-9)
    ramp = 1e6 * t
    assert measure.charge(t, ramp, 1.25e-9, 7.5e-9) == pytest.approx(0.5e6 * (7.5e-9**2 - 1.25e-9**2), rel=1e-9)


@pytest.mark.parametrize("window", [(-1e-9, 5e-9), (1e-9, 11e-9), (5e-9, 1e-9)])
def test_window_outside_data_fails(window):
    t = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.charge(t, np.ones_like(t), *window)
    with pytest.raises(ValueError):
        measure.peak_to_peak(t, np.ones_like(t), *window)


def test_peak_to_peak_of_sine():
    t = np.arange(0.0, 5e-9 + 0.5e-12, 1e-12)
    v = 0.7 + 0.025 * np.sin(2e9 * math.pi * t)
    assert measure.peak_to_peak(t, v, 0.0, 5e-9) == pytest.approx(0.05, abs=1e-6)
    part = 0.025 * (math.sin(2 * math.pi * 0.2) - math.sin(2 * math.pi * 0.1))
    assert measure.peak_to_peak(t, v, 0.1e-9, 0.2e-9) == pytest.approx(part, abs=1e-6)


def test_peak_to_peak_uneven_extremes_in_both_orders():
    t = np.linspace(0.0, 4e-9, 401)
    v = np.full_like(t, 0.7)
    v[100] = 0.73
    v[300] = 0.68
    assert measure.peak_to_peak(t, v, 0.0, 4e-9) == pytest.approx(0.05, abs=1e-9)
    assert measure.peak_to_peak(t, v[::-1], 0.0, 4e-9) == pytest.approx(0.05, abs=1e-9)
    assert measure.peak_to_peak(t, v, 0.0, 2e-9) == pytest.approx(0.03, abs=1e-9)


def test_rising_edges_interpolated_and_one_way():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-12
    v = np.array([0.0, 0.2, 0.6, 0.6, 0.1, 0.7])
    edges = measure.rising_edges(t, v, 0.35)
    assert np.allclose(edges, [1.375e-12, 4.4166666666666667e-12])
    assert len(measure.rising_edges(t, -v, -0.35)) == 1


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0], [0.0]),
])
def test_rising_edges_bad_trace_fails(t, v):
    with pytest.raises(ValueError):
        measure.rising_edges(np.array(t), np.array(v), 0.5)

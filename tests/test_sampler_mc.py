"""Sampler mismatch measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

import sampler_mc

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def step(sample, history, level, high):
    q, qb = (VDD, 0.0) if high else (0.0, VDD)
    return [sample, history, level, q, qb, 0.0, 0.0, 26.5]


def search(sample, history, threshold, gap=0.15):
    # Levels on both sides, the closest pair gap apart about the threshold
    levels = [threshold - 5.0, threshold + 4.0, threshold - gap / 2, threshold + gap / 2]
    return [step(sample, history, level, level > threshold) for level in levels]


def write_steps(path, rows):
    lines = ["# sample history x_mv q qb coarse_v fine_v clk_ps"]
    lines += [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Netlist and draws

def test_sampler_devices_from_the_circuit():
    ports, devices = sampler_mc.sampler_devices((ROOT / "circuits" / "rx_sampler.sp").read_text())
    assert ports[:2] == ["inp", "vref"]
    assert len(devices) == 27
    by_name = {name: (gate, fins) for name, gate, fins in devices}
    assert by_name["ninp"] == ("inp", 64)
    assert by_name["nref"] == ("vref", 64)
    assert by_name["nlm"][1] == 16 and by_name["nplp"][1] == 16


def test_output_stage_sees_the_strongarm_only_through_matched_buffers():
    _, devices = sampler_mc.sampler_devices((ROOT / "circuits" / "rx_sampler.sp").read_text())
    on_outm = sorted(fins for _, gate, fins in devices if gate == "outm")
    on_outp = sorted(fins for _, gate, fins in devices if gate == "outp")
    assert on_outm == on_outp
    on_sinv = sorted(fins for _, gate, fins in devices if gate == "sinv")
    on_rinv = sorted(fins for _, gate, fins in devices if gate == "rinv")
    assert on_sinv == on_rinv
    output_stage = {name: gate for name, gate, _ in devices if name in
                    ("npq", "nq", "npqb", "nqb", "npkq", "nkq", "npkb", "nkb")}
    assert len(output_stage) == 8
    assert not set(output_stage.values()) & {"outm", "outp"}


def test_sampler_devices_missing_cell_fails():
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.sampler_devices(".subckt other a b\nN1 a b 0 0 nmos_lvt l=20n nfin=2\n.ends\n")


def test_sampler_devices_without_fins_fails():
    text = ".subckt rx_sampler inp vref\nNinp a inp 0 0 nmos_slvt l=20n\n.ends\n"
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.sampler_devices(text)


def test_draws_scale_with_root_of_fins():
    shifts = sampler_mc.draw_thresholds([1, 4, 64], 4000)
    sigma_mv = 1e3 * shifts.std(axis=0)
    assert sigma_mv == pytest.approx([25.0, 12.5, 3.125], rel=0.05)
    assert abs(1e3 * shifts.mean(axis=0)).max() < 1.0


def test_draws_use_sample_index_as_seed():
    shifts = sampler_mc.draw_thresholds([16, 64], 5)
    expected = np.random.default_rng(3).standard_normal(2) * 0.025 / np.sqrt([16, 64])
    assert shifts[2] == pytest.approx(expected)
    assert np.array_equal(shifts, sampler_mc.draw_thresholds([16, 64], 5))
    assert not np.array_equal(shifts[0], shifts[1])


def test_first_guess_follows_the_input_pair():
    devices = [("ntail", "clk", 48), ("ninp", "inp", 64), ("nref", "vref", 64)]
    shifts = np.array([[0.010, 0.002, 0.0005], [0.0, 0.0005, 0.002]])
    guesses = sampler_mc.first_guesses(["inp", "vref", "clk"], devices, shifts)
    assert guesses == pytest.approx([1.5, -1.5])


def test_includes_negate_the_shift(tmp_path):
    devices = [("ninp", "inp", 64), ("nref", "vref", 64)]
    shifts = np.array([[0.002, -0.001]])
    sampler_mc.write_includes(tmp_path, devices, shifts, np.array([3.0]))
    draws = (tmp_path / "sampler_mc_draws.inc").read_text()
    assert "set dvt_ninp = ( -2.000000e-03 )" in draws
    assert "set dvt_nref = ( 1.000000e-03 )" in draws
    alters = (tmp_path / "sampler_mc_alter.inc").read_text()
    assert "alter @n.xs.ninp[delvtrand] = $dvt_ninp[$sample]" in alters


# Decisions and thresholds

def test_decision_reads_q_against_qb():
    assert sampler_mc.decision(0.69, 0.01, VDD) == 1
    assert sampler_mc.decision(0.01, 0.69, VDD) == 0


@pytest.mark.parametrize("q, qb", [(0.5, 0.3), (0.35, 0.35), (float("nan"), 0.7)])
def test_undecided_or_garbled_output_fails(q, qb):
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.decision(q, qb, VDD)


def test_offsets_known_answer():
    rows = np.array(search(1, 0, 3.0) + search(1, 1, -1.0) + search(2, 1, 7.0) + search(2, 0, 11.0))
    found = sampler_mc.thresholds(rows, VDD)
    assert found[(1, 0)] == pytest.approx((2.925, 3.075))
    after = sampler_mc.history_thresholds(found, 2)
    assert after == pytest.approx(np.array([[3.0, -1.0], [11.0, 7.0]]))
    centre, hysteresis = sampler_mc.offsets(after)
    assert centre == pytest.approx([1.0, 9.0])
    assert hysteresis == pytest.approx([4.0, 4.0])


def test_offsets_histories_in_either_order():
    first = sampler_mc.history_thresholds(sampler_mc.thresholds(np.array(search(1, 0, 3.0) + search(1, 1, -1.0)), VDD), 1)
    second = sampler_mc.history_thresholds(sampler_mc.thresholds(np.array(search(1, 0, -1.0) + search(1, 1, 3.0)), VDD), 1)
    assert sampler_mc.offsets(first)[0] == pytest.approx(sampler_mc.offsets(second)[0])
    assert sampler_mc.offsets(first)[1] == pytest.approx(-sampler_mc.offsets(second)[1])


def test_worst_hysteresis_and_worse_history_sigma():
    rows = np.array(search(1, 0, 3.0) + search(1, 1, 2.0) + search(2, 0, -4.0) + search(2, 1, -1.0)
                    + search(3, 0, 1.0) + search(3, 1, 1.0))
    after = sampler_mc.history_thresholds(sampler_mc.thresholds(rows, VDD), 3)
    _, hysteresis = sampler_mc.offsets(after)
    assert np.abs(hysteresis).max() == pytest.approx(3.0)
    worse = max(sampler_mc.sample_sigma(after[:, column]) for column in (0, 1))
    assert worse == pytest.approx(sampler_mc.sample_sigma([3.0, -4.0, 1.0]))


def test_swapped_outputs_move_the_threshold_the_other_way():
    rows = np.array(search(1, 0, 3.0) + search(1, 1, 3.0))
    swapped = rows.copy()
    swapped[:, [3, 4]] = rows[:, [4, 3]]
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.thresholds(swapped, VDD)


def test_wide_bracket_fails():
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.thresholds(np.array(search(1, 0, 3.0, gap=0.4)), VDD)


def test_one_sided_search_fails():
    rows = np.array([step(1, 0, level, True) for level in (0.0, -5.0, -40.0)])
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.thresholds(rows, VDD)


def test_missing_history_fails():
    found = sampler_mc.thresholds(np.array(search(1, 0, 3.0) + search(2, 0, 1.0) + search(2, 1, 0.0)), VDD)
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.history_thresholds(found, 2)


def test_undrawn_sample_fails():
    found = sampler_mc.thresholds(np.array(search(1, 0, 3.0) + search(1, 1, 2.0) + search(2, 0, 1.0)), VDD)
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.history_thresholds(found, 1)


def test_steps_file_round_trip(tmp_path):
    path = write_steps(tmp_path / "steps.txt", search(1, 0, 3.0) + search(1, 1, -1.0))
    after = sampler_mc.history_thresholds(sampler_mc.thresholds(sampler_mc.read_steps(path), VDD), 1)
    centre, _ = sampler_mc.offsets(after)
    assert centre == pytest.approx([1.0])


@pytest.mark.parametrize("line", ["1 0 2.9 0.0 0.7 0 0", "1 0 2.9 0.0 0.7 0 0 26.5 9", "1 0 2.9 x 0.7 0 0 26.5",
                                  "1 0 nan 0.0 0.7 0 0 26.5"])
def test_garbled_steps_fail(tmp_path, line):
    path = tmp_path / "steps.txt"
    path.write_text("# header\n1 0 3.1 0.7 0.0 0 0 26.5\n" + line + "\n")
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.read_steps(path)


def test_missing_or_empty_steps_fail(tmp_path):
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.read_steps(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("# header only\n")
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.read_steps(tmp_path / "empty.txt")


# Sigma

def test_sigma_is_the_sample_deviation():
    assert sampler_mc.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))
    assert sampler_mc.sample_sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2 * math.sqrt(5.0 / 3.0))
    assert sampler_mc.sample_sigma([5.0, -5.0]) == pytest.approx(math.sqrt(50.0))


@pytest.mark.parametrize("values", [[], [3.0], [1.0, float("nan")]])
def test_sigma_needs_finite_values(values):
    with pytest.raises(sampler_mc.MismatchError):
        sampler_mc.sample_sigma(values)

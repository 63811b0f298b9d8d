"""Delay line mismatch measurement tests"""

from pathlib import Path

import numpy as np
import pytest

import dly_mc

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 250e-12
RAMP = 10e-12


def ramp_wave(time, edges, first_level):
    # Piecewise-linear levels that cross half-way exactly at each edge
    points_t, points_v, level = [0.0], [first_level], first_level
    for edge in edges:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [level, 1 - level]
        level = 1 - level
    return np.interp(time, points_t, points_v)


def synthetic_run(codes, rise_delay, fall_delay, wire=1.0, strobe_fall=None, strobeb_fall=None):
    # Input edges every half period; each output edge takes the delay of the code in force.
    # strobe rises after the input's rise and strobeb after its fall; by default each phase
    # falls as the other rises.
    strobe_fall = strobe_fall or fall_delay
    strobeb_fall = strobeb_fall or rise_delay
    starts, end = dly_mc.schedule(codes, wire)
    time = np.arange(0, end, 1e-12)
    rises = np.arange(100e-12, end, PERIOD)
    falls = rises + PERIOD / 2

    def code_at(moment):
        return codes[np.searchsorted(starts, moment + 50e-12, side="right") - 1]

    def output(up_edges, up_delay, down_edges, down_delay, first_level):
        edges = [edge + up_delay(code_at(edge)) for edge in up_edges]
        edges += [edge + down_delay(code_at(edge)) for edge in down_edges]
        return ramp_wave(time, sorted(edges), first_level) * VDD

    dqs_t = ramp_wave(time, sorted(np.concatenate([rises, falls])), 0.0) * VDD
    dqs_c = VDD - dqs_t
    strobe = output(rises, rise_delay, falls, strobe_fall, 0.0)
    strobeb = output(falls, fall_delay, rises, strobeb_fall, 1.0)
    data = np.column_stack([time, dqs_t, dqs_c, strobe, strobeb])
    return data, starts, end


# Known answers

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(dly_mc.crossings(time, value, 0.25, True), [0.25, 2.25])
    assert np.allclose(dly_mc.crossings(time, value, 0.25, False), [1.75])


def test_gray_coarse_field():
    coarse = [sum(dly_mc.gray_level(8 * tap, bit) << (bit - 3) for bit in range(3, 7)) for tap in range(16)]
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(coarse, coarse[1:]))
    assert [dly_mc.gray_level(5, bit) for bit in range(3)] == [1, 0, 1]


def test_short_sequence_and_slots():
    codes = dly_mc.short_codes()
    assert codes[:9] == list(range(9))
    assert codes[-2:] == [120, 127]
    assert len(codes) == 38
    starts, end = dly_mc.schedule(codes, 1.0)
    slots = np.diff(np.append(starts, end))
    assert slots[0] == pytest.approx(1.75e-9)
    assert slots[8] == pytest.approx(1000e-12)
    assert slots[7] == pytest.approx(425e-12)
    assert slots[9] == pytest.approx(675e-12)


def test_measure_reads_known_delays():
    codes = dly_mc.short_codes()
    data, starts, end = synthetic_run(codes, lambda code: 60e-12 + 0.5e-12 * code,
                                      lambda code: 62e-12 + 0.5e-12 * code)
    rise, fall, _, _ = dly_mc.measure(data, codes, starts, end, VDD, 1.0)
    assert np.allclose(rise, 60 + 0.5 * np.array(codes), atol=0.01)
    assert np.allclose(fall, 62 + 0.5 * np.array(codes), atol=0.01)
    boundary, fine = dly_mc.steps(codes, rise, fall)
    assert boundary.size == 30 and fine.size == 14
    assert np.allclose(boundary, 0.5, atol=0.01) and np.allclose(fine, 0.5, atol=0.01)


def test_measure_reads_phase_skew_on_both_edges():
    codes = dly_mc.short_codes()
    data, starts, end = synthetic_run(codes, lambda code: 60e-12 + 0.2e-12 * code,
                                      lambda code: 63e-12 + 0.2e-12 * code,
                                      strobe_fall=lambda code: 61e-12 + 0.2e-12 * code,
                                      strobeb_fall=lambda code: 58.5e-12 + 0.2e-12 * code)
    _, _, skew_rise, skew_fall = dly_mc.measure(data, codes, starts, end, VDD, 1.0)
    assert np.allclose(skew_rise, 3.0, atol=0.01)
    assert np.allclose(skew_fall, -2.5, atol=0.01)


def test_trainable_codes_stop_one_and_a_half_ui_up():
    codes = [0, 1, 8, 15, 16, 23, 24]
    rise = 50 + 10 * np.array(codes, dtype=float)
    fall = rise + 1
    assert list(dly_mc.trainable(codes, rise, fall)) == [True] * 6 + [False]
    fall[5] = fall[0] + 100
    assert list(dly_mc.trainable(codes, rise, fall)) == [True] * 7
    assert list(dly_mc.trainable(codes, rise, fall[::-1] * 0 + 1)) == [True] * 7


def test_pooled_skew_takes_the_larger_tail():
    low = dly_mc.pooled_skew([np.array([-4.0, -2.0]), np.array([-3.0, -5.0])])
    sigma = np.std([-4.0, -2.0, -3.0, -5.0], ddof=1)
    assert low["phase_skew_mean_ps"] == pytest.approx(-3.5)
    assert low["phase_skew_sigma_ps"] == pytest.approx(sigma)
    assert low["phase_skew_ps"] == pytest.approx(3.5 + 4 * sigma)
    high = dly_mc.pooled_skew([np.array([4.0, 2.0]), np.array([3.0, 5.0])])
    assert high["phase_skew_ps"] == pytest.approx(3.5 + 4 * sigma)
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.pooled_skew([np.array([1.0, 2.0])])


def test_steps_keep_sign_and_edge():
    codes = [6, 7, 8, 15]
    rise = np.array([10.0, 12.0, 11.0, 20.0])
    fall = np.array([10.0, 13.0, 17.0, 30.0])
    boundary, fine = dly_mc.steps(codes, rise, fall)
    assert list(boundary) == [-1.0, 4.0]
    assert list(fine) == [2.0, 3.0]


def test_pooled_figures():
    first = np.array([2.0, 3.0])
    second = np.array([4.0, 1.0])
    figures = dly_mc.pooled([first, second], [np.array([0.5]), np.array([-0.2])])
    sigma = np.std([2.0, 3.0, 4.0, 1.0], ddof=1)
    assert figures["boundary_mean_ps"] == pytest.approx(2.5)
    assert figures["boundary_sigma_ps"] == pytest.approx(sigma)
    assert figures["boundary_high_ps"] == pytest.approx(2.5 + 4 * sigma)
    assert figures["boundary_low_ps"] == pytest.approx(2.5 - 4 * sigma)
    assert figures["worst_step_ps"] == 4.0
    assert figures["nonmonotonic"] == 1
    assert figures["seeds"] == 2
    swapped = dly_mc.pooled([second, first], [np.array([-0.2]), np.array([0.5])])
    assert swapped["worst_step_ps"] == 4.0 and swapped["nonmonotonic"] == 1


# Netlist

def block_netlist():
    return "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                     for cell in ("rx_strobe", "rx_dlyline", "rx_clkbuf"))


def test_flatten_gives_every_instance_its_devices():
    cells = dly_mc.subcircuits((ROOT / "circuits" / "rx_dlyline.sp").read_text())
    ports, lines, devices = dly_mc.flatten(cells, "rx_dlyline")
    assert ports[0] == "in" and ports[-2:] == ["vdd", "vss"]
    names = [lines[index].split()[0] for index, _ in devices]
    assert len(set(names)) == len(names)
    assert "nx0_n1" in names and "nx15_n1" in names and "nxr6_xmaster_n1" in names
    pass_gate = next(lines[index] for index, _ in devices if lines[index].startswith("nx5_n24 "))
    assert pass_gate.split()[1:4] == ["muxout", "x5_en", "tap5"]
    shifts = dly_mc.draw_thresholds([fins for _, fins in devices], 1)
    one_fin = np.array([fins == 1 for _, fins in devices])
    assert np.std(shifts[one_fin]) == pytest.approx(0.025, rel=0.3)
    assert not np.allclose(shifts, dly_mc.draw_thresholds([fins for _, fins in devices], 2))


def test_every_block_gets_its_own_draws(tmp_path):
    blocks = dly_mc.flatten_blocks(block_netlist())
    assert [block[0] for block in blocks] == ["line", "receiver", "buffer_t", "buffer_c"]
    names = dly_mc.device_names(blocks)
    assert len(set(names)) == len(names)
    assert "receiver/nnot" in names and "buffer_c/nn4" in names and "line/nn25" in names
    line_fins = [fins for _, fins in blocks[0][4]]
    shifts = dly_mc.block_shifts(blocks, 3)
    assert np.array_equal(shifts[:len(line_fins)], dly_mc.draw_thresholds(line_fins, 3))
    buffers = [len(blocks[2][4]), len(blocks[3][4])]
    assert not np.allclose(shifts[-2 * buffers[0]:-buffers[0]], shifts[-buffers[1]:])
    assert not np.any(dly_mc.block_shifts(blocks, 0))
    only = dly_mc.block_shifts(blocks, 3, "^buffer_t/")
    drawn = np.array([name.startswith("buffer_t/") for name in names])
    assert np.array_equal(only[drawn], shifts[drawn]) and not np.any(only[~drawn])
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.block_shifts(blocks, 3, "^nothing/")
    dly_mc.write_blocks(tmp_path / "cells.inc", blocks, shifts)
    text = (tmp_path / "cells.inc").read_text()
    assert ".subckt rx_clkbuf_mc_c in out vdd vss" in text and text.count("delvtrand=") == len(names)
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.write_blocks(tmp_path / "cells.inc", blocks, shifts[:-1])


# Bad input

def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.read_waves(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 0 0 0 0\n1e-12 0 0 zero 0\n")
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.read_waves(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-12 0 0 0\n")
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.read_waves(short)


def test_missing_edge_fails():
    codes = dly_mc.short_codes()
    data, starts, end = synthetic_run(codes, lambda code: 60e-12, lambda code: 62e-12)
    data[:, 3] = 0.0
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.measure(data, codes, starts, end, VDD, 1.0)


def test_one_seed_is_not_pooled():
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.pooled([np.array([1.0, 2.0])], [np.array([1.0])])

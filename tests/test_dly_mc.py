"""Delay line mismatch measurement tests"""

from pathlib import Path

import numpy as np
import pytest

import dly_mc

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 250e-12
RAMP = 10e-12
CLOCK = 80e-12 + 16e-12 * np.arange(16)


def ramp_wave(time, edges, first_level):
    # Piecewise-linear levels that cross half-way exactly at each edge
    points_t, points_v, level = [0.0], [first_level], first_level
    for edge in edges:
        points_t += [edge - RAMP / 2, edge + RAMP / 2]
        points_v += [level, 1 - level]
        level = 1 - level
    return np.interp(time, points_t, points_v)


def synthetic_run(codes, rise_delay, fall_delay, holds=None, strobe_fall=None, strobeb_fall=None, late=()):
    # Input edges every half period. The register clock rises as CLOCK gives for the tap in
    # force, and takes a code on its first edge 20 ps or more after the write, one edge
    # later for codes listed in late; bit b moves 30 + 10b ps after that edge, and both
    # output edges of the next period carry the code. strobe rises after the input's rise and
    # strobeb after its fall; by default each phase falls as the other rises.
    strobe_fall = strobe_fall or fall_delay
    strobeb_fall = strobeb_fall or rise_delay
    holds = holds or dly_mc.short_holds(codes)
    writes, _, end = dly_mc.schedule(codes, holds, CLOCK)
    time = np.arange(0, end, 1e-12)
    rises = np.arange(115e-12, end, PERIOD)
    falls = rises + PERIOD / 2

    # Capture period of every code, in order
    captured, clock_edges = [-1], []
    for period, rise in enumerate(rises):
        in_force = max(index for index, take in enumerate(captured) if take < period)
        clock = rise + CLOCK[codes[in_force] // 8]
        clock_edges.append(clock)
        index = len(captured)
        if index < len(codes) and clock >= writes[index] + 20e-12:
            if codes[index] in late:
                late = tuple(code for code in late if code != codes[index])
                continue
            captured.append(period)

    def code_at(moment):
        period = int(np.floor((moment - 115e-12 + 1e-12) / PERIOD))
        return codes[max(index for index, take in enumerate(captured) if take < period)]

    def output(up_edges, up_delay, down_edges, down_delay, first_level):
        edges = [edge + up_delay(code_at(edge)) for edge in up_edges]
        edges += [edge + down_delay(code_at(edge)) for edge in down_edges]
        return ramp_wave(time, sorted(edges), first_level) * VDD

    def bit_wave(bit):
        levels = [dly_mc.code_bits(code)[bit] for code in codes]
        edges = [clock_edges[captured[index]] + 30e-12 + 10e-12 * bit
                 for index in range(1, len(codes)) if levels[index] != levels[index - 1]]
        return ramp_wave(time, edges, 0.0) * VDD

    dqs_t = ramp_wave(time, sorted(np.concatenate([rises, falls])), 0.0) * VDD
    dqs_c = VDD - dqs_t
    strobe = output(rises, rise_delay, falls, strobe_fall, 0.0)
    strobeb = output(falls, fall_delay, rises, strobeb_fall, 1.0)
    bits = [bit_wave(bit) for bit in range(7)]
    clock = ramp_wave(time, sorted(clock_edges + [edge + PERIOD / 2 for edge in clock_edges]), 0.0) * VDD
    taps = [np.zeros_like(time)] * 16
    data = np.column_stack([time, dqs_t, dqs_c, strobe, strobeb] + bits + [clock] + taps)
    return data, writes, holds


# Known answers

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(dly_mc.crossings(time, value, 0.25, True), [0.25, 2.25])
    assert np.allclose(dly_mc.crossings(time, value, 0.25, False), [1.75])


def test_pins_carry_the_gray_code_of_the_index():
    levels = [dly_mc.code_bits(index) for index in range(128)]
    assert all(sum(a != b for a, b in zip(low, high)) == 1 for low, high in zip(levels, levels[1:]))
    assert levels[5] == [1, 1, 1, 0, 0, 0, 0]
    assert levels[8] == [0, 0, 1, 1, 0, 0, 0]
    assert sum(a != b for a, b in zip(levels[8], levels[15])) == 1


def test_short_sequence_and_holds():
    codes = dly_mc.short_codes()
    assert codes[:10] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 15]
    assert codes[-3:] == [112, 119, 120]
    assert len(codes) == 37
    holds = dly_mc.short_holds(codes)
    assert holds[1] == 1 and holds[8] == 2 and holds[9] == 1 and holds[-1] == 2
    writes, periods, end = dly_mc.schedule(codes, holds, CLOCK)
    taking = 115e-12 + periods * PERIOD + CLOCK[[0] + [code // 8 for code in codes[:-1]]]

    # Each write starts on a source edge and ends 40 ps or more before its clock edge, less
    # than a UI earlier than it could
    assert writes[1] == pytest.approx(1350e-12)
    phase = (writes[1:] - 100e-12) / 125e-12
    assert np.allclose(phase, np.round(phase))
    lead = taking[1:] - writes[1:]
    assert np.all(lead >= 70e-12 - 1e-15) and np.all(lead < 195e-12)
    assert periods[9] - periods[8] == holds[8] and periods[2] - periods[1] == holds[1]
    assert end == pytest.approx(115e-12 + (periods[-1] + holds[-1]) * PERIOD + CLOCK[15] + PERIOD)
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.schedule([3, 4], [0, 1], CLOCK)
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.schedule(codes, holds, CLOCK[::-1])


def test_clock_delays_read_every_tap():
    # Tap t rises 60 ps + 20 ps a tap after each input rise, the register clock 25 ps after tap 0
    end = dly_mc.SETTLE + 3 * PERIOD
    time = np.arange(0, end, 1e-12)
    rises = np.arange(115e-12, end, PERIOD)
    columns = [np.zeros_like(time)] * 11
    clock = ramp_wave(time, sorted(np.concatenate([rises + 85e-12, rises + 85e-12 + PERIOD / 2])), 0.0)
    taps = [ramp_wave(time, sorted(np.concatenate([rises + delay, rises + delay + PERIOD / 2])), 0.0)
            for delay in 60e-12 + 20e-12 * np.arange(16)]
    data = np.column_stack([time] + columns + [clock] + taps) * np.array([1.0] + [VDD] * 28)
    delays = dly_mc.clock_delays(data, VDD)
    assert np.allclose(delays, 85e-12 + 20e-12 * np.arange(16), atol=0.05e-12)
    late = data.copy()
    late[:, 13] = 0.0
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.clock_delays(late, VDD)


def test_measure_reads_known_delays():
    codes = dly_mc.short_codes()
    data, writes, holds = synthetic_run(codes, lambda code: 100e-12 + 2.5e-12 * code,
                                        lambda code: 98e-12 + 2.5e-12 * code)
    rise, fall, _, _ = dly_mc.measure(data, codes, writes, holds, VDD)
    assert np.allclose(rise, 100 + 2.5 * np.array(codes), atol=0.01)
    assert np.allclose(fall, 98 + 2.5 * np.array(codes), atol=0.01)
    boundary, fine = dly_mc.steps(codes, rise, fall)
    assert boundary.size == 30 and fine.size == 14
    assert np.allclose(boundary, 2.5, atol=0.01) and np.allclose(fine, 2.5, atol=0.01)


def test_measure_reads_the_last_period_of_a_sweep():
    codes = list(range(20))
    holds = [0] + [3] * 19
    data, writes, holds = synthetic_run(codes, lambda code: 60e-12 + 3e-12 * code,
                                        lambda code: 61e-12 + 3e-12 * code, holds)
    rise, fall, _, _ = dly_mc.measure(data, codes, writes, holds, VDD)
    assert np.allclose(rise, 60 + 3 * np.array(codes), atol=0.01)
    assert np.allclose(fall, 61 + 3 * np.array(codes), atol=0.01)


def test_measure_follows_coarse_jumps():
    codes = [0, 7, 8, 47, 79, 120]
    data, writes, holds = synthetic_run(codes, lambda code: 100e-12 + 2.5e-12 * code,
                                        lambda code: 97e-12 + 2.5e-12 * code)
    rise, fall, _, _ = dly_mc.measure(data, codes, writes, holds, VDD)
    assert np.allclose(rise, 100 + 2.5 * np.array(codes), atol=0.01)
    assert np.allclose(fall, 97 + 2.5 * np.array(codes), atol=0.01)


def test_code_taken_a_period_late_fails():
    codes = dly_mc.short_codes()
    data, writes, holds = synthetic_run(codes, lambda code: 100e-12 + 2.5e-12 * code,
                                        lambda code: 98e-12 + 2.5e-12 * code, late=(23,))
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.measure(data, codes, writes, holds, VDD)


def test_measure_reads_phase_skew_on_both_edges():
    codes = dly_mc.short_codes()
    data, writes, holds = synthetic_run(codes, lambda code: 60e-12 + 2e-12 * code,
                                        lambda code: 63e-12 + 2e-12 * code,
                                        strobe_fall=lambda code: 61e-12 + 2e-12 * code,
                                        strobeb_fall=lambda code: 58.5e-12 + 2e-12 * code)
    _, _, skew_rise, skew_fall = dly_mc.measure(data, codes, writes, holds, VDD)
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
    bad.write_text(" ".join(["0"] * 29) + "\n1e-12 0 0 zero " + " ".join(["0"] * 25) + "\n")
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.read_waves(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0 0\n1e-12 0 0 0 0\n")
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.read_waves(short)


def test_missing_edge_fails():
    codes = dly_mc.short_codes()
    data, writes, holds = synthetic_run(codes, lambda code: 60e-12, lambda code: 62e-12)
    strobe = data.copy()
    strobe[:, 3] = 0.0
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.measure(strobe, codes, writes, holds, VDD)
    register = data.copy()
    register[:, 8] = 0.0
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.measure(register, codes, writes, holds, VDD)


def test_one_seed_is_not_pooled():
    with pytest.raises(dly_mc.MismatchError):
        dly_mc.pooled([np.array([1.0, 2.0])], [np.array([1.0])])

"""Delay switching check tests"""

import numpy as np
import pytest

import dly_switch_check as check

VDD = 0.7
PERIOD = 250e-12
PAD_FIRST = 115e-12
EDGE = 20e-12

# delays of strobe rise, strobe fall, strobeb rise, strobeb fall at two indices
DELAYS = {7: (139.4e-12, 138.7e-12, 137.2e-12, 131.7e-12),
          8: (141.7e-12, 140.3e-12, 140.3e-12, 135.4e-12)}
CHANGES = [(2.0e-9, 7, 8), (3.015625e-9, 8, 7)]
T_STOP = 4.28125e-9
REACH = 250e-12
T_END = T_STOP + REACH + 100e-12


def wave(t, rises, falls, start_high=False):
    # Linear edges centred on each crossing
    ramp = lambda times: np.clip((t[:, None] - np.asarray(times)[None, :]) / EDGE + 0.5, 0, 1).sum(axis=1)
    return VDD * (float(start_high) + ramp(rises) - ramp(falls))


def edges_for(displaced):
    """Output edge lists, with each change taking effect a period after it and the
    given (type, change) edges moved to a fixed delay"""
    pads = PAD_FIRST + PERIOD * np.arange(int(T_END / PERIOD) + 1)
    out = {kind: [] for kind in range(4)}
    for pad in pads:
        launches = (pad, pad + PERIOD / 2, pad + PERIOD / 2, pad)
        for kind, launch in enumerate(launches):
            index, moved = 7, None
            for number, (t_change, _, to) in enumerate(CHANGES):
                if launch >= t_change + PERIOD:
                    index = to
                    if moved is None and (kind, number) in displaced and launch < t_change + 2 * PERIOD:
                        moved = displaced[kind, number]
            out[kind].append(launch + (moved if moved is not None else DELAYS[index][kind]))
    return pads, out


def code_pins(t, stuck=None, inverted=None):
    """Gray code of the index on each pin, a pin moving 2 ps after the one below it"""
    start = CHANGES[0][1]
    pins = []
    for number, pin in enumerate(check.CODE_PINS):
        bit = len(check.CODE_PINS) - 1 - number
        level = lambda index: (index ^ (index >> 1)) >> bit & 1
        rises, falls = [], []
        for time, old, new in CHANGES:
            centre = time + bit * 2e-12 + EDGE / 2
            if level(new) > level(old):
                rises.append(centre)
            elif level(new) < level(old):
                falls.append(centre)
        if pin == stuck:
            pins.append(np.full_like(t, VDD * level(start)))
        elif pin == inverted:
            pins.append(VDD - wave(t, rises, falls, start_high=bool(level(start))))
        else:
            pins.append(wave(t, rises, falls, start_high=bool(level(start))))
    return pins


def write_case(folder, displaced, stop_at=T_END, plan_lines=None, stuck=None, inverted=None):
    t = np.arange(0.0, stop_at + 0.25e-12, 0.5e-12)
    pads, out = edges_for(displaced)
    dqs_t = wave(t, pads, pads + PERIOD / 2)
    strobe = wave(t, out[0], out[1])
    strobeb = wave(t, out[2], out[3], start_high=True)
    ck1_rises = np.array(out[0][4::4]) + 30e-12
    ck1 = wave(t, ck1_rises, ck1_rises + 2 * PERIOD)
    columns = np.column_stack([t, dqs_t, VDD - dqs_t, strobe, strobeb, ck1] + code_pins(t, stuck, inverted))
    np.savetxt(folder / "dly_switch_waves.txt", columns, fmt="%.9e")
    if plan_lines is None:
        plan_lines = [f"vdd {VDD}", f"t_stop_ps {T_STOP * 1e12}", f"t_end_ps {T_END * 1e12}",
                      f"reach_ps {REACH * 1e12}", "start 7"]
        plan_lines += [f"change {time * 1e12} {old} {new}" for time, old, new in CHANGES]
    (folder / "dly_switch_plan.txt").write_text("\n".join(plan_lines) + "\n")


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def test_wrong_way_edge_gives_its_distance(tmp_path, capsys):
    # A rising strobe edge 16.5 ps below index 7 on the way up, a strobeb fall 2 ps above index 8 on the way down
    write_case(tmp_path, {(0, 0): DELAYS[7][0] - 16.5e-12, (3, 1): DELAYS[8][3] + 2e-12})
    assert check.run(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["excursion_ps"] == pytest.approx(16.5, abs=0.05)
    assert values["worst_change_from"] == 7 and values["worst_change_to"] == 8
    assert values["runts"] == 0 and values["phase_errors"] == 0
    assert values["updates"] == 2
    # the displaced edge is still nearer the old delay, so the next one sets the latency
    assert values["latency_periods"] == pytest.approx((PAD_FIRST + 10 * PERIOD + DELAYS[8][0] - 2.0e-9) / PERIOD, abs=0.01)


def test_edges_between_old_and_new_give_zero(tmp_path, capsys):
    write_case(tmp_path, {(0, 0): DELAYS[7][0] + 1e-12, (2, 1): DELAYS[7][2] + 1e-12})
    assert check.run(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["excursion_ps"] == pytest.approx(0.0, abs=0.01)


def test_edge_past_the_new_delay_counts(tmp_path, capsys):
    # 2 ps beyond index 7 on the way down, on the falling strobe edge
    write_case(tmp_path, {(1, 1): DELAYS[7][1] - 2e-12})
    assert check.run(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["excursion_ps"] == pytest.approx(2.0, abs=0.05)
    assert values["worst_change_from"] == 8 and values["worst_change_to"] == 7


def test_each_edge_pairs_with_its_own_pad_edge():
    pads_rise = PAD_FIRST + PERIOD * np.arange(12)
    pads_fall = pads_rise + PERIOD / 2
    out = pads_rise[2:] + 120e-12
    delays, launched = check.launch_delays(out, pads_rise)
    assert np.allclose(delays, 120e-12)
    assert np.allclose(launched, pads_rise[2:])
    # the falling pad edges give another delay, so a swapped edge shows
    delays, _ = check.launch_delays(out, pads_fall)
    assert np.allclose(delays, 245e-12)


def test_late_first_pulse_is_not_settled():
    times = 1.5e-9 + PERIOD * np.arange(12)
    delays = np.full(12, 100e-12)
    delays[8:] = 102e-12
    delays[11] = 102.7e-12
    records, unsettled = check.track_updates(times, delays, np.array([3.0e-9]), 4.5e-9)
    assert records is None
    assert unsettled == [(1, "moved 0.70 ps")]


def test_one_edge_after_a_change_is_not_enough():
    times = 1.5e-9 + PERIOD * np.arange(12)
    delays = np.full(12, 100e-12)
    _, unsettled = check.track_updates(times, delays, np.array([3.1e-9]), 3.3e-9)
    assert unsettled == [(1, "fewer than two edges")]


def test_edge_moved_within_the_reach_is_not_settled():
    # The edge 150 ps after the change already has the new delay, inside a 250 ps reach
    times = 1.5e-9 + PERIOD * np.arange(12)
    delays = np.full(12, 100e-12)
    delays[7:] = 102e-12
    change = np.array([3.1e-9])
    _, unsettled = check.track_updates(times, delays, change, 4.5e-9, reach=REACH)
    assert unsettled == [(0, "moved 2.00 ps")]
    records, unsettled = check.track_updates(times, delays, change, 4.5e-9)
    assert unsettled == []
    assert records[0]["old"] == pytest.approx(100e-12)
    assert records[0]["new"] == pytest.approx(102e-12)


def test_code_pin_off_the_plan_fails(tmp_path, capsys):
    # code3 is the pin that moves between index 7 and 8
    write_case(tmp_path, {}, stuck="code3")
    assert check.run(tmp_path) == 1
    assert "code3" in capsys.readouterr().out
    # a pin of the other polarity, as from a swapped bit order
    write_case(tmp_path, {}, inverted="code6")
    assert check.run(tmp_path) == 1
    assert "code6" in capsys.readouterr().out


def test_runt_is_counted():
    rises = 1.3e-9 + PERIOD * np.arange(8)
    falls = rises + PERIOD / 2
    falls[3] = rises[3] + 40e-12
    widths = check.pulse_widths(rises, falls, 1.2e-9, 3.3e-9)
    assert len(widths) == 7
    assert sum(high < check.MIN_WIDTH for _, high, _ in widths) == 1
    assert sum(low < check.MIN_WIDTH for _, _, low in widths) == 0


def test_divider_slip_of_one_period():
    strobe = 1.4e-9 + PERIOD * np.arange(40)
    pads = strobe - 140e-12
    ck1 = np.array([strobe[4] + 30e-12, strobe[37] + 30e-12])
    shift, slips = check.divider_shift(ck1, strobe, pads, 1.45e-9, 11.5e-9)
    assert shift == pytest.approx(PERIOD)
    assert slips == 1
    ck1 = np.array([strobe[4] + 30e-12, strobe[36] + 30e-12])
    assert check.divider_shift(ck1, strobe, pads, 1.45e-9, 11.5e-9)[1] == 0


def test_stopped_run_fails(tmp_path, capsys):
    write_case(tmp_path, {}, stop_at=3.5e-9)
    assert check.run(tmp_path) == 1
    assert "stopped" in capsys.readouterr().out


def test_missing_files_fail(tmp_path):
    assert check.run(tmp_path) == 1
    write_case(tmp_path, {})
    (tmp_path / "dly_switch_waves.txt").unlink()
    assert check.run(tmp_path) == 1


HEAD = [f"vdd {VDD}", "t_stop_ps 4281.25", "t_end_ps 4631.25"]


@pytest.mark.parametrize("lines", [
    HEAD + ["reach_ps 250", "start 7", "change 2000 7 8", "change 3015.6 7 8"],
    HEAD[:2] + ["reach_ps 250", "start 7", "change 2000 7 8"],
    HEAD + ["start 7", "change 2000 7 8"],
    HEAD + ["reach_ps 250", "start 7", "change 2000 7 eight"],
    HEAD + ["reach_ps 250", "start 7", "change 5000 7 8"],
    HEAD + ["reach_ps 250", "start 7", "change 2000 7 128"],
    HEAD + ["reach_ps 300", "start 7", "change 2000 7 8"],
    HEAD + ["reach_ps 400", "start 7", "change 2000 7 8"],
])
def test_garbled_plan_fails(tmp_path, lines):
    write_case(tmp_path, {}, plan_lines=lines)
    assert check.run(tmp_path) == 1

"""Model parameter extraction tests"""

import numpy as np
import pytest

import lane
import model_params as mp
import svh


# Crossings and tables

def test_crossings_both_directions():
    t = np.arange(0.0, 10.0, 1.0)
    v = np.array([0, 0, 1, 1, 0, 0, 1, 1, 1, 0], dtype=float)
    assert np.allclose(mp.crossings(t, v, 0.5, True), [1.5, 5.5])
    assert np.allclose(mp.crossings(t, v, 0.5, False), [3.5, 8.5])


def test_first_after_and_missing():
    assert mp.first_after(np.array([1.0, 5.0, 9.0]), 4.0, "edge") == 5.0
    with pytest.raises(mp.DeckError):
        mp.first_after(np.array([1.0, 2.0]), 4.0, "edge")


def test_load_table_rejects_garbage(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n3 x\n")
    with pytest.raises(mp.DeckError):
        mp.load_table(path, 2)
    path.write_text("1 2 3\n4 5 6\n")
    with pytest.raises(mp.DeckError):
        mp.load_table(path, 2)
    with pytest.raises(mp.DeckError):
        mp.load_table(tmp_path / "missing.txt", 2)


# Delay code

def test_gray_code_of_index():
    assert mp.gray_code(0) == 0
    assert mp.gray_code(1) == 0b0000001
    assert mp.gray_code(7) == 0b0000100
    assert mp.gray_code(8) == 0b0001100
    assert mp.gray_code(47) == 0b0111000
    assert mp.gray_code(48) == 0b0101000
    assert mp.gray_code(64) == 0b1100000
    assert mp.gray_code(120) == 0b1000100
    assert mp.gray_code(127) == 0b1000000


def test_gray_code_steps_one_bit():
    codes = [mp.gray_code(index) for index in range(128)]
    assert sorted(codes) == list(range(128))
    for index in range(127):
        assert bin(codes[index] ^ codes[index + 1]).count("1") == 1, f"index {index} to {index + 1}"


def test_gray_code_keeps_the_coarse_field():
    for index in range(128):
        coarse = index >> 3
        assert mp.gray_code(index) >> 3 == coarse ^ (coarse >> 1)


def test_gray_index_inverts_the_code():
    assert [mp.gray_index(mp.gray_code(index)) for index in range(128)] == list(range(128))
    assert mp.gray_index(0b0111000) == 47
    assert mp.gray_index(0b1000000) == 127


@pytest.mark.parametrize("value", [-1, 128])
def test_gray_code_out_of_range_fails(value):
    with pytest.raises(ValueError):
        mp.gray_code(value)
    with pytest.raises(ValueError):
        mp.gray_index(value)


def test_lane_takes_the_logic_code_of_its_index():
    lane.check_delay_code(120, 0b1000100)
    # the coarse Gray field over a binary fine field is another index
    with pytest.raises(SystemExit, match="index 127"):
        lane.check_delay_code(120, 0b1000000)
    with pytest.raises(SystemExit, match="trained index 48"):
        lane.check_delay_code(48, 0b0111000)


def test_thin_keeps_corners():
    tau = np.arange(0.0, 101.0)
    values = np.clip((tau - 40.0) / 20.0, 0.0, 1.0)
    keep = mp.thin(tau, values, tolerance=1e-6)
    assert 40 in tau[keep] and 60 in tau[keep]
    assert keep.size <= 5
    rebuilt = np.interp(tau, tau[keep], values[keep])
    assert np.max(np.abs(rebuilt - values)) < 1e-6


def test_settle_tail_ends_on_target():
    values = np.linspace(0.0, 0.69, 1024)
    settled = mp.settle_tail(values, 0.7)
    assert settled[-1] == pytest.approx(0.7)
    assert np.allclose(settled[:800], values[:800])


# Switching coefficients

def fixture_tables(vddq=0.7, r_up=50.0, r_down=40.0, ccomp=20e-15):
    """Linear pull-up and pull-down, switched by ramps, into the two 50 ohm fixtures"""
    v = np.arange(-0.2, vddq + 0.2001, 0.005)
    pull_up = (vddq - v) / r_up
    pull_down = -v / r_down
    t = np.arange(0.0, 1000.0, 1.0)
    ku = np.clip((t - 200.0) / 30.0, 0.0, 1.0)
    kd = 1.0 - ku
    # steady solution of each fixture at each time, the capacitor left out of the fixtures
    g = ku / r_up + kd / r_down
    pad_g = ku * vddq / r_up / (g + 1 / 50.0)
    pad_q = (ku * vddq / r_up + vddq / 50.0) / (g + 1 / 50.0)
    return {"v": v, "pull_up": pull_up, "pull_down": pull_down, "t_ps": t, "pad_g": pad_g,
            "pad_q": pad_q, "ccomp_f": ccomp, "edge_ps": {"rise": 200.0, "fall": 600.0}}, ku


def test_switching_recovers_the_ramp():
    tables, ku = fixture_tables(ccomp=0.0)
    tau, up, down = mp.switching(tables, 0.7, "rise")
    expected = np.interp(200.0 + tau, tables["t_ps"], ku)
    assert np.allclose(up[3:-3], expected[3:-3], atol=1e-6)
    assert np.allclose(down[3:-3], 1.0 - expected[3:-3], atol=1e-6)
    assert up[0] == 0.0 and up[-1] == 1.0 and down[0] == 1.0 and down[-1] == 0.0


def test_switching_swapped_fixtures_fail_the_check():
    tables, ku = fixture_tables(ccomp=0.0)
    tables["pad_g"], tables["pad_q"] = tables["pad_q"], tables["pad_g"]
    tau, up, down = mp.switching(tables, 0.7, "rise")
    expected = np.interp(200.0 + tau, tables["t_ps"], ku)
    assert np.max(np.abs(up[3:-3] - expected[3:-3])) > 0.1


# Strobe path composition

def test_compose_adds_fine_to_tap():
    coarse = np.vstack([100.0 + 17.0 * np.arange(16), 101.0 + 17.5 * np.arange(16)])
    fine = np.vstack([2.0 * np.arange(8), 2.2 * np.arange(8)])
    table = mp.compose(coarse, fine)
    assert table.shape == (2, 128)
    assert table[0, 8 * 5 + 3] == pytest.approx(100.0 + 85.0 + 6.0)
    assert table[1, 8 * 5 + 3] == pytest.approx(101.0 + 87.5 + 6.6)


def test_change_adds_the_chain_to_tap_0():
    delay = np.array([300.0, 310.0])
    arrival = np.vstack([10.0 + 17.0 * np.arange(16), 11.0 + 17.0 * np.arange(16)])
    # the same pulse with every stage 10% slower
    moved = (delay * 1.1, arrival * 1.1)
    result = mp.change(moved, (delay, arrival))
    assert result[0, 0] == pytest.approx(30.0)
    assert result[0, 7] == pytest.approx(30.0)
    assert result[0, 120] == pytest.approx(30.0 + 0.1 * 17.0 * 15)
    assert result[1, 8] == pytest.approx(31.0 + 0.1 * 17.0)
    # and faster the other way
    assert mp.change((delay, arrival), moved)[0, 120] == pytest.approx(-(30.0 + 0.1 * 17.0 * 15))


# Strobe path run on a made-up toggling strobe

STROBE_SLOTS = [("settle", 0, 0.0, 200.0), ("fine", 0, 0.0, 1250.0), ("fine", 3, 0.0, 750.0),
                ("taps", 120, 0.0, 1250.0)]
FAR_END_PS = 100.0


def square(t, rises, falls, low, high, ramp=10.0):
    """Waveform that starts low and ramps to high at each rise and back at each fall"""
    events = sorted([(time, high) for time in rises] + [(time, low) for time in falls])
    times, levels, level = [t[0]], [low], low
    for time, new in events:
        times += [time - ramp / 2, time + ramp / 2]
        levels += [level, new]
        level = new
    return np.interp(t, times + [t[-1] + 1.0], levels + [level])


def write_strobe_run(folder, slots, timing, drop=None):
    """Far-end train, taps and strobe buffer outputs. timing(slot, rising, number) gives the
    insertion delay, the arrival at tap 0 and the tap step of an edge entering in that slot.
    drop = (tap, rising, number) leaves out one edge at a tap, or at the output as tap 16."""
    starts, stop = mp.dly_slot_starts(slots)
    t = np.arange(0.0, stop, 0.5)
    edges = {True: [], False: []}
    for time, edge in mp.dly_train(slots):
        edges[edge == "rise"].append(time + FAR_END_PS)
    taps = {True: [[] for _ in range(16)], False: [[] for _ in range(16)]}
    outputs = {True: [], False: []}
    for rising in (True, False):
        for number, edge_in in enumerate(edges[rising]):
            slot = int(np.searchsorted(starts, edge_in, side="right") - 1)
            delay, first, step = timing(slot, rising, number)
            for tap in range(16):
                if (tap, rising, number) != drop:
                    taps[rising][tap].append(edge_in + first + step * tap)
            if (16, rising, number) != drop:
                outputs[rising].append(edge_in + delay)
    difference = square(t, edges[True], edges[False], -0.15, 0.15)
    clk = square(t, outputs[True], outputs[False], 0.0, 0.7)
    clkb = square(t, outputs[False], outputs[True], 0.0, 0.7)
    columns = [t * 1e-12, np.full_like(t, 0.7), 0.35 + difference, 0.35 - difference, clk, clkb]
    columns += [square(t, taps[True][tap], taps[False][tap], 0.0, 0.7) for tap in range(16)]
    np.savetxt(folder / "model_dly.txt", np.column_stack(columns))


def plain_timing(slot, rising, number):
    delay = {1: 150.0, 2: 162.0, 3: 460.0}.get(slot, 150.0)
    return delay - (0.0 if rising else 9.0), 30.0 if rising else 28.0, 20.0 if rising else 19.0


def test_dly_train_toggles_every_ui_after_the_settle_slot():
    train = mp.dly_train(STROBE_SLOTS)
    assert train[0] == (200.0 + mp.DLY_TRAIN_START_PS, "rise")
    assert train[1] == (200.0 + mp.DLY_TRAIN_START_PS + mp.UI_PS, "fall")
    assert [edge for _, edge in train[:4]] == ["rise", "fall", "rise", "fall"]
    assert len(train) == int((3450.0 - 200.0 - mp.DLY_TRAIN_START_PS) // mp.UI_PS) + 1


def test_strobe_run_known_answer(tmp_path):
    write_strobe_run(tmp_path, STROBE_SLOTS, plain_timing)
    run = mp.StrobeRun(tmp_path, 0.7, STROBE_SLOTS)
    assert np.allclose(run.delays(1), [150.0, 141.0], atol=0.05)
    assert np.allclose(run.delays(2), [162.0, 153.0], atol=0.05)
    delay, arrival = run.arrivals(3)
    assert np.allclose(delay, [460.0, 451.0], atol=0.05)
    assert np.allclose(arrival[0], 30.0 + 20.0 * np.arange(16), atol=0.05)
    assert np.allclose(arrival[1], 28.0 + 19.0 * np.arange(16), atol=0.05)


def test_strobe_run_reads_the_last_pulses(tmp_path):
    def timing(slot, rising, number):
        delay, first, step = plain_timing(slot, rising, number)
        # the first edges of the long slot come out late, as after a code change
        return delay + (25.0 if slot == 1 and number < 2 else 0.0), first, step

    write_strobe_run(tmp_path, STROBE_SLOTS, timing)
    run = mp.StrobeRun(tmp_path, 0.7, STROBE_SLOTS)
    assert np.allclose(run.delays(1), [150.0, 141.0], atol=0.05)


@pytest.mark.parametrize("shift", [2.0, -2.0])
def test_strobe_run_unsettled_slot_fails(tmp_path, shift):
    last = last_whole_edge(True, 1450.0, 750.0, 162.0)

    def timing(slot, rising, number):
        delay, first, step = plain_timing(slot, rising, number)
        return delay + (shift if rising and number == last - 1 else 0.0), first, step

    write_strobe_run(tmp_path, STROBE_SLOTS, timing)
    run = mp.StrobeRun(tmp_path, 0.7, STROBE_SLOTS)
    with pytest.raises(mp.DeckError, match="settled"):
        run.delays(2)


def last_whole_edge(rising, slot_start, length, delay):
    inputs = [time + FAR_END_PS for time, edge in mp.dly_train(STROBE_SLOTS) if (edge == "rise") == rising]
    return max(number for number, time in enumerate(inputs) if slot_start < time < slot_start + length - delay)


@pytest.mark.parametrize("rising", [True, False])
def test_strobe_run_missing_output_edge_fails(tmp_path, rising):
    last = last_whole_edge(rising, 1450.0, 750.0, 162.0 if rising else 153.0)
    write_strobe_run(tmp_path, STROBE_SLOTS, plain_timing, drop=(16, rising, last))
    run = mp.StrobeRun(tmp_path, 0.7, STROBE_SLOTS)
    with pytest.raises(mp.DeckError, match="lost"):
        run.delays(2)


@pytest.mark.parametrize("tap", [0, 7])
def test_strobe_run_missing_tap_edge_fails(tmp_path, tap):
    last = last_whole_edge(True, 2200.0, 1250.0, 460.0)
    write_strobe_run(tmp_path, STROBE_SLOTS, plain_timing, drop=(tap, True, last))
    run = mp.StrobeRun(tmp_path, 0.7, STROBE_SLOTS)
    with pytest.raises(mp.DeckError, match="lost"):
        run.arrivals(3)


def test_delay_tables_compose_from_the_train(tmp_path):
    slots = mp.DLY_SLOTS

    # 4 ps fine steps rising and 3 ps falling, a chain 10% slower at the low supply
    def timing(slot, rising, number, warm=False):
        kind, code, offset, _ = slots[slot]
        scale = 1.0 - 2.5 * offset + (0.05 if warm else 0.0)
        first, step = 30.0 * scale, (20.0 if rising else 19.0) * scale
        if kind == "taps":
            return first + 15 * step + 120.0, first, step
        return first + 120.0 * scale + (4.0 if rising else 3.0) * code, first, step

    main, warm = tmp_path / "main", tmp_path / "warm"
    main.mkdir()
    warm.mkdir()
    write_strobe_run(main, slots, timing)
    write_strobe_run(warm, mp.DLY_SLOTS_TEMPERATURE, lambda slot, rising, number: timing(slot, rising, number, True))
    tables = mp.delay_tables(main, 0.7, warm, 20.0)
    assert np.allclose(tables["fine_ps"][0], 4.0 * np.arange(8), atol=0.05)
    assert np.allclose(tables["fine_ps"][1], 3.0 * np.arange(8), atol=0.05)
    assert tables["rise"][8 * 5 + 3] == pytest.approx(150.0 + 100.0 + 12.0, abs=0.1)
    assert tables["fall"][8 * 5 + 3] == pytest.approx(150.0 + 95.0 + 9.0, abs=0.1)
    assert tables["rise"][120] == pytest.approx(30.0 + 300.0 + 120.0, abs=0.1)
    # 40 mV moves the whole path by 10%, so index 0 by 15 ps and tap 15 by 30 ps more. The
    # sensitivity is the slowdown per mV of supply drop.
    assert tables["ps_per_mv"][0] == pytest.approx(15.0 / 40.0, abs=0.01)
    assert tables["ps_per_mv"][120] == pytest.approx(45.0 / 40.0, abs=0.01)
    assert tables["ps_per_c"][0] == pytest.approx(7.5 / 20.0, abs=0.01)


def test_delay_tables_wait_for_the_registered_fine_code(tmp_path):
    slots = mp.DLY_SLOTS
    starts, _ = mp.dly_slot_starts(slots)
    inputs = {True: [], False: []}
    for time, edge in mp.dly_train(slots):
        inputs[edge == "rise"].append(time + FAR_END_PS)

    # A fine code reaches the output one strobe period after the rising edge that takes it, on
    # a path about as long as at ss
    def timing(slot, rising, number, warm=False):
        kind, code, _, _ = slots[slot]
        if kind == "fine" and inputs[rising][number] < starts[slot] + 40.0 + 2 * mp.UI_PS:
            code = slots[slot - 1][1]
        first, step = 30.0, 20.0 if rising else 19.0
        if kind == "taps":
            return first + 15 * step + 120.0, first, step
        return first + 120.0 + (4.0 if rising else 3.0) * code, first, step

    main, warm = tmp_path / "main", tmp_path / "warm"
    main.mkdir()
    warm.mkdir()
    write_strobe_run(main, slots, timing)
    write_strobe_run(warm, mp.DLY_SLOTS_TEMPERATURE, timing)
    tables = mp.delay_tables(main, 0.7, warm, 20.0)
    assert np.allclose(tables["fine_ps"][0], 4.0 * np.arange(8), atol=0.05)
    assert np.allclose(tables["fine_ps"][1], 3.0 * np.arange(8), atol=0.05)


# Sampler figures from made-up deck outputs

def write_sampler_files(folder, polarity=1, tau=2.0, offset=1.0, hysteresis=4.0, delay=3.0, width=20.0):
    t = np.arange(0.0, 1550.0, 0.1)
    clock = np.zeros_like(t)
    q = np.zeros_like(t)
    qb = np.zeros_like(t)
    edges = 250.0 * np.arange(1, 7) + 2.0
    for edge in edges:
        clock[(t >= edge) & (t < edge + 105)] = 0.7
    levels = [30.0, -30.0, 15.0, -15.0, 30.0]
    thresholds = {-30: offset + hysteresis, 30: offset - hysteresis}
    (q if polarity == 1 else qb)[:] = 0.7
    for number in range(1, len(levels)):
        edge, level = edges[number], levels[number]
        history = 30 if levels[number - 1] > 0 else -30
        overdrive = abs(level - thresholds[history]) * 1e-3
        when = edge + 20.0 - tau * np.log(overdrive / 1e-3)
        target = q if (level > 0) == (polarity == 1) else qb
        other = qb if target is q else q
        target[t >= when] = 0.7
        other[t >= when] = 0.0
    np.savetxt(folder / "model_sampler_resolve.txt",
               np.column_stack([t * 1e-12, clock, q, qb, np.full_like(t, 0.35), np.full_like(t, 0.35)]))
    np.savetxt(folder / "model_sampler_offset.txt",
               np.array([[-30, thresholds[-30]], [30, thresholds[30]]]))
    rows = []
    flips = [252.0 + delay, 252.0 + delay, 252.0 + delay + width / 4, 252.0 + delay - width / 4]
    for case, ((early, late), flip) in enumerate(zip([(-30, 30), (30, -30), (-20, 60), (-60, 20)], flips)):
        rows.append([early, late, flip - 0.5, flip + 0.5, flip])
        ts = np.arange(0.0, 420.0, 0.5)
        pad = np.where(ts < flip + 4.0, 0.35 + early * 1e-3, 0.35 + late * 1e-3)
        clk = np.where((ts >= 252.0) & (ts < 357.0), 0.7, 0.0)
        np.savetxt(folder / f"model_sampler_step_{case}", np.column_stack([ts * 1e-12, clk, pad]))
    np.savetxt(folder / "model_sampler_aperture.txt", np.array(rows))


def test_sampler_figures_known_answer(tmp_path):
    write_sampler_files(tmp_path, tau=2.0, offset=1.0, hysteresis=4.0, delay=3.0, width=20.0)
    result = mp.sampler_figures(tmp_path, 0.7)
    assert result["offset_mv"] == pytest.approx(1.0)
    assert result["hysteresis_mv"] == pytest.approx(4.0)
    assert result["tau_ps"] == pytest.approx(2.0, rel=0.05)
    assert result["polarity"] == 1
    # the pad crosses 4 ps after the source step, and the clock edge sits at 252 ps
    assert result["delay_ps"] == pytest.approx(7.0, abs=0.6)
    assert result["aperture_ps"] == pytest.approx(20.0, abs=1.0)


def test_sampler_inverted_decisions_give_negative_polarity(tmp_path):
    write_sampler_files(tmp_path, polarity=-1)
    assert mp.sampler_figures(tmp_path, 0.7)["polarity"] == -1


def test_sampler_missing_history_fails(tmp_path):
    write_sampler_files(tmp_path)
    np.savetxt(tmp_path / "model_sampler_offset.txt", np.array([[-30, 2.0], [-30, 1.0]]))
    with pytest.raises(mp.DeckError):
        mp.sampler_figures(tmp_path, 0.7)


def test_sampler_threshold_at_search_end_fails(tmp_path):
    write_sampler_files(tmp_path)
    np.savetxt(tmp_path / "model_sampler_offset.txt", np.array([[-30, 7.75], [30, -3.0]]))
    with pytest.raises(mp.DeckError, match="end of its search"):
        mp.sampler_figures(tmp_path, 0.7)


def test_sampler_step_time_at_search_end_fails(tmp_path):
    write_sampler_files(tmp_path)
    rows = np.loadtxt(tmp_path / "model_sampler_aperture.txt")
    rows[2, 2:] = [292.75, 294.0, 292.75]
    np.savetxt(tmp_path / "model_sampler_aperture.txt", rows)
    with pytest.raises(mp.DeckError, match="end of its search"):
        mp.sampler_figures(tmp_path, 0.7)


# Vref table

def write_vref(folder, taps, codes):
    folder.joinpath("model_vref_taps.txt").write_text(
        "".join(f"v(xvref.t{code}) = {value:.7e}\n" for code, value in enumerate(taps)))
    for code, value in codes.items():
        folder.joinpath(f"model_vref_code{code}.txt").write_text(f"vref = {value:.7e}\n")


def test_vref_table_reads_every_tap(tmp_path):
    taps = 0.7 * (0.2 + 0.6 * np.arange(64) / 64)
    write_vref(tmp_path, taps, {0: taps[0], 32: taps[32], 63: taps[63]})
    assert np.allclose(mp.vref_table(tmp_path), taps)


def test_vref_table_path_off_its_tap_fails(tmp_path):
    taps = 0.7 * (0.2 + 0.6 * np.arange(64) / 64)
    write_vref(tmp_path, taps, {0: taps[0], 32: taps[32] - 2e-3, 63: taps[63]})
    with pytest.raises(mp.DeckError):
        mp.vref_table(tmp_path)


def test_vref_table_missing_tap_fails(tmp_path):
    taps = 0.7 * (0.2 + 0.6 * np.arange(64) / 64)
    write_vref(tmp_path, taps[:63], {0: taps[0], 32: taps[32], 63: taps[62]})
    with pytest.raises(mp.DeckError):
        mp.vref_table(tmp_path)


# Parameter include

def small_params():
    params = {name: 1.0 for name, kind in svh.SCALARS.items() if kind == "real"}
    params.update({name: 3 for name, kind in svh.SCALARS.items() if kind in ("int", "longint")})
    params["CORNER"] = "tt"
    params["STEP_POINTS"] = 10
    params["RISE_CURRENT_POINTS"] = 4
    for name, size in svh.TABLES.items():
        count = params[size] if isinstance(size, str) else size
        params[name] = np.linspace(-1.0, 1.0, count)
    return params


def test_svh_round_trip(tmp_path):
    params = small_params()
    svh.write(tmp_path / "p.svh", params, ["title"])
    back = svh.read(tmp_path / "p.svh")
    assert back["CORNER"] == "tt"
    assert back["STEP_POINTS"] == 10
    assert np.allclose(back["VREF_V"], params["VREF_V"])
    assert np.allclose(back["STEP_RISE_V"], params["STEP_RISE_V"])


def test_svh_refuses_wrong_sizes_and_gaps(tmp_path):
    params = small_params()
    params["VREF_V"] = params["VREF_V"][:63]
    with pytest.raises(ValueError):
        svh.write(tmp_path / "p.svh", params, ["title"])
    params = small_params()
    del params["SAMPLER_POLARITY"]
    with pytest.raises(ValueError):
        svh.write(tmp_path / "p.svh", params, ["title"])
    params = small_params()
    params["V_LOW_V"] = float("nan")
    with pytest.raises(ValueError):
        svh.write(tmp_path / "p.svh", params, ["title"])


def test_svh_read_rejects_garbled(tmp_path):
    svh.write(tmp_path / "p.svh", small_params(), ["title"])
    text = (tmp_path / "p.svh").read_text()
    (tmp_path / "cut.svh").write_text(text.replace("};\n", "", 1))
    with pytest.raises(ValueError):
        svh.read(tmp_path / "cut.svh")
    (tmp_path / "bad.svh").write_text(text.replace("localparam real V_LOW_V", "localparam real V_LOW_V x"))
    with pytest.raises(ValueError):
        svh.read(tmp_path / "bad.svh")


# Lane bench helpers

def test_raw_compare_finds_latency_and_errors():
    rng = np.random.default_rng(3)
    sent = rng.integers(0, 2, size=(1200, 9))
    received = np.vstack([rng.integers(0, 2, size=(37, 9)), sent])
    errors, bits, latency = lane.raw_compare(sent, received)
    assert (errors, latency) == (0, 37 + 8)
    assert bits == (1200 - 8) * 9 or bits == lane.RAW_COMPARE_UI * 9
    received[37 + 100, 4] ^= 1
    received[37 + 101, 8] ^= 1
    assert lane.raw_compare(sent, received)[0] == 2


def test_raw_compare_inverted_lanes_all_wrong():
    rng = np.random.default_rng(4)
    sent = rng.integers(0, 2, size=(1200, 9))
    received = np.vstack([np.zeros((20, 9), dtype=int), 1 - sent])
    errors, bits, _ = lane.raw_compare(sent, received)
    assert errors > 0.4 * bits


def test_pwl_time_holds_the_last_value_past_the_run():
    points = lane.pwl_bits([1, 1, 0, 1], 1e-9, 1e-9, 20e-12, 0.7)
    text = lane.pwl_time(points)
    assert text.startswith("pwl(time, ") and text.endswith(")")
    values = [float(field) for field in text[len("pwl(time, "):-1].split(",")]
    times, levels = values[0::2], values[1::2]
    assert np.allclose(times[:5], [0, 3e-9, 3.02e-9, 4e-9, 4.02e-9])
    assert np.allclose(levels[:5], [0.7, 0.7, 0, 0, 0.7])
    assert times[-1] > lane.TSTOP and levels[-1] == levels[-2]
    assert np.all(np.diff(times) > 0)


def test_pwl_text_lists_plain_number_pairs():
    points = lane.pwl_bits([1, 0], 1e-9, 1e-9, 20e-12, 0.7)
    text = lane.pwl_text(points)
    assert "(" not in text and "np." not in text
    values = [float(field) for field in text.split()]
    assert np.allclose(values[:6], [0, 0.7, 2e-9, 0.7, 2.02e-9, 0])


def test_lane_segment_finds_the_rotated_prbs(tmp_path):
    import measure
    count = 8 * 40
    base = measure.prbs7(count + 200)
    lines = np.array([base[17 * line:17 * line + count] for line in range(8)]).T
    encoded, dbi = measure.dbi_ac_encode(lines)
    idle = np.zeros((48, 9), dtype=int)
    stream = np.vstack([idle, np.column_stack([encoded, dbi])])
    rows = np.column_stack([np.arange(stream.shape[0]), stream])
    np.savetxt(tmp_path / "model_bits.txt", rows, fmt="%d")
    start, lanes = lane.lane_segment(tmp_path)
    assert start == 48
    assert np.array_equal(lanes[:, :8] ^ lanes[:, 8:9], lines[:lane.N_WORDS * 8])


def test_lane_segment_refuses_other_patterns(tmp_path):
    rng = np.random.default_rng(5)
    stream = rng.integers(0, 2, size=(600, 9))
    np.savetxt(tmp_path / "model_bits.txt", np.column_stack([np.arange(600), stream]), fmt="%d")
    with pytest.raises(SystemExit):
        lane.lane_segment(tmp_path)


def test_vref_offsets_per_word():
    t = np.arange(0.0, 40e-9, 1e-12)
    vref = np.full_like(t, 0.35)
    vref[(t > 10e-9 + 3 * 8 * 125e-12) & (t < 10e-9 + 4 * 8 * 125e-12)] += 2e-3
    offsets = lane.vref_offsets(t, vref, 10e-9, 128, 0.35)
    assert offsets.size == 16
    assert offsets[3] == pytest.approx(2e-3, rel=0.05)
    assert np.max(np.abs(np.delete(offsets, 3))) < 1e-4


# Supply network from the netlist

PDN = """* VDDQ supply network
.subckt pdn_vddq vddq_ext vddq vss
Lbump vddq_ext bump 40p $ bump and interposer inductance
Rbump bump vddq 30m $ bump and interposer resistance
Cdec1 vddq dec1 {25p*cscale} $ unit
Rdec1 dec1 vss {4*rscale}
Cpar1 dec1 vss {0.15f*cscale}
Cdec2 vddq dec2 {25p*cscale}
Rdec2 dec2 vss {4*rscale}
.ends pdn_vddq
"""


def test_spice_values():
    assert mp.spice_value("30m", {}) == pytest.approx(0.03)
    assert mp.spice_value("{25p*cscale}", {"cscale": 1.2}) == pytest.approx(30e-12)
    assert mp.spice_value("1meg", {}) == pytest.approx(1e6)
    with pytest.raises(mp.DeckError):
        mp.spice_value("{25p*unknown}", {})


def test_supply_network_known_answer(tmp_path):
    (tmp_path / "cells.spice").write_text(PDN)
    result = mp.supply_network(tmp_path / "cells.spice", {"cscale": 0.8, "rscale": 1.2})
    assert result["bump_h"] == pytest.approx(40e-12)
    assert result["bump_ohm"] == pytest.approx(0.03)
    assert result["decap_f"] == pytest.approx(2 * 25e-12 * 0.8)
    assert result["damp_ohm"] == pytest.approx(4 * 1.2 / 2)


def test_supply_network_missing_parts_fail(tmp_path):
    (tmp_path / "cells.spice").write_text(PDN.replace("Rdec1 dec1 vss {4*rscale}\n", "").replace(
        "Rdec2 dec2 vss {4*rscale}\n", ""))
    with pytest.raises(mp.DeckError):
        mp.supply_network(tmp_path / "cells.spice", {"cscale": 1.0, "rscale": 1.0})
    (tmp_path / "cells.spice").write_text("* nothing\n")
    with pytest.raises(mp.DeckError):
        mp.supply_network(tmp_path / "cells.spice", {"cscale": 1.0, "rscale": 1.0})


# Channel responses from a made-up channel run

def synthetic_channel(tmp_path, swing=0.7, quick_slow=15.0):
    t = np.arange(0.0, mp.CHANNEL_STOP_PS + 1.0, 1.0)
    tau = np.arange(mp.STEP_POINTS, dtype=float)

    def step(delay, edge=30.0):
        return np.clip((tau - delay) / edge, 0.0, 1.0)

    rise, fall = swing * step(60.0), -swing * step(63.0)
    quick_rise, quick_fall = swing * step(60.0 + quick_slow), -swing * step(63.0 + quick_slow)
    cross = 0.02 * np.exp(-((tau - 80.0) / 10.0) ** 2)
    far = np.zeros_like(t)
    events = [(mp.CHANNEL_RISE_PS, rise), (mp.CHANNEL_FALL_PS, fall),
              (mp.CHANNEL_XRISE_PS, cross), (mp.CHANNEL_XFALL_PS, -cross),
              (mp.CHANNEL_QFALL_PS - mp.UI_PS, rise), (mp.CHANNEL_QFALL_PS, quick_fall),
              (mp.CHANNEL_HIGH_PS, rise),
              (mp.CHANNEL_QRISE_PS - mp.UI_PS, fall), (mp.CHANNEL_QRISE_PS, quick_rise)]
    for start, table in events:
        far += np.interp(t - start, tau, table, left=0.0, right=table[-1])
    near = np.clip(far * 1.0, 0, None)
    strobe = np.zeros_like(t)
    for edge in range(mp.STROBE_EDGES):
        table = fall if edge % 2 else rise
        strobe += np.interp(t - mp.CHANNEL_RISE_PS - mp.UI_PS * edge, tau, table, left=0.0, right=table[-1])
    data = np.column_stack([t * 1e-12, near, far, far * 0, far * 0, strobe, swing - strobe])
    np.savetxt(tmp_path / "model_channel.txt", data)
    return rise, fall, quick_rise, quick_fall, cross


def test_channel_responses_known_answer(tmp_path):
    rise, fall, quick_rise, quick_fall, cross = synthetic_channel(tmp_path)
    result = mp.channel_responses(tmp_path)
    assert np.allclose(result["rise"][:800], rise[:800], atol=1e-6)
    assert np.allclose(result["fall"][:800], fall[:800], atol=1e-6)
    assert np.allclose(result["qrise"][:800], quick_rise[:800], atol=1e-6)
    assert np.allclose(result["qfall"][:800], quick_fall[:800], atol=1e-6)
    assert np.allclose(result["xrise"][:800], cross[:800], atol=1e-6)
    assert result["far_delay_ps"] == pytest.approx(75.0, abs=0.1)
    # the strobe crosses mid-swing 15 ps into the 30 ps ramps that start 60 and 63 ps after its edges
    assert result["strobe_far_ps"] == pytest.approx(76.5, abs=0.2)
    assert result["strobe_skew_ps"] == pytest.approx(-3.0, abs=0.2)


def test_channel_responses_unsettled_step_fails(tmp_path):
    synthetic_channel(tmp_path)
    data = np.loadtxt(tmp_path / "model_channel.txt")
    data[:, 2] *= np.where(data[:, 0] > mp.CHANNEL_RISE_PS * 1e-12, 1.0 + 1e-4 * (data[:, 0] * 1e12
                                                                                  - mp.CHANNEL_RISE_PS), 1.0)
    np.savetxt(tmp_path / "model_channel.txt", data)
    with pytest.raises(mp.DeckError):
        mp.channel_responses(tmp_path)


"""IBIS writer, reader and comparison measures"""

import shutil
from pathlib import Path

import numpy as np
import pytest

import ibis_bench
import ibis_gen

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "ibis" / "kradex_dq.ibs"

VDDQ = 0.7
R_DOWN = 40.0
R_UP = 50.0
R_OFF = 1e3
PAD_F = 150e-15


# A resistor driver: pull-down to ground, pull-up to vddq, and a leak to ground with every
# segment off, all as the deck writes them (grid voltage, current out of the driver)

def write_sweep(path, *currents):
    grid = ibis_gen.GRID
    np.savetxt(path, np.column_stack([grid] + [current(grid) for current in currents]), fmt="%.9e")


def ramp_wave(t_ps, start, low, high, length=40.0):
    return low + (high - low) * np.clip((t_ps - start) / length, 0.0, 1.0)


def resistor_run(folder, swap=False, scale=1.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    down, up = (R_UP, R_DOWN) if swap else (R_DOWN, R_UP)
    down, up = down * scale, up * scale
    off = lambda v: -v / R_OFF  # noqa: E731
    write_sweep(folder / "ibis_pulldown.txt", lambda g: -g / down + off(g))
    write_sweep(folder / "ibis_pullup.txt", lambda g: g / up + off(VDDQ - g))
    write_sweep(folder / "ibis_off.txt", off, lambda g: off(VDDQ - g))

    # Pad 10 ps after each input edge, a 40 ps ramp between the divider levels of the fixtures
    t = np.arange(0.0, 951.0)
    high_g = VDDQ * R_OFF * 50.0 / (R_OFF * 50.0 + up * (R_OFF + 50.0))
    low_q = VDDQ * (down * R_OFF / (down + R_OFF)) / (down * R_OFF / (down + R_OFF) + 50.0)
    pad_g = ramp_wave(t, 110.0, 0.0, high_g) + ramp_wave(t, 610.0, 0.0, -high_g)
    pad_q = ramp_wave(t, 110.0, low_q, VDDQ) + ramp_wave(t, 610.0, 0.0, low_q - VDDQ)
    data_in = ramp_wave(t, 90.0, 0.0, 0.7) + ramp_wave(t, 590.0, 0.0, -0.7)
    np.savetxt(folder / "ibis_vt.txt", np.column_stack([t * 1e-12, data_in, pad_g, pad_q]), fmt="%.9e")
    values = {"ccomp_ff": 30.0 + PAD_F * 1e15, "tin_rise_ps": 100.0, "tin_fall_ps": 600.0}
    return ibis_gen.driver_tables(folder, values, VDDQ)


def slope(x, y, low=0.1, high=0.5):
    keep = (x >= low) & (x <= high)
    return np.polyfit(x[keep], y[keep], 1)[0]


def write_resistor_ibis(tmp_path, name="kradex_dq_test.ibs"):
    data = resistor_run(tmp_path / "run")
    notes = ibis_gen.notes_text("pytest", ["typ only"])
    return ibis_gen.write_ibis(tmp_path / name, {"typ": {"temp": 25.0, 2: data}}, [2], notes), data


# Writer tables

def test_resistor_gives_its_slopes(tmp_path):
    print("resistor driver: IBIS tables")
    data = resistor_run(tmp_path)
    grid = ibis_gen.GRID
    assert slope(grid, data["pulldown"]) == pytest.approx(1 / R_DOWN, rel=1e-3)
    assert slope(grid, data["pullup"]) == pytest.approx(-1 / R_UP, rel=1e-3)

    # Clamps carry the leak: ground up to vddq, power above it
    below = grid <= VDDQ
    assert np.allclose(data["gnd_clamp"][below], grid[below] / R_OFF)
    assert np.allclose(data["gnd_clamp"][~below], VDDQ / R_OFF)
    assert np.allclose(data["power_clamp"][grid >= 0], 0.0)
    assert np.allclose(data["power_clamp"][grid < 0], -grid[grid < 0] / R_OFF)
    assert data["ccomp_f"] == pytest.approx(30e-15 + PAD_F)


def test_swapped_or_doubled_driver_fails_the_slopes(tmp_path):
    swapped = resistor_run(tmp_path / "swapped", swap=True)
    doubled = resistor_run(tmp_path / "doubled", scale=2.0)
    for data in (swapped, doubled):
        assert slope(ibis_gen.GRID, data["pulldown"]) != pytest.approx(1 / R_DOWN, rel=0.05)


def test_ramp_of_a_known_edge(tmp_path):
    data = resistor_run(tmp_path)
    swing, time = data["ramp"]["rise"]
    high = data["waves"]["rise_ground"][-1]
    assert swing == pytest.approx(0.6 * high, rel=1e-6)
    assert time == pytest.approx(24e-12, abs=0.01e-12)


def test_missing_or_garbled_sweep_fails(tmp_path):
    resistor_run(tmp_path)
    (tmp_path / "ibis_off.txt").unlink()
    with pytest.raises(ibis_gen.IbisError):
        ibis_gen.driver_tables(tmp_path, {"ccomp_ff": 1.0, "tin_rise_ps": 100.0, "tin_fall_ps": 600.0}, VDDQ)
    resistor_run(tmp_path)
    (tmp_path / "ibis_pulldown.txt").write_text("-0.75 0.1\n-0.725 x\n")
    with pytest.raises(ibis_gen.IbisError):
        ibis_gen.driver_tables(tmp_path, {"ccomp_ff": 1.0, "tin_rise_ps": 100.0, "tin_fall_ps": 600.0}, VDDQ)


# Reader

def test_round_trip_restores_the_driver(tmp_path):
    print("resistor driver: write, parse with pyibis-ami, read back")
    path, data = write_resistor_ibis(tmp_path)
    assert list(ibis_gen.parsed_models(path)) == ["kradex_dq_code2"]
    tables = ibis_gen.read_model(path, 2, "typ")
    v = tables["v"]

    # Clamps are back in both driving tables, as current out of the driver
    assert slope(v, tables["pull_down"]) == pytest.approx(-(1 / R_DOWN + 1 / R_OFF), rel=1e-3)
    assert slope(v, tables["pull_up"]) == pytest.approx(-(1 / R_UP + 1 / R_OFF), rel=1e-3)
    assert np.interp(VDDQ, v, tables["pull_up"]) == pytest.approx(-VDDQ / R_OFF, abs=1e-6)
    assert tables["ccomp_f"] == pytest.approx(data["ccomp_f"], rel=1e-4)

    # V-t tables keep their time origin at the input edge
    rise = tables["edge_ps"]["rise"]
    t = tables["t_ps"]
    assert np.interp(rise + 10.0, t, tables["pad_g"]) == pytest.approx(0.0, abs=1e-5)
    assert np.interp(rise + 50.0, t, tables["pad_g"]) == pytest.approx(data["waves"]["rise_ground"][-1], abs=1e-5)


def test_writer_is_deterministic(tmp_path):
    first, _ = write_resistor_ibis(tmp_path, "first.ibs")
    second, _ = write_resistor_ibis(tmp_path, "second.ibs")
    assert first.read_text().replace("first.ibs", "x") == second.read_text().replace("second.ibs", "x")


def test_missing_column_or_model_fails(tmp_path):
    path, _ = write_resistor_ibis(tmp_path)
    with pytest.raises(ibis_gen.IbisError, match="min"):
        ibis_gen.read_model(path, 2, "min")
    with pytest.raises(ibis_gen.IbisError, match="code3"):
        ibis_gen.read_model(path, 3, "typ")


def test_garbled_file_fails(tmp_path):
    path, _ = write_resistor_ibis(tmp_path)
    text = path.read_text()
    broken = tmp_path / "broken.ibs"
    broken.write_text(text.replace("[Pulldown]", "[Pulldown]\n-0.775 1.0e-3 2.0e-3 3.0e-3 4.0e-3", 1))
    with pytest.raises(ibis_gen.IbisError):
        ibis_gen.read_model(broken, 2, "typ")
    broken.write_text(text.replace("[End]", ""))
    with pytest.raises(ibis_gen.IbisError):
        ibis_gen.parsed_models(broken)
    with pytest.raises(ibis_gen.IbisError):
        ibis_gen.parsed_models(tmp_path / "missing.ibs")


def test_committed_file_reads_at_every_column():
    print("committed IBIS file: four models, three columns")
    models = ibis_gen.parsed_models(COMMITTED)
    assert sorted(models) == [f"kradex_dq_code{code}" for code in range(4)]
    strength = {}
    for code in range(4):
        for column in ibis_gen.COLUMNS:
            tables = ibis_gen.read_model(COMMITTED, code, column, models)
            assert 100e-15 < tables["ccomp_f"] < 300e-15
            strength[(code, column)] = -np.interp(tables["vddq"] / 2, tables["v"], tables["pull_down"])
    for column in ibis_gen.COLUMNS:
        assert all(strength[(code, column)] < strength[(code + 1, column)] for code in range(3))
    for code in range(4):
        assert strength[(code, "min")] < strength[(code, "typ")] < strength[(code, "max")]


def test_committed_file_keeps_ibis_table_limits():
    sections = ibis_gen.model_sections(COMMITTED.read_text())
    for blocks in sections.values():
        for keyword, lines in blocks:
            rows = [line for line in lines if line.split() and "=" not in line]
            if keyword in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
                assert len(rows) <= 100
            if keyword.endswith("waveform"):
                assert len(rows) <= 1000
    assert max(len(line) for line in COMMITTED.read_text().splitlines()) <= 120


def test_committed_copy_with_a_model_removed_counts_three(tmp_path):
    copy = tmp_path / "kradex_dq.ibs"
    shutil.copy(COMMITTED, copy)
    text = copy.read_text()
    start = text.index("[Model] kradex_dq_code1")
    end = text.index("[Model] kradex_dq_code2")
    copy.write_text(text[:start] + text[end:])
    assert len(ibis_gen.parsed_models(copy)) == 3


# Comparison measures

def ramp_trace(start, low, high, length=100.0):
    t = np.arange(0.0, 1000.0, 0.5)
    return t, low + (high - low) * np.clip((t - start) / length, 0.0, 1.0)


def test_step_edge_of_a_ramp():
    t, v = ramp_trace(50.0, 0.0, 1.0)
    assert ibis_bench.step_edge(t, v, 0.0, 0.0, 1.0) == pytest.approx([70.0, 100.0, 130.0])
    t, v = ramp_trace(50.0, 1.0, 0.0)
    assert ibis_bench.step_edge(t, v, 0.0, 1.0, 0.0) == pytest.approx([70.0, 100.0, 130.0])


def test_step_edge_with_the_wrong_sense_fails():
    t, v = ramp_trace(50.0, 0.0, 1.0)
    with pytest.raises(ibis_bench.BenchError):
        ibis_bench.step_edge(t, v, 0.0, 1.0, 0.0)
    with pytest.raises(ibis_bench.BenchError):
        ibis_bench.step_edge(t, 0.5 * v, 0.0, 0.0, 1.0)


def test_edge_figures_of_a_pulse():
    t = np.arange(0.0, 2000.0, 0.5)
    v = np.clip((t - 300.0) / 60.0, 0.0, 1.0) - np.clip((t - 1200.0) / 120.0, 0.0, 1.0)
    figures = ibis_bench.edge_figures(t, v, 250.0, 1150.0, 200.0)
    assert figures["rise"] == pytest.approx(36.0)
    assert figures["fall"] == pytest.approx(72.0)
    assert figures["rise_50"] == pytest.approx(330.0)
    assert figures["fall_50"] == pytest.approx(1260.0)


@pytest.mark.parametrize("order", ["rise worse", "fall worse"])
def test_worst_edge_error_in_both_orders(order):
    transistor = {"rise": 60.0, "fall": 80.0, "rise_50": 100.0, "fall_50": 500.0}
    model = {"rise": 66.0, "fall": 84.0, "rise_50": 103.0, "fall_50": 498.0}
    if order == "fall worse":
        model = {"rise": 63.0, "fall": 96.0, "rise_50": 101.0, "fall_50": 496.0}
    error, arrival, errors = ibis_bench.worst_edge_error(model, transistor)
    expected = {"rise worse": (10.0, 3.0), "fall worse": (20.0, -4.0)}[order]
    assert error == pytest.approx(expected[0])
    assert arrival == pytest.approx(expected[1])
    assert errors["rise"] != errors["fall"]


def test_error_needs_a_positive_reference():
    assert ibis_bench.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert ibis_bench.error_pct(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(ibis_bench.BenchError):
        ibis_bench.error_pct(1.0, 0.0)


def test_corner_columns():
    corner = {"name": "tt", "process": "tt", "vdd": 0.7, "temp": 25.0, "vddq": 0.7, "rscale": 1.0,
              "cscale": 1.0, "wscale": 1.0}
    assert ibis_bench.corner_column(corner) == ("typ", None)
    crossed = dict(corner, name="ss", process="ss", vdd=0.665, vddq=0.665, temp=0.0, rscale=1.2, cscale=1.2)
    column, note = ibis_bench.corner_column(crossed)
    assert column == "min" and "temp" in note
    wire = dict(corner, process="ff", vdd=0.735, vddq=0.735, temp=0.0, rscale=0.8, cscale=0.8, wscale=2.0)
    column, note = ibis_bench.corner_column(wire)
    assert column == "max" and "wscale" in note
    with pytest.raises(ibis_bench.BenchError):
        ibis_bench.corner_column(dict(corner, process="sf"))


def test_input_edges_must_match_the_data():
    t = np.arange(0.0, 1000.0, 1.0)
    v = 0.7 * (np.clip((t - 100.0) / 20.0, 0.0, 1.0) - np.clip((t - 500.0) / 20.0, 0.0, 1.0))
    edges = ibis_bench.input_edges(t, v, 0.7, [(100.0, "rise"), (500.0, "fall")])
    assert [edge for _, edge in edges] == ["rise", "fall"]
    assert edges[0][0] == pytest.approx(110.0)
    with pytest.raises(ibis_bench.BenchError):
        ibis_bench.input_edges(t, v, 0.7, [(100.0, "rise")])


# Corners and the model's pad

def test_corner_headers_follow_the_limits(tmp_path):
    corners = ibis_gen.limits_corners()
    assert [corners[column]["process"] for column in ibis_gen.COLUMNS] == ["tt", "ss", "ff"]
    text = ibis_gen.corner_header(corners["min"], tmp_path / "header.spice").read_text()
    assert "7nm_SS.pm" in text and ".temp 105" in text and ".param vddq=0.665" in text
    values = ibis_gen.header_values(tmp_path / "header.spice")
    assert values["vdd"] == 0.665 and values["cscale"] == 1.2


def test_pad_capacitance_of_the_netlist(tmp_path):
    import model_params

    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt pad_esd pad vss\nCesd pad vss {150f*cscale}\n.ends pad_esd\n")
    assert model_params.pad_capacitance(netlist, {"cscale": 1.2}) == pytest.approx(180e-15)
    netlist.write_text(".subckt pad_esd pad vss\nCesd pad vss {150f*cscale}\nDclamp vss pad dio\n.ends pad_esd\n")
    with pytest.raises(model_params.DeckError):
        model_params.pad_capacitance(netlist, {"cscale": 1.0})
    netlist.write_text(".subckt other a b\n.ends other\n")
    with pytest.raises(model_params.DeckError):
        model_params.pad_capacitance(netlist, {"cscale": 1.0})

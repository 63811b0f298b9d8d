#!/usr/bin/env python3
"""IBIS model of the DQ driver"""

import argparse
import concurrent.futures
import logging
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kradex.limits.toml"
DECK = "benches/ibis_driver.sp"
CELLS = ("tx_predrv", "tx_drvseg", "pad_esd")
COMMAND = "make ibis"

CODES = (0, 1, 2, 3)
COLUMNS = ("typ", "min", "max")
PROCESS_COLUMN = {"tt": "typ", "ss": "min", "ff": "max"}
SELECTOR = "DQ_DRIVE"

# I-V grid of the deck's sweeps, in table voltage
GRID = np.round(-0.75 + 0.025 * np.arange(91), 6)

# V-t tables start at the 50% crossing of the driver input and run on a 1 ps grid
WAVE_PS = 250
FIXTURE_OHM = 50.0
SETTLED_V = 1e-3

# One micro-bump between die pad and interposer. R and L are those of the VDDQ bump path in
# the specification (30 mOhm and 40 pH), C is an estimate for the bump and its landing pad.
# Min and max are 20% either side.
PACKAGE = (("R_pkg", 30e-3, ""), ("L_pkg", 40e-12, "H"), ("C_pkg", 20e-15, "F"))
SIGNAL_PINS = ["DQ0", "DQ1", "DQ2", "DQ3", "DQ4", "DQ5", "DQ6", "DQ7", "DBI", "DQS_t", "DQS_c"]
SUPPLY_PINS = [("VDDQ", "POWER"), ("VDD", "POWER"), ("VSS", "GND")]

SUFFIX = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")


class IbisError(RuntimeError):
    pass


def say(text):
    print(f"ibis_gen: {text}", file=sys.stderr, flush=True)


def model_name(code):
    return f"kradex_dq_code{code}"


# Corners and decks

def limits_corners(path=LIMITS):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = {}
    for corner in limits.get("corner", []):
        column = PROCESS_COLUMN.get(corner.get("process"))
        if column is None or corner["name"] != corner["process"]:
            continue
        corners[column] = corner
    missing = [column for column in COLUMNS if column not in corners]
    if missing:
        raise IbisError(f"{path} has no corner for the {', '.join(missing)} column")
    return corners


def corner_header(corner, path):
    """The header that signoff writes for a corner"""
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = pdk / "asap7" / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    if not models.is_file():
        raise IbisError(f"{models} is missing")
    lines = [f"* {corner['name']}", f".include {models}", ".option seed=1 ", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def cells_netlist(path):
    text = "".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    Path(path).write_text(text)
    return Path(path)


def header_values(header):
    values = spice.header_values(header)
    for name in ("vdd", "vddq", "temp"):
        if name not in values:
            raise IbisError(f"{header} sets no {name}")
    return values


def run_code(folder, header, netlist, code):
    """Run the driver deck at one drive code and return its tables"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / "ibis_drive.inc").write_text(f".param drive_code={code}\n")
    deck = spice.compose(ROOT / DECK, folder, header, netlist)
    text = spice.run(deck, spice.FAILURES, marker="ibis_driver_done = 1")
    values = {}
    for name in ("ccomp_ff", "tin_rise_ps", "tin_fall_ps"):
        match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not match:
            raise IbisError(f"{deck} printed no {name}")
        values[name] = float(match.group(1))
    return driver_tables(folder, values, header_values(header)["vddq"])


def load_sweep(path, columns=1):
    """Currents of a DC sweep on the table grid, one column for each pad"""
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise IbisError(f"{path} is garbled") from None
    if data.shape != (GRID.size, 1 + columns) or not np.all(np.isfinite(data)):
        raise IbisError(f"{path} holds {data.shape} values, expected {GRID.size} rows of {1 + columns}")
    if np.max(np.abs(data[:, 0] - GRID)) > 1e-6:
        raise IbisError(f"{path} is not on the table grid")
    return data[:, 1:]


# Tables

def clamp_tables(off_ground, off_vddq, vddq):
    """GND and POWER clamp currents into the pin, from the pad current with every segment off

    The pad current out of the driver is given on the ground grid and on the vddq grid (pin
    at vddq less each grid voltage). The GND clamp carries it up to vddq and holds there, and
    the POWER clamp carries the rest above vddq.
    """
    at_vddq = np.asarray(off_vddq, dtype=float)[GRID == 0.0]
    if at_vddq.size != 1:
        raise IbisError("the grid does not hold 0 V")
    ground = np.where(GRID <= vddq, -np.asarray(off_ground, dtype=float), -at_vddq[0])
    power = np.where(GRID < 0.0, -(np.asarray(off_vddq, dtype=float) - at_vddq[0]), 0.0)
    return ground, power


def clamp_total(vpin, vddq, ground, power):
    """Clamp current into the pin at pin voltages, as a simulator interpolates the two tables"""
    return np.interp(vpin, GRID, ground) + np.interp(vddq - np.asarray(vpin, dtype=float), GRID, power)


def wave(t_ps, v, start_ps):
    times = start_ps + np.arange(WAVE_PS + 1, dtype=float)
    if times[-1] > t_ps[-1]:
        raise IbisError("the V-t run ends before the table does")
    values = np.interp(times, t_ps, v)
    if np.ptp(values[-20:]) > SETTLED_V:
        raise IbisError(f"the pad has not settled {WAVE_PS} ps after the input edge at {start_ps:.1f} ps")
    return values


def ramp(values):
    """20% to 80% swing and its time of one V-t table, in V and s"""
    low, high = values[0], values[-1]
    swing = high - low
    t = np.arange(values.size, dtype=float) * 1e-12
    sign = 1.0 if swing > 0 else -1.0
    level = sign * (values - low) / abs(swing)
    crossings = []
    for fraction in (0.2, 0.8):
        index = np.nonzero((level[:-1] < fraction) & (level[1:] >= fraction))[0]
        if index.size == 0:
            raise IbisError("a V-t table does not cross its 20% and 80% levels")
        k = index[-1] if fraction == 0.2 else index[0]
        crossings.append(t[k] + (fraction - level[k]) / (level[k + 1] - level[k]) * (t[k + 1] - t[k]))
    if crossings[1] <= crossings[0]:
        raise IbisError("a V-t table crosses 80% before 20%")
    return 0.6 * abs(swing), crossings[1] - crossings[0]


def driver_tables(folder, values, vddq):
    """IBIS tables of one drive code at one corner, from the deck's output files"""
    folder = Path(folder)
    pulldown_out = load_sweep(folder / "ibis_pulldown.txt")[:, 0]
    pullup_out = load_sweep(folder / "ibis_pullup.txt")[:, 0]
    off = load_sweep(folder / "ibis_off.txt", 2)
    off_ground, off_vddq = off[:, 0], off[:, 1]
    ground, power = clamp_tables(off_ground, off_vddq, vddq)

    # Take the clamps out of the driving tables, at the voltages where a simulator adds them back
    pulldown = -pulldown_out - clamp_total(GRID, vddq, ground, power)
    pullup = -pullup_out - clamp_total(vddq - GRID, vddq, ground, power)

    vt_path = folder / "ibis_vt.txt"
    try:
        vt = np.loadtxt(vt_path, ndmin=2)
    except (OSError, ValueError):
        raise IbisError(f"{vt_path} is missing or garbled") from None
    if vt.shape[1] != 4 or vt.shape[0] < 2 * WAVE_PS or not np.all(np.isfinite(vt)):
        raise IbisError(f"{vt_path} holds {vt.shape} values")
    t_ps = vt[:, 0] * 1e12
    waves = {
        "rise_ground": wave(t_ps, vt[:, 2], values["tin_rise_ps"]),
        "rise_vddq": wave(t_ps, vt[:, 3], values["tin_rise_ps"]),
        "fall_ground": wave(t_ps, vt[:, 2], values["tin_fall_ps"]),
        "fall_vddq": wave(t_ps, vt[:, 3], values["tin_fall_ps"]),
    }
    if not (waves["rise_ground"][-1] > waves["rise_ground"][0] and waves["fall_vddq"][-1] < waves["fall_vddq"][0]):
        raise IbisError("the pad does not follow the driver input")
    return {
        "vddq": vddq, "pulldown": pulldown, "pullup": pullup, "gnd_clamp": ground, "power_clamp": power,
        "ccomp_f": values["ccomp_ff"] * 1e-15, "waves": waves,
        "ramp": {"rise": ramp(waves["rise_ground"]), "fall": ramp(waves["fall_vddq"])},
    }


# Writer

def number(value, unit=""):
    return f"{value:.4e}{unit}"


def column_values(corners, get):
    """typ, min and max of one quantity, NA where a column was not run"""
    return [get(corners[column]) if column in corners else None for column in COLUMNS]


def row(first, values, fmt):
    cells = [f"{first:<12}"] + [f"{'NA' if value is None else fmt(value):>13}" for value in values]
    return " ".join(cells).rstrip()


def table_lines(keyword, corners, code, name, unit):
    lines = [f"[{keyword}]", f"| {unit:<10} {'I(typ)':>13} {'I(min)':>13} {'I(max)':>13}"]
    for index, voltage in enumerate(GRID):
        values = column_values(corners, lambda data: data[code][name][index])
        lines.append(row(f"{voltage:.3f}", values, number))
    return lines


def wave_lines(keyword, corners, code, name, fixture):
    lines = [f"[{keyword}]", f"R_fixture = {FIXTURE_OHM:g}"]
    fixtures = column_values(corners, lambda data: data[code]["vddq"] if fixture == "vddq" else 0.0)
    lines.append(f"V_fixture = {fixtures[0] if fixtures[0] is not None else 0.0:.4f}")
    for label, value in zip(("V_fixture_min", "V_fixture_max"), fixtures[1:]):
        if value is not None:
            lines.append(f"{label} = {value:.4f}")
    lines.append(f"| {'time':<10} {'V(typ)':>13} {'V(min)':>13} {'V(max)':>13}")
    for index in range(WAVE_PS + 1):
        values = column_values(corners, lambda data: data[code]["waves"][name][index])
        lines.append(row(f"{index * 1e-12:.3e}", values, lambda value: f"{value:.5f}"))
    return lines


def ramp_lines(corners, code):
    lines = ["[Ramp]", f"| {'':<10} {'typ':>17} {'min':>17} {'max':>17}"]
    for label, edge in (("dV/dt_r", "rise"), ("dV/dt_f", "fall")):
        values = column_values(corners, lambda data: data[code]["ramp"][edge])
        cells = ["NA" if value is None else f"{value[0]:.4f}/{value[1]:.4e}" for value in values]
        lines.append(f"{label:<12}" + " ".join(f"{cell:>17}" for cell in cells))
    lines.append(f"R_load = {FIXTURE_OHM:g}")
    return lines


IV_TABLES = (("Pulldown", "pulldown", "V(pin)"), ("Pullup", "pullup", "VDDQ-V(pin)"),
             ("GND Clamp", "gnd_clamp", "V(pin)"), ("POWER Clamp", "power_clamp", "VDDQ-V(pin)"))
VT_TABLES = (("Rising Waveform", "rise_ground", "ground"), ("Rising Waveform", "rise_vddq", "vddq"),
             ("Falling Waveform", "fall_ground", "ground"), ("Falling Waveform", "fall_vddq", "vddq"))


def model_lines(corners, code):
    first = corners[next(column for column in COLUMNS if column in corners)]
    segments = 3 + code
    lines = ["|" + "-" * 78, f"[Model] {model_name(code)}",
             f"| Drive code {code}, {segments} of the 6 segments enabled",
             "Model_type Output"]
    ccomp = column_values(corners, lambda data: data[code]["ccomp_f"])
    lines.append(row("C_comp", ccomp, lambda value: number(value, "F")))
    lines.append(f"Vmeas = {first[code]['vddq'] / 2:.4f}")
    lines += ["", row("[Temperature Range]", column_values(corners, lambda data: data["temp"]), lambda v: f"{v:.1f}")]
    lines.append(row("[Voltage Range]", column_values(corners, lambda data: data[code]["vddq"]), lambda v: f"{v:.4f}V"))
    for keyword, name, unit in IV_TABLES:
        lines += [""] + table_lines(keyword, corners, code, name, unit)
    lines += [""] + ramp_lines(corners, code)
    for keyword, name, fixture in VT_TABLES:
        lines += [""] + wave_lines(keyword, corners, code, name, fixture)
    return lines


def write_ibis(path, corners, codes, notes):
    """Write the IBIS file; corners maps a column to {"temp": C, code: tables}"""
    path = Path(path)
    lines = [f"| Kradex DQ driver, generated by scripts/ibis_gen.py ({notes['command']})",
             "| Do not edit: rebuild it with the command above.",
             "[IBIS Ver] 5.0", f"[File Name] {path.name}", "[File Rev] 1.0",
             "[Source] ngspice 45 sweeps of the Kradex DQ driver schematic on the ASAP7 predictive models"]
    lines.append("[Notes]")
    lines += [f"{text}" for text in notes["text"]]
    lines += ["[Disclaimer] Pre-layout data from predictive device models. No silicon stands behind it.", ""]

    lines += [f"[Component] kradex_byte", "[Manufacturer] Kradex", "[Package]",
              f"| {'variable':<10} {'typ':>13} {'min':>13} {'max':>13}"]
    for name, value, unit in PACKAGE:
        lines.append(row(name, [value, 0.8 * value, 1.2 * value], lambda v, unit=unit: number(v, unit)))
    lines.append("[Pin] signal_name model_name")
    lines += [f"{pin:<8} {pin:<12} {SELECTOR}" for pin in SIGNAL_PINS]
    lines += [f"{pin:<8} {pin:<12} {kind}" for pin, kind in SUPPLY_PINS]
    lines += ["", f"[Model Selector] {SELECTOR}"]
    lines += [f"{model_name(code):<18} Drive code {code}, {3 + code} segments" for code in codes]
    lines.append("")
    for code in codes:
        lines += model_lines(corners, code) + [""]
    lines.append("[End]")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# Reader

def parse_number(text):
    match = NUMBER.match(text)
    if not match:
        raise IbisError(f"'{text}' is not an IBIS number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def model_sections(text):
    """Keyword blocks of every [Model], as {model: [(keyword, [lines])]}"""
    sections, current = {}, None
    for line in text.splitlines():
        body = line.split("|", 1)[0].rstrip()
        if not body.strip():
            continue
        match = re.match(r"^\[([^\]]+)\]\s*(.*)$", body)
        if match:
            keyword = match.group(1).strip().lower().replace(" ", "_")
            if keyword == "model":
                current = match.group(2).strip()
                sections[current] = [("model", [])]
            elif current is not None and keyword in ("component", "model_selector", "end"):
                current = None
            elif current is not None:
                sections[current].append((keyword, [match.group(2)] if match.group(2) else []))
            continue
        if current is not None:
            sections[current][-1][1].append(body)
    return sections


def column_table(lines, column, width, what):
    """Rows of a table at one column: first value and the column's value"""
    index = 1 + COLUMNS.index(column)
    rows = []
    for line in lines:
        fields = line.split()
        if "=" in line or not fields:
            continue
        if len(fields) != width:
            raise IbisError(f"{what} has a row of {len(fields)} fields: '{line}'")
        if fields[index].upper() == "NA":
            raise IbisError(f"{what} has no {column} column")
        rows.append((parse_number(fields[0]), parse_number(fields[index])))
    if len(rows) < 2:
        raise IbisError(f"{what} has fewer than two rows")
    return np.array(rows)


def subparameter(lines, name, what):
    for line in lines:
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
        if match:
            return parse_number(match.group(1))
    raise IbisError(f"{what} has no {name}")


def parsed_models(path):
    """Models of the selector that pyibis-ami reads, by name"""
    from pyibisami.ibis.file import IBISModel

    logging.getLogger("pyibisami").setLevel(logging.ERROR)
    path = Path(path)
    if not path.is_file():
        raise IbisError(f"{path} is missing")
    try:
        ibis = IBISModel(str(path))
    except Exception as failure:  # the reader raises what its parser and traits raise
        raise IbisError(f"pyibis-ami does not read {path}: {failure}") from None
    names = ibis.get_model_names(SELECTOR)
    models = ibis.model_dict.get("models", {})
    usable = {}
    for name in names:
        model = models.get(name)
        if model is None or model.iv_data is None or model.mtype != "Output":
            continue
        if not {"pulldown", "pullup"} <= set(model.iv_data.curves) or model.ccomp is None:
            continue
        usable[name] = model
    return usable


def read_model(path, code, column, models=None):
    """Driver tables of one model at one column, in the form the model's driver uses

    Pull-up and pull-down hold the clamps, as current out of the driver into the pad, on the
    union of the two grids. The V-t tables are laid end to end, rise then fall, each with
    100 ps of its starting level in front.
    """
    path = Path(path)
    name = model_name(code)
    if models is None:
        models = parsed_models(path)
    if name not in models:
        raise IbisError(f"{path} has no usable model {name}")
    model = models[name]
    sections = dict()
    for keyword, lines in model_sections(path.read_text()).get(name, []):
        sections.setdefault(keyword, []).append(lines)

    # Rail, pad capacitance and the four I-V tables at the column
    index = COLUMNS.index(column)
    if model.vrange is None or len(model.vrange) <= index or model.ccomp is None or len(model.ccomp) <= index:
        raise IbisError(f"{name} has no {column} voltage range or C_comp")
    given = {"voltage_range": sections.get("voltage_range", [[]])[0][:1],
             "c_comp": [line.split(None, 1)[1] for line in sections["model"][0] if line.split()[0] == "C_comp"]}
    for keyword, lines in given.items():
        fields = lines[0].split() if lines else []
        if len(fields) <= index or fields[index].upper() == "NA":
            raise IbisError(f"{name} has no {column} {keyword}")
    vddq = float(model.vrange[index])
    ccomp = float(model.ccomp[index])
    tables = {}
    for keyword in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        if keyword not in sections:
            raise IbisError(f"{name} has no [{keyword}] table")
        rows = column_table(sections[keyword][0], column, 4, f"{name} [{keyword}]")
        curve = model.iv_data.curves.get(keyword)
        if curve is None or not np.allclose(curve.v, rows[:, 0]) or not np.allclose(curve.current(column), rows[:, 1]):
            raise IbisError(f"{name} [{keyword}] reads differently in pyibis-ami")
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise IbisError(f"{name} [{keyword}] is not in rising voltage")
        tables[keyword] = rows

    # Pin voltages where every table is defined
    low = max(tables["pulldown"][0, 0], vddq - tables["pullup"][-1, 0])
    high = min(tables["pulldown"][-1, 0], vddq - tables["pullup"][0, 0])
    grid = np.union1d(np.round(tables["pulldown"][:, 0], 9), np.round(vddq - tables["pullup"][:, 0], 9))
    vpin = grid[(grid >= low - 1e-9) & (grid <= high + 1e-9)]

    def at(keyword, v):
        return np.interp(v, tables[keyword][:, 0], tables[keyword][:, 1])

    clamps = at("gnd_clamp", vpin) + at("power_clamp", vddq - vpin)
    pull_down = -(at("pulldown", vpin) + clamps)
    pull_up = -(at("pullup", vddq - vpin) + clamps)

    # Keep the pins where both tables fall with voltage, because a pwl() source carries its end
    # slopes on, and an end that rises would give a false operating point far beyond the rails.
    falling = (np.diff(pull_down) < 0) & (np.diff(pull_up) < 0)
    first = last = int(np.argmin(np.abs(vpin - vddq / 2)))
    while first > 0 and falling[first - 1]:
        first -= 1
    while last < vpin.size - 1 and falling[last]:
        last += 1
    if vpin[first] > -0.1 or vpin[last] < vddq + 0.1:
        raise IbisError(f"{name} does not drive against the pin from {vpin[first]:.3f} V to {vpin[last]:.3f} V")
    keep = slice(first, last + 1)
    vpin, pull_down, pull_up = vpin[keep], pull_down[keep], pull_up[keep]

    # V-t tables: the rising and falling edges into each fixture
    waves = {}
    for keyword, edge in (("rising_waveform", "rise"), ("falling_waveform", "fall")):
        for lines in sections.get(keyword, []):
            label = f"V_fixture_{column}"
            if column == "typ" or not any(line.split()[0] == label for line in lines):
                label = "V_fixture"
            fixture_v = subparameter(lines, label, f"{name} [{keyword}]")
            if subparameter(lines, "R_fixture", f"{name} [{keyword}]") != FIXTURE_OHM:
                raise IbisError(f"{name} [{keyword}] is not into {FIXTURE_OHM:g} ohm")
            fixture = "vddq" if abs(fixture_v - vddq) < 1e-6 else "ground" if abs(fixture_v) < 1e-6 else None
            if fixture is None:
                raise IbisError(f"{name} [{keyword}] has a fixture at {fixture_v} V")
            waves[(edge, fixture)] = column_table(lines, column, 4, f"{name} [{keyword}]")
    missing = [f"{edge} into {fixture}" for edge in ("rise", "fall") for fixture in ("ground", "vddq")
               if (edge, fixture) not in waves]
    if missing:
        raise IbisError(f"{name} lacks the V-t tables {', '.join(missing)}")

    lead = 100
    blocks = {}
    for edge in ("rise", "fall"):
        t = waves[(edge, "ground")][:, 0] * 1e12
        if not np.allclose(t, waves[(edge, "vddq")][:, 0] * 1e12) or abs(t[0]) > 1e-6:
            raise IbisError(f"{name}: the {edge} tables do not share a time axis from 0")
        grid_ps = np.arange(0.0, np.floor(t[-1]) + 1.0)
        blocks[edge] = [np.concatenate([np.full(lead, waves[(edge, fixture)][0, 1]),
                                        np.interp(grid_ps, t, waves[(edge, fixture)][:, 1])])
                        for fixture in ("ground", "vddq")]
    rise_size = blocks["rise"][0].size
    pad_g = np.concatenate([blocks["rise"][0], blocks["fall"][0]])
    pad_q = np.concatenate([blocks["rise"][1], blocks["fall"][1]])
    return {
        "vddq": vddq, "v": vpin, "pull_down": pull_down, "pull_up": pull_up,
        "t_ps": np.arange(pad_g.size, dtype=float), "pad_g": pad_g, "pad_q": pad_q,
        "ccomp_f": ccomp, "edge_ps": {"rise": float(lead), "fall": float(rise_size + lead)},
    }


# Characterisation

def notes_text(command, columns):
    text = [
        "The model is one drive code of the six-segment push-pull DQ driver of the Kradex data byte.",
        "Drive code c enables 3+c segments, and code 2 is the default. The strobe drivers are copies.",
        "Time zero of every V-t table is the 50% crossing of the driver input. That input comes from",
        "a 25 ps source ramp through 100 ohm and two inverters (2 and 4 fins), so the buffer's own",
        "delay is inside the tables.",
        "C_comp holds the die pad and ESD load (150 fF) with the driver, from a 1 GHz AC run at VDDQ/2",
        "with the pull-down on. The V-t fixtures are at the die pad.",
        "The clamp tables hold the pad current with every segment off, the GND clamp up to VDDQ and",
        "the POWER clamp above it. They are taken out of the pull-up and pull-down tables.",
        "The package is one micro-bump onto the silicon interposer, with the 30 mOhm and 40 pH of the",
        "VDDQ bump path and an estimated 20 fF, each 20% either way for min and max.",
    ]
    text.append("Columns: " + ", ".join(columns) + ".")
    return {"command": command, "text": text}


def characterise(work, corners, codes, jobs=2):
    """Run every drive code at every corner, at most jobs ngspice processes at once"""
    work = Path(work)
    netlist = cells_netlist(work / "cells.spice")
    tasks = {}
    jobs = max(1, min(jobs, len(os.sched_getaffinity(0))))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for column, corner in corners.items():
            header = corner_header(corner, work / f"header_{corner['name']}.spice")
            for code in codes:
                folder = work / corner["name"] / f"code{code}"
                say(f"queued drive code {code} at {corner['name']}")
                tasks[(column, code)] = pool.submit(run_code, folder, header, netlist, code)
        data = {column: {"temp": float(corner["temp"])} for column, corner in corners.items()}
        for (column, code), task in tasks.items():
            data[column][code] = task.result()
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the IBIS file of the DQ driver")
    parser.add_argument("--out", default="build/ibis/kradex_dq.ibs")
    parser.add_argument("--work", default="build/ibis/runs")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corners = limits_corners()
        work = ROOT / args.work
        work.mkdir(parents=True, exist_ok=True)
        data = characterise(work, corners, CODES, args.jobs)
        columns = [f"{column} {corners[column]['name']}" for column in COLUMNS]
        path = write_ibis(ROOT / args.out, data, CODES, notes_text(COMMAND, columns))
        say(f"wrote {args.out}")

        # Read every model back at every column
        models = parsed_models(path)
        if len(models) != len(CODES):
            raise IbisError(f"pyibis-ami reads {len(models)} of the {len(CODES)} models")
        for code in CODES:
            for column in COLUMNS:
                read_model(path, code, column, models)
        say(f"pyibis-ami reads all {len(models)} models, every column reads back")
    except (IbisError, spice.SpiceError, OSError) as failure:
        raise SystemExit(f"ibis_gen: {failure}")
    say(f"ngspice used {spice.cpu_seconds():.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())

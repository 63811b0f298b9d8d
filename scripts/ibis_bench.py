#!/usr/bin/env python3
"""IBIS view against the transistor driver"""

import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ibis_gen  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
IBIS_FILE = ROOT / "ibis" / "kradex_dq.ibs"
UI_PS = 125.0

# Pattern: the line settles low, then a rising and a falling step, then PRBS7 with the
# neighbours switching. The neighbours carry PRBS7 17 bits either side of the victim's, as
# in the lane, and stay low through the steps.
SETTLE_UI = 4
STEP_UI = 8
PRBS_BITS = 127
TAIL_UI = 3
LANE_SHIFT = 17
START_PS = 100.0
SOURCE_RAMP_PS = 25.0

# Neighbours switch this long after the victim's data source, which is about the source to
# driver input delay plus the lead of the lane's aggressor sources
AGGRESSOR_DELAY_PS = 25.0 + model_params.AGGRESSOR_LEAD_PS
AGGRESSOR_RAMP_PS = 30.0

EYE_CODE = 2
EDGE_CODES = (0, 1, 2, 3)


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"ibis: {text}", file=sys.stderr, flush=True)


# Measures

def step_edge(t, v, start, low, high):
    """20%, 50% and 80% crossings of the first edge after start, between two settled levels"""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    swing = high - low
    if not abs(swing) > 0:
        raise BenchError("the step has no swing")
    level = (v - low) / swing
    times = []
    for fraction in (0.2, 0.5, 0.8):
        found = measure.rising_edges(t, level, fraction)
        found = found[found > start]
        if found.size == 0:
            raise BenchError(f"the step after {start:.4g} never reaches {100 * fraction:.0f}%")
        times.append(float(found[0]))
    if not times[0] <= times[1] <= times[2]:
        raise BenchError("the step crosses its levels out of order")
    return times


def edge_figures(t, v, rise_start, fall_start, span):
    """Transition time (20% to 80%) and 50% arrival of a rising and a falling step

    The settled levels are the means over span before each step.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)

    def mean_before(time):
        keep = (t > time - span) & (t <= time)
        if not np.any(keep):
            raise BenchError(f"no samples before {time:.4g}")
        return float(np.mean(v[keep]))

    low = mean_before(rise_start)
    high = mean_before(fall_start)
    if not high > low:
        raise BenchError("the line does not rise between the steps")
    rise = step_edge(t, v, rise_start, low, high)
    fall = step_edge(t, v, fall_start, high, low)
    return {"rise": rise[2] - rise[0], "fall": fall[2] - fall[0], "rise_50": rise[1], "fall_50": fall[1],
            "low": low, "high": high}


def error_pct(value, reference):
    if not reference > 0:
        raise BenchError("a reference figure is not positive")
    return 100.0 * abs(value - reference) / reference


def worst_edge_error(model, transistor):
    """Worst of rise and fall of the transition-time error, and the 50% arrival difference
    of largest size, IBIS less transistor"""
    errors = {edge: error_pct(model[edge], transistor[edge]) for edge in ("rise", "fall")}
    arrivals = [model[f"{edge}_50"] - transistor[f"{edge}_50"] for edge in ("rise", "fall")]
    return max(errors.values()), max(arrivals, key=abs), errors


# Stimulus

def patterns(long):
    """Victim and neighbour bits"""
    steps = [0] * SETTLE_UI + [1] * STEP_UI + [0] * STEP_UI
    quiet = [0] * len(steps)
    if long:
        count = PRBS_BITS + TAIL_UI
        sequence = measure.prbs7(4 * LANE_SHIFT + count)
        first, victim, second = (sequence[lane * LANE_SHIFT:lane * LANE_SHIFT + count] for lane in (2, 3, 4))
    else:
        first = victim = second = np.zeros(TAIL_UI, dtype=int)
    return (np.concatenate([steps, victim]).astype(int), np.concatenate([quiet, first]).astype(int),
            np.concatenate([quiet, second]).astype(int))


def bit_edges(bits, start_ps, delay_ps=0.0):
    edges = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edges.append((start_ps + index * UI_PS + delay_ps, "rise" if bits[index] else "fall"))
    return edges


def stimulus_lines(code, bits, neighbours, vdd, vddq):
    """Parameters, victim data source and neighbour sources of one run"""
    stop = START_PS + len(bits) * UI_PS
    head = ["* stimulus of the IBIS comparison, written by scripts/ibis_bench.py",
            f".param drive_code={code} tstop={stop * 1e-12:.6g}"]
    data = ["Vdata src 0 PWL(", model_params.source_pwl(bit_edges(bits, START_PS), vdd, SOURCE_RAMP_PS), "+ )"]
    aggressors = []
    for name, lane in zip(("agg1_src", "agg2_src"), neighbours):
        edges = bit_edges(lane, START_PS, AGGRESSOR_DELAY_PS)
        aggressors += [f"V{name} {name} 0 PWL(", model_params.source_pwl(edges, vddq, AGGRESSOR_RAMP_PS), "+ )"]
    return head, data, aggressors


def input_edges(t_ps, v_in, vdd, expected):
    """Driver input crossings of the transistor run, as (time_ps, edge)"""
    rises = measure.rising_edges(t_ps, v_in, vdd / 2)
    falls = measure.rising_edges(t_ps, -np.asarray(v_in), -vdd / 2)
    edges = sorted([(float(time), "rise") for time in rises] + [(float(time), "fall") for time in falls])
    if [edge for _, edge in edges] != [edge for _, edge in expected]:
        raise BenchError(f"the driver input shows {len(edges)} edges against {len(expected)} sent")
    return edges


# Runs

def run_deck(deck, folder, header, netlist, marker):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    path = spice.compose(ROOT / deck, folder, header, netlist)
    spice.run(path, spice.FAILURES, marker=marker)


def compare_code(run_dir, header, netlist, corner, code, tables, long):
    """Transistor and IBIS-driven runs of one drive code on the same channel and data"""
    vdd, vddq = corner["vdd"], corner["vddq"]
    victim, first, second = patterns(long)
    sent = bit_edges(victim, START_PS)
    head, data, aggressors = stimulus_lines(code, victim, (first, second), vdd, vddq)

    say(f"drive code {code}: transistor driver, {len(victim)} bits")
    folder = run_dir / f"code{code}" / "transistor"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ibis_stimulus.inc").write_text("\n".join(head + data + aggressors) + "\n")
    run_deck("benches/ibis_transistor.sp", folder, header, netlist, "ibis_transistor_done = 1")
    t, waves = measure.read_wrdata(folder / "ibis_transistor.txt", ["in", "near", "far"])
    t_ps = t * 1e12
    edges = input_edges(t_ps, waves["in"], vdd, sent)

    say(f"drive code {code}: IBIS driver on the transistor run's input edges")
    profiles = {edge: model_params.switching(tables, tables["vddq"], edge) for edge in ("rise", "fall")}
    driver = model_params.driver_lines("drv", "pad_near", edges, tables, profiles)
    folder = run_dir / f"code{code}" / "ibis"
    folder.mkdir(parents=True, exist_ok=True)
    lines = head + [f".param ccomp={tables['ccomp_f']:.6g}"] + driver + aggressors
    (folder / "ibis_stimulus.inc").write_text("\n".join(lines) + "\n")
    run_deck("benches/ibis_model.sp", folder, header, netlist, "ibis_model_done = 1")
    tm, model_waves = measure.read_wrdata(folder / "ibis_model.txt", ["near", "far"])

    # Steps: input edges of the rising and falling step
    rise_in = edges[0][0]
    fall_in = edges[1][0]
    span = 2 * UI_PS
    transistor = edge_figures(t_ps, waves["far"], rise_in, fall_in, span)
    model = edge_figures(tm * 1e12, model_waves["far"], rise_in, fall_in, span)
    edge_err, arrival, errors = worst_edge_error(model, transistor)
    result = {"code": code, "transistor": transistor, "model": model, "edge_err": edge_err,
              "arrival": arrival, "errors": errors}

    # Eye over the PRBS7 bits, from half a UI before the transistor's far-end arrival
    if long:
        first_bit = SETTLE_UI + 2 * STEP_UI
        bits = victim[first_bit:first_bit + PRBS_BITS]
        delay = transistor["rise_50"] - (START_PS + SETTLE_UI * UI_PS)
        t0 = (START_PS + first_bit * UI_PS + delay - UI_PS / 2) * 1e-12
        eye_tr = measure.eye(t, waves["far"], bits, t0, UI_PS * 1e-12)
        eye_model = measure.eye(tm, model_waves["far"], bits, t0, UI_PS * 1e-12)
        result.update({"eye_transistor": eye_tr, "eye_model": eye_model,
                       "height_err": error_pct(eye_model["height"], eye_tr["height"])})
    return result


# Corner

def environment():
    run_dir, header, netlist, _ = lane.environment("ibis")
    corner = ibis_gen.header_values(header)
    corner["name"] = os.environ.get("SIGNOFF_CORNER", "corner")
    corner["process"] = os.environ.get("SIGNOFF_PROCESS", "")
    return run_dir, header, netlist, corner


def corner_column(corner, limits=ibis_gen.LIMITS):
    """IBIS column of the run's process, and a note when the run is not that column's corner"""
    column = ibis_gen.PROCESS_COLUMN.get(corner["process"])
    if column is None:
        raise BenchError(f"no IBIS column for process '{corner['process']}'")
    with open(limits, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    reference = corners.get(corner["process"])
    if reference is None:
        raise BenchError(f"the limits have no corner {corner['process']}")
    wanted = {"vdd": reference["vdd"], "temp": reference["temp"], **reference["params"]}
    differs = [name for name, value in wanted.items() if abs(corner.get(name, np.nan) - value) > 1e-9]
    note = None
    if differs:
        note = (f"corner {corner['name']} differs from {reference['name']} in {', '.join(sorted(differs))}, "
                f"and is compared with the {column} column of process {corner['process']}")
    return column, note


def main():
    try:
        run_dir, header, netlist, corner = environment()
        column, note = corner_column(corner)
        if note:
            say(f"note: {note}")
        say(f"reading {IBIS_FILE.relative_to(ROOT)} with pyibis-ami, column {column}")
        models = ibis_gen.parsed_models(IBIS_FILE)
        tables = {code: ibis_gen.read_model(IBIS_FILE, code, column, models) for code in EDGE_CODES}
        say(f"{len(models)} drive-code models read")

        results = []
        for code in EDGE_CODES:
            results.append(compare_code(run_dir, header, netlist, corner, code, tables[code], code == EYE_CODE))
    except (BenchError, ibis_gen.IbisError, model_params.DeckError, spice.SpiceError, ValueError) as failure:
        raise SystemExit(f"ibis: {failure}")

    worst = max(results, key=lambda result: result["edge_err"])
    arrival = max((result["arrival"] for result in results), key=abs)
    eye = next(result for result in results if result["code"] == EYE_CODE)
    print(f"models = {len(models)}")
    print(f"edge_err_pct = {worst['edge_err']:.2f}")
    print(f"height_err_pct = {eye['height_err']:.2f}")
    print(f"arrival_diff_ps = {arrival:.2f}")
    print(f"edge_err_code = {worst['code']}")
    for result in results:
        code = result["code"]
        for edge in ("rise", "fall"):
            print(f"code{code}_{edge}_transistor_ps = {result['transistor'][edge]:.2f}")
            print(f"code{code}_{edge}_ibis_ps = {result['model'][edge]:.2f}")
            print(f"code{code}_{edge}_arrival_diff_ps = "
                  f"{result['model'][edge + '_50'] - result['transistor'][edge + '_50']:.2f}")
    print(f"eye_height_transistor_mv = {1e3 * eye['eye_transistor']['height']:.2f}")
    print(f"eye_height_ibis_mv = {1e3 * eye['eye_model']['height']:.2f}")
    print(f"eye_width_transistor_ui = {eye['eye_transistor']['width_ui']:.4f}")
    print(f"eye_width_ibis_ui = {eye['eye_model']['width_ui']:.4f}")
    print(f"prbs_bits = {PRBS_BITS}")
    print(f"ibis_cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

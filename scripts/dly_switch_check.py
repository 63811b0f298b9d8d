#!/usr/bin/env python3
# Strobe delay switching check
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_wrdata, rising_edges  # noqa: E402

PERIOD = 250e-12
DIVIDE = 4
MIN_WIDTH = 50e-12
T_FROM = 1.2e-9
SETTLE_TOLERANCE = 0.5e-12
MIN_STEP = 0.2e-12
CLOCK_TO_OUTPUT_SPREAD = 40e-12
CODE_PINS = ("code6", "code5", "code4", "code3", "code2", "code1", "code0")
WAVES = ("dqs_t", "dqs_c", "strobe", "strobeb", "ck1") + CODE_PINS
PIN_BEFORE = 5e-12
PIN_AFTER = 40e-12
PIN_TOLERANCE = 0.1

# output node, its edge, and the pad edge that launches it
EDGE_TYPES = (
    ("strobe", "rise", "rise"),
    ("strobe", "fall", "fall"),
    ("strobeb", "rise", "fall"),
    ("strobeb", "fall", "rise"),
)


def read_plan(path):
    """Supply, stop, reach and end times, and the index changes that the deck wrote"""
    if not os.path.isfile(path):
        raise ValueError(f"no plan file at {path}")
    values, changes, start = {}, [], None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                numbers = [float(field) for field in fields[1:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric text") from None
            key = fields[0]
            if key in ("vdd", "t_stop_ps", "t_end_ps", "reach_ps") and len(numbers) == 1:
                values[key] = numbers[0]
            elif key == "start" and len(numbers) == 1:
                start = numbers[0]
            elif key == "change" and len(numbers) == 3:
                changes.append(numbers)
            else:
                raise ValueError(f"{path}:{number}: unexpected line")
    missing = [key for key in ("vdd", "t_stop_ps", "t_end_ps", "reach_ps") if key not in values]
    if missing or start is None or not changes:
        raise ValueError(f"{path}: lacks {', '.join(missing) or 'the index changes'}")

    table = np.array(changes)
    times = table[:, 0] * 1e-12
    indices = np.concatenate(([start], table[:, 2]))
    if np.any(table[:, 1] != indices[:-1]):
        raise ValueError(f"{path}: a change does not start where the one before ended")
    if np.any(indices != np.round(indices)) or indices.min() < 0 or indices.max() > 127:
        raise ValueError(f"{path}: an index lies outside 0 to 127")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: change times do not increase")
    t_stop, t_end = values["t_stop_ps"] * 1e-12, values["t_end_ps"] * 1e-12
    reach = values["reach_ps"] * 1e-12
    # A reach above one period would let two moved edges pass as the old delay unseen
    if not 0 <= reach <= PERIOD:
        raise ValueError(f"{path}: reach of {reach * 1e12:.1f} ps outside 0 to one strobe period")
    if not times[-1] < t_stop <= t_stop + reach <= t_end or values["vdd"] <= 0:
        raise ValueError(f"{path}: stop, end or supply out of order")
    return {"vdd": values["vdd"], "t_stop": t_stop, "t_end": t_end, "reach": reach,
            "times": times, "from": indices[:-1].astype(int), "to": indices[1:].astype(int)}


def gray_bits(index):
    code = index ^ (index >> 1)
    return [(code >> bit) & 1 for bit in range(len(CODE_PINS) - 1, -1, -1)]


def check_pins(t, waves, plan):
    """Pins that do not hold the Gray code of the plan's index before and after each change"""
    wrong = []
    for number, t_change in enumerate(plan["times"]):
        for when, index in ((t_change - PIN_BEFORE, plan["from"][number]),
                            (t_change + PIN_AFTER, plan["to"][number])):
            for pin, level in zip(CODE_PINS, gray_bits(index)):
                value = np.interp(when, t, waves[pin])
                if abs(value - level * plan["vdd"]) > PIN_TOLERANCE * plan["vdd"]:
                    wrong.append(f"{pin} at {value:.3f} V at {when * 1e9:.4f} ns, index {index}")
    return wrong


def crossings(t, v, level):
    return {"rise": rising_edges(t, v, level), "fall": rising_edges(t, -v, -level)}


def pulse_widths(rises, falls, t_from, t_stop):
    """High and low widths of every pulse that starts at or after t_from and ends before t_stop"""
    widths = []
    for rise in rises[(rises >= t_from) & (rises < t_stop - PERIOD)]:
        fall = falls[falls > rise]
        if fall.size == 0:
            raise ValueError(f"no falling edge after the rise at {rise:.4e} s")
        following = rises[rises > fall[0]]
        if following.size == 0:
            raise ValueError(f"no rising edge after the fall at {fall[0]:.4e} s")
        widths.append((rise, fall[0] - rise, following[0] - fall[0]))
    return widths


def launch_delays(out_times, pad_times, first_max=PERIOD, window=PERIOD / 2):
    """Delay of each output edge from the pad edge that launched it

    The first edge is taken to come less than first_max after its pad edge. Each later
    one is paired with the pad edge nearest the delay of the edge before, so a delay
    may move by up to half a period from one edge to the next."""
    delays = np.empty(len(out_times))
    pads = np.empty(len(out_times))
    guess = None
    for number, t_out in enumerate(out_times):
        if guess is None:
            low, high = t_out - first_max, t_out
        else:
            low, high = t_out - guess - window, t_out - guess + window
        found = pad_times[(pad_times > low) & (pad_times <= high)]
        if found.size != 1:
            raise ValueError(f"{found.size} pad edges could have launched the edge at {t_out:.4e} s")
        pads[number] = found[0]
        delays[number] = t_out - found[0]
        guess = delays[number]
    return delays, pads


def track_updates(times, delays, change_times, t_stop, reach=0.0, tolerance=SETTLE_TOLERANCE):
    """Settled delays before and after each change, and the edges in between

    The old delay of a change is the last edge before the change time plus the reach,
    the new one the last edge before the next change time (or the stop time) plus the
    reach. Each of these must agree with the edge before it within the tolerance, and
    that edge must come after the one that gave the old delay."""
    bounds = np.append(change_times, t_stop) + reach
    refs = np.searchsorted(times, bounds, side="left") - 1
    unsettled = []
    for number, ref in enumerate(refs):
        earliest = refs[number - 1] + 1 if number > 0 else 0
        if ref - 1 < earliest:
            unsettled.append((number, "fewer than two edges"))
        elif abs(delays[ref] - delays[ref - 1]) > tolerance:
            unsettled.append((number, f"moved {abs(delays[ref] - delays[ref - 1]) * 1e12:.2f} ps"))
    if unsettled:
        return None, unsettled

    records = []
    for number, t_change in enumerate(change_times):
        old_ref, new_ref = refs[number], refs[number + 1]
        old, new = delays[old_ref], delays[new_ref]
        low, high = min(old, new), max(old, new)
        between = np.arange(old_ref + 1, new_ref)
        distance = np.maximum(0.0, np.maximum(low - delays[between], delays[between] - high))
        worst = int(between[np.argmax(distance)]) if between.size else None
        latency = None
        if abs(new - old) >= MIN_STEP:
            moved = np.arange(old_ref + 1, new_ref + 1)
            closer = np.abs(delays[moved] - new) < np.abs(delays[moved] - old)
            latency = (times[moved[np.argmax(closer)]] - t_change) / PERIOD
        records.append({
            "old": old, "new": new, "edges": between.size,
            "excursion": float(distance.max()) if between.size else 0.0,
            "worst_time": times[worst] if worst is not None else None,
            "worst_delay": delays[worst] if worst is not None else None,
            "latency": latency,
        })
    return records, []


def divider_shift(ck1_rises, strobe_rises, strobe_pads, t_early, t_late):
    """Shift of the divider's phase between two times, counted in pad edges

    Each ck1 rise is traced to the strobe rise before it and so to the pad edge that
    launched that strobe edge, which removes the delay line's own change."""
    picks = []
    for chosen in (ck1_rises[ck1_rises >= t_early][:1], ck1_rises[ck1_rises < t_late][-1:]):
        if chosen.size == 0:
            raise ValueError("no ck1 rise to read the divider phase at")
        before = np.flatnonzero(strobe_rises < chosen[0])
        if before.size == 0:
            raise ValueError("no strobe rise before the ck1 rise")
        picks.append((chosen[0] - strobe_rises[before[-1]], strobe_pads[before[-1]]))
    (early_delay, early_pad), (late_delay, late_pad) = picks
    if abs(late_delay - early_delay) > CLOCK_TO_OUTPUT_SPREAD:
        raise ValueError("ck1 follows its strobe rise by different delays, the wrong strobe edge was found")
    cycle = DIVIDE * PERIOD
    shift = (late_pad - early_pad) % cycle
    if shift > cycle / 2:
        shift -= cycle
    slips = int(round(shift / PERIOD))
    if abs(shift - slips * PERIOD) > CLOCK_TO_OUTPUT_SPREAD:
        raise ValueError(f"divider shift of {shift * 1e12:.1f} ps is no whole number of strobe periods")
    return shift, slips


def check(folder):
    # plan and waveforms
    plan = read_plan(os.path.join(folder, "dly_switch_plan.txt"))
    print(f"dly_switch_check: {len(plan['times'])} index changes to {plan['t_stop'] * 1e9:.2f} ns")
    t, waves = read_wrdata(os.path.join(folder, "dly_switch_waves.txt"), WAVES)
    if t[-1] < plan["t_end"] - 1e-12:
        raise ValueError(f"the run stopped at {t[-1] * 1e9:.3f} ns, before {plan['t_end'] * 1e9:.3f} ns")
    wrong = check_pins(t, waves, plan)
    for line in wrong[:10]:
        print(f"dly_switch_check: code pin off the plan, {line}")
    if wrong:
        raise ValueError(f"{len(wrong)} code pin readings off the plan")
    print(f"dly_switch_check: code pins follow the plan at all {len(plan['times'])} changes")
    t_read = plan["t_stop"] + plan["reach"]
    half = plan["vdd"] / 2
    pad = crossings(t, waves["dqs_t"] - waves["dqs_c"], 0.0)
    out = {node: crossings(t, waves[node], half) for node in ("strobe", "strobeb")}
    print(f"dly_switch_check: {len(t)} points, {len(pad['rise'])} pad rises")

    # runts
    runts, pulses, narrowest = 0, 0, np.inf
    for node in ("strobe", "strobeb"):
        for rise, high, low in pulse_widths(out[node]["rise"], out[node]["fall"], T_FROM, t_read):
            pulses += 1
            narrowest = min(narrowest, high, low)
            if high < MIN_WIDTH:
                runts += 1
                print(f"runt: {node} high for {high * 1e12:.1f} ps from {rise * 1e9:.4f} ns")
            if low < MIN_WIDTH:
                runts += 1
                print(f"runt: {node} low for {low * 1e12:.1f} ps from {(rise + high) * 1e9:.4f} ns")
    expected = 2 * int((t_read - T_FROM) / PERIOD)
    if pulses < expected / 2:
        raise ValueError(f"{pulses} pulses against {expected}, the strobe stopped")

    # delays of every output edge
    tracked = {}
    for node, edge, pad_edge in EDGE_TYPES:
        times = out[node][edge]
        times = times[(times >= T_FROM) & (times < t_read)]
        delays, pads = launch_delays(times, pad[pad_edge])
        tracked[node, edge] = (times, delays, pads)

    # divider phase over the walk
    strobe_times, _, strobe_pads = tracked["strobe", "rise"]
    ck1_rises = rising_edges(t, waves["ck1"], half)
    shift, slips = divider_shift(ck1_rises, strobe_times, strobe_pads,
                                 T_FROM + PERIOD, t_read)

    # old and new delays of each change
    results = {}
    problems = []
    for key, (times, delays, _) in tracked.items():
        records, unsettled = track_updates(times, delays, plan["times"], plan["t_stop"], plan["reach"])
        for number, why in unsettled:
            at = (plan["times"][number] if number < len(plan["times"]) else plan["t_stop"]) + plan["reach"]
            problems.append(f"{key[0]} {key[1]} before {at * 1e9:.3f} ns: {why}")
        results[key] = records
    if problems:
        for line in problems:
            print(f"dly_switch_check: not settled, {line}")
        raise ValueError(f"{len(problems)} reference edges not settled")

    # excursions and latency of the one-index changes
    single = np.flatnonzero(np.abs(plan["to"] - plan["from"]) == 1)
    worst, latency = None, 0.0
    table = ["# change t_ns from to, then old_ps new_ps excursion_ps latency for "
             + ", ".join(f"{node} {edge}" for node, edge, _ in EDGE_TYPES)]
    for number in range(len(plan["times"])):
        row = [f"{number} {plan['times'][number] * 1e9:.4f} {plan['from'][number]} {plan['to'][number]}"]
        for node, edge, _ in EDGE_TYPES:
            record = results[node, edge][number]
            late = record["latency"]
            row.append(f"{record['old'] * 1e12:.2f} {record['new'] * 1e12:.2f} "
                       f"{record['excursion'] * 1e12:.2f} {late if late is not None else float('nan'):.2f}")
            if number not in single:
                continue
            if late is not None:
                latency = max(latency, late)
            if worst is None or record["excursion"] > worst[0]["excursion"]:
                worst = (record, number, node, edge)
        table.append("  ".join(row))
    with open(os.path.join(folder, "dly_switch_table.txt"), "w") as handle:
        handle.write("\n".join(table) + "\n")
    if worst is None:
        raise ValueError("the plan holds no one-index change")

    record, number, node, edge = worst
    if record["excursion"] > 0:
        print(f"worst edge: {node} {edge} at {record['worst_time'] * 1e9:.4f} ns, "
              f"{record['worst_delay'] * 1e12:.2f} ps against old {record['old'] * 1e12:.2f} ps "
              f"and new {record['new'] * 1e12:.2f} ps, change {plan['from'][number]} to "
              f"{plan['to'][number]} at {plan['times'][number] * 1e9:.4f} ns")
    else:
        print("dly_switch_check: every edge lies within its change's old and new delays")

    print(f"runts = {runts}")
    print(f"phase_errors = {int(slips != 0)}")
    print(f"pulses = {pulses}")
    print(f"min_pulse_ps = {narrowest * 1e12:.2f}")
    print(f"ck1_shift_ps = {shift * 1e12:.3f}")
    print(f"updates = {single.size}")
    print(f"excursion_ps = {record['excursion'] * 1e12:.3f}")
    print(f"worst_change_from = {plan['from'][number]}")
    print(f"worst_change_to = {plan['to'][number]}")
    print(f"latency_periods = {latency:.2f}")
    return 0


def run(folder):
    print(f"dly_switch_check: reading {folder}")
    try:
        return check(folder)
    except ValueError as error:
        print(f"dly_switch_check: {error}, no figures")
        return 1


def main():
    return run(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    sys.exit(main())

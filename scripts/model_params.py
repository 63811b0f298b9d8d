"""Model parameters from the block decks"""

import re
from pathlib import Path

import numpy as np

import ibis_gen
import measure
import spice

ROOT = Path(__file__).resolve().parent.parent
UI_PS = 125.0
STEP_POINTS = 1024
FIXTURE_OHM = 50.0

# Switching coefficients cover this window about each driver input edge
SWITCH_BEFORE_PS = 20
SWITCH_AFTER_PS = 100

# The lane's aggressor sources start their 30 ps ramps this long after the victim's driver
# input edge (62.5 ps after the serialiser reference, where the driver input crosses 35.5 ps after it).
AGGRESSOR_LEAD_PS = 27.0

# Channel deck events, driver input edges in ps: a rising and a falling step, an aggressor's
# rising and falling step, then each edge one UI after an edge of the other sign, and on the
# strobe pair a train of edges one UI apart from the first step on
CHANNEL_RISE_PS = 300.0
CHANNEL_FALL_PS = 1500.0
CHANNEL_XRISE_PS = 2700.0
CHANNEL_XFALL_PS = 3900.0
CHANNEL_QFALL_PS = 5225.0
CHANNEL_HIGH_PS = 6400.0
CHANNEL_QRISE_PS = 7725.0
CHANNEL_STOP_PS = 8900.0
STROBE_EDGES = 12

# Strobe path deck slots: (kind, delay index, supply offset in V, length in ps). A 4 GHz strobe
# train runs from the end of the settle slot to the end of the run, as in operation, and each slot
# is read on its last two whole edges of each direction. After power-up the line settles to 0.03 ps
# from the fourth rising edge on at ss with doubled wire loads, so the first fine slot lasts seven
# periods. It also carries rising edges down the whole chain, as the reference for the supply and
# temperature readings. The taps are read with tap 15 selected, so that no tap before it carries
# the select load, and after the jump from tap 0 the output settles from the third falling edge.
# The line registers the fine bits on tap 0 and moves its edges from the next rising edge of the
# tap, so a fine slot lasts four periods, which leaves two whole edges of each direction after
# that at ss. In a shorter fine slot the earlier of the two edges read still has the old code.
DLY_SLOTS = ([("settle", 0, 0.0, 200.0), ("fine", 0, 0.0, 1750.0)]
             + [("fine", fine, 0.0, 1000.0) for fine in range(1, 8)]
             + [("supply", 0, 0.020, 1250.0), ("supply", 0, -0.020, 1250.0), ("taps", 120, 0.0, 1500.0)])
DLY_SLOTS_TEMPERATURE = [("settle", 0, 0.0, 200.0), ("fine", 0, 0.0, 1750.0)]
DLY_TEMPERATURE_STEP_C = 20.0
DLY_TRAIN_START_PS = 40.0

# The last two edges of a direction in a slot must agree this closely, or the slot has not settled
DLY_SETTLED_PS = 0.5

# Sampler figures
SAMPLER_TIME_AVAILABLE_PS = 100.0

# Ends of the sampler deck's searches, which a threshold or step time must stay clear of: the offset
# in mV, bisected to 0.5 mV, and the step time in ps
SAMPLER_OFFSET_SEARCH_MV = 8.0
SAMPLER_OFFSET_STEP_MV = 0.5
SAMPLER_STEP_SEARCH_PS = (214.0, 294.0)

# Constants of the model that no deck sets
TX_LATENCY_PS = 1062.5
DIVIDER_DELAY_PS = 40.0
RANDOM_JITTER_PS = 1.0
JITTER_SEED = 104729
RESOLVE_SEED = 7177

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


class DeckError(RuntimeError):
    pass


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def run_deck(deck, folder, header, netlist, marker):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    path = spice.compose(ROOT / deck, folder, header, netlist)
    return figures(spice.run(path, spice.FAILURES, marker=marker))


def load_table(path, columns, rows=2):
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise DeckError(f"{path} is garbled") from None
    if data.shape[1] != columns or data.shape[0] < rows or not np.all(np.isfinite(data)):
        raise DeckError(f"{path} has {data.shape} values, expected {columns} columns")
    return data


def crossings(t, v, level, rising):
    """Times where v crosses level in one direction, linear between samples"""
    if rising:
        return measure.rising_edges(t, v, level)
    return measure.rising_edges(t, -np.asarray(v, dtype=float), -level)


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise DeckError(f"no {what} after {start:.1f} ps")
    return float(later[0])


# Driver

def read_driver(folder, header, netlist, code=2):
    """Driver tables of one drive code at the run's own corner, through the IBIS writer and reader"""
    folder = Path(folder)
    try:
        data = ibis_gen.run_code(folder, header, netlist, code)
        temperature = ibis_gen.header_values(header)["temp"]
        notes = ibis_gen.notes_text("the model part of scripts/lane.py", ["typ at this run's own corner"])
        path = ibis_gen.write_ibis(folder / "kradex_dq_run.ibs", {"typ": {"temp": temperature, code: data}},
                                   [code], notes)
        return ibis_gen.read_model(path, code, "typ")
    except ibis_gen.IbisError as failure:
        raise DeckError(str(failure)) from None


def subckt_body(netlist, name):
    """Text of one subcircuit of the netlist, from its ports to .ends"""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise DeckError(f"the netlist holds no {name}")
    return match.group(1)


def pad_capacitance(netlist, params):
    """Capacitance of the pad_esd cell, which must hold capacitors alone"""
    total = 0.0
    for line in subckt_body(netlist, "pad_esd").splitlines()[1:]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0].lower() != "c" or len(fields) < 4:
            raise DeckError(f"pad_esd holds more than capacitors ({fields[0]})")
        total += spice_value(fields[3], params)
    if not total > 0:
        raise DeckError("pad_esd holds no capacitance")
    return total


def switching(tables, vddq, edge):
    """Pull-up and pull-down coefficients about one input edge, from the two fixtures

    Each fixture gives ku*I_up(V) + kd*I_down(V) = I_fixture(V) + C_comp dV/dt, and the
    two fixtures together fix ku and kd at every time point.
    """
    t = tables["t_ps"]
    start = tables["edge_ps"][edge]
    tau = np.arange(-SWITCH_BEFORE_PS, SWITCH_AFTER_PS + 1, 1.0)
    times = start + tau
    if times[0] < t[0] or times[-1] > t[-1]:
        raise DeckError(f"the {edge} edge does not fit in the V-t tables")
    step = (t[1] - t[0]) * 1e-12
    vg = np.interp(times, t, tables["pad_g"])
    vq = np.interp(times, t, tables["pad_q"])
    dvg = np.interp(times, t, np.gradient(tables["pad_g"], step))
    dvq = np.interp(times, t, np.gradient(tables["pad_q"], step))
    up_g = np.interp(vg, tables["v"], tables["pull_up"])
    down_g = np.interp(vg, tables["v"], tables["pull_down"])
    up_q = np.interp(vq, tables["v"], tables["pull_up"])
    down_q = np.interp(vq, tables["v"], tables["pull_down"])
    need_g = vg / FIXTURE_OHM + tables["ccomp_f"] * dvg
    need_q = (vq - vddq) / FIXTURE_OHM + tables["ccomp_f"] * dvq
    det = up_g * down_q - down_g * up_q
    if np.min(np.abs(det)) < 1e-7:
        raise DeckError(f"the fixtures do not separate pull-up and pull-down on the {edge} edge")
    ku = (need_g * down_q - down_g * need_q) / det
    kd = (up_g * need_q - need_g * up_q) / det

    # Pin the ends to the settled states, so that a train of edges returns to them exactly
    first, last = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
    ku[:3], ku[-3:] = first, last
    kd[:3], kd[-3:] = 1.0 - first, 1.0 - last
    return tau, ku, kd


def pwl_points(points):
    return "\n".join(f"+ {t:.3f}p {v:.6g}" for t, v in points)


def function_points(points):
    return "\n".join(f"+ , {t * 1e-12:.6e}, {v:.6g}" for t, v in points)


def thin(tau, values, tolerance=2e-3):
    """Fewest breakpoints that keep a piecewise-linear curve within tolerance"""
    keep = [0]
    start = 0
    while start < values.size - 1:
        end = start + 2
        while end < values.size:
            line = np.interp(tau[start:end + 1], [tau[start], tau[end]], [values[start], values[end]])
            if np.max(np.abs(line - values[start:end + 1])) > tolerance:
                break
            end += 1
        start = end - 1
        keep.append(start)
    return np.array(keep)


def switching_pwl(edges, profiles, settled):
    """PWL of one coefficient over a list of (time_ps, edge) driver input edges"""
    points = [(0.0, settled)]
    for time, edge in edges:
        tau, values = profiles[edge]
        keep = thin(tau, values)
        points.extend((time + a, b) for a, b in zip(tau[keep], values[keep]))

    # A behavioural pwl() carries its last slope on past its end, so it ends on a flat segment
    points.append((points[-1][0] + 1e6, points[-1][1]))
    return function_points(points)


def driver_lines(name, pad, edges, tables, profiles):
    """Behavioural driver: ku(t) I_up(V) + kd(t) I_down(V) into its pad"""
    up = ", ".join(f"{v:.5g}, {i:.6g}" for v, i in zip(tables["v"], tables["pull_up"]))
    down = ", ".join(f"{v:.5g}, {i:.6g}" for v, i in zip(tables["v"], tables["pull_down"]))
    start_up = 1.0 if edges and edges[0][1] == "fall" else 0.0
    # The coefficients are functions of time in behavioural sources, which set no breakpoints
    # and so leave the time step to the truncation error of the circuit.
    return [
        f"B{name}_up {name}_up 0 V = pwl(time",
        switching_pwl(edges, {edge: (profiles[edge][0], profiles[edge][1]) for edge in profiles}, start_up),
        "+ )",
        f"B{name}_down {name}_down 0 V = pwl(time",
        switching_pwl(edges, {edge: (profiles[edge][0], profiles[edge][2]) for edge in profiles}, 1.0 - start_up),
        "+ )",
        f"B{name} 0 {pad} I = v({name}_up) * pwl(v({pad}), {up})",
        f"+ + v({name}_down) * pwl(v({pad}), {down})",
    ]


def source_pwl(edges, high, ramp_ps, low=0.0):
    points = [(0.0, low)]
    level = low
    for time, edge in edges:
        new = high if edge == "rise" else low
        points += [(time, level), (time + ramp_ps, new)]
        level = new
    return pwl_points(points)


# Supply network

def spice_value(text, params):
    """Value of a SPICE number or of a braced product of numbers and parameters"""
    text = text.strip().lower().strip("{}")
    value = 1.0
    for factor in text.split("*"):
        factor = factor.strip()
        if factor in params:
            value *= params[factor]
            continue
        match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", factor)
        if not match:
            raise DeckError(f"cannot read the value {text}")
        value *= float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return value


def supply_network(netlist, params):
    """Bump inductance and resistance, decoupling and its damping resistance of pdn_vddq"""
    inductance, series, capacitance, conductance = 0.0, 0.0, 0.0, 0.0
    for line in subckt_body(netlist, "pdn_vddq").splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or fields[0][0].lower() not in "lrc":
            continue
        name, value = fields[0].lower(), spice_value(fields[3], params)
        if name.startswith("lbump"):
            inductance += value
        elif name.startswith("rbump"):
            series += value
        elif name.startswith("cdec"):
            capacitance += value
        elif name.startswith("rdec"):
            conductance += 1.0 / value
    if not (inductance > 0 and series > 0 and capacitance > 0 and conductance > 0):
        raise DeckError("pdn_vddq lacks its bump path or its damped decoupling")
    return {"bump_h": inductance, "bump_ohm": series, "decap_f": capacitance, "damp_ohm": 1.0 / conductance}


# Channel

def channel_include(path, tables, profiles, vddq):
    victim = [(CHANNEL_RISE_PS, "rise"), (CHANNEL_FALL_PS, "fall"),
              (CHANNEL_QFALL_PS - UI_PS, "rise"), (CHANNEL_QFALL_PS, "fall"), (CHANNEL_HIGH_PS, "rise"),
              (CHANNEL_QRISE_PS - UI_PS, "fall"), (CHANNEL_QRISE_PS, "rise")]
    strobe = [(CHANNEL_RISE_PS + UI_PS * edge, "fall" if edge % 2 else "rise") for edge in range(STROBE_EDGES)]
    complement = [(time, "rise" if edge == "fall" else "fall") for time, edge in strobe]
    aggressor = [(CHANNEL_XRISE_PS + AGGRESSOR_LEAD_PS, "rise"), (CHANNEL_XFALL_PS + AGGRESSOR_LEAD_PS, "fall")]
    lines = ["* behavioural drivers for the channel deck, written by scripts/model_params.py",
             f".param ccomp={tables['ccomp_f']:.6g} tstop={CHANNEL_STOP_PS * 1e-12:.6g}"]
    lines += driver_lines("drv", "pad_near", victim, tables, profiles)
    lines += driver_lines("drv_t", "dqs_t_near", strobe, tables, profiles)
    lines += driver_lines("drv_c", "dqs_c_near", complement, tables, profiles)
    lines += ["Vagg1 agg1_src 0 PWL(", source_pwl(aggressor, vddq, 30.0), "+ )"]
    Path(path).write_text("\n".join(lines) + "\n")


def settle_tail(values, target, span=200):
    """Blend the last span points onto the target, so that the table ends settled"""
    values = np.array(values, dtype=float)
    weight = np.clip((np.arange(values.size) - (values.size - span)) / (span - 1), 0.0, 1.0)
    return values + weight * (target - values[-1])


def channel_responses(folder):
    data = load_table(Path(folder) / "model_channel.txt", 7, rows=int(CHANNEL_STOP_PS) - 10)
    t = data[:, 0] * 1e12
    far, dqs_t, dqs_c = data[:, 2], data[:, 5], data[:, 6]
    near = data[:, 1]
    if t[-1] < CHANNEL_STOP_PS - 2:
        raise DeckError("the channel run ended early")
    tau = np.arange(STEP_POINTS, dtype=float)

    def window(start):
        return np.interp(start + tau, t, far)

    v_low = float(np.interp(CHANNEL_RISE_PS - 5, t, far))
    v_high = float(np.interp(CHANNEL_FALL_PS - 5, t, far))
    swing = v_high - v_low
    if not 0.5 < swing / max(np.max(np.abs(far)), 1e-9) <= 1.01 or swing <= 0:
        raise DeckError(f"the far end does not settle between the edges ({v_low:.3f} V to {v_high:.3f} V)")
    rise = window(CHANNEL_RISE_PS) - v_low
    fall = window(CHANNEL_FALL_PS) - v_high
    quiet = float(np.interp(CHANNEL_XRISE_PS - 5, t, far))
    xrise = window(CHANNEL_XRISE_PS) - quiet
    xfall = window(CHANNEL_XFALL_PS) - float(np.interp(CHANNEL_XFALL_PS - 5, t, far))

    # An edge one UI after an edge of the other sign, less the level before the pair and the
    # plain step of the first edge
    qfall = (window(CHANNEL_QFALL_PS) - float(np.interp(CHANNEL_QFALL_PS - UI_PS - 5, t, far))
             - np.interp(tau + UI_PS, tau, rise))
    qrise = (window(CHANNEL_QRISE_PS) - float(np.interp(CHANNEL_QRISE_PS - UI_PS - 5, t, far))
             - np.interp(tau + UI_PS, tau, fall))
    for name, values, end in (("rise", rise, swing), ("fall", fall, -swing), ("quick rise", qrise, swing),
                              ("quick fall", qfall, -swing)):
        if abs(values[-1] - end) > 0.02 * swing:
            raise DeckError(f"the {name} step has not settled in {STEP_POINTS} ps")
    rise = settle_tail(rise, swing)
    fall = settle_tail(fall, -swing)
    qrise = settle_tail(qrise, swing)
    qfall = settle_tail(qfall, -swing)
    xrise = settle_tail(xrise, 0.0)
    xfall = settle_tail(xfall, 0.0)

    mid = v_low + 0.5 * swing
    far_delay = first_after(crossings(t, far, mid, True), CHANNEL_RISE_PS, "far-end rise") - CHANNEL_RISE_PS
    near_mid = 0.5 * (np.interp(CHANNEL_RISE_PS - 5, t, near) + np.interp(CHANNEL_FALL_PS - 5, t, near))
    near_delay = first_after(crossings(t, near, near_mid, True), CHANNEL_RISE_PS, "near-end rise") - CHANNEL_RISE_PS
    # The strobe toggles every UI, so its far-end crossing is taken on the last edges of a train
    difference = dqs_t - dqs_c
    delays = []
    for edge in range(STROBE_EDGES - 4, STROBE_EDGES):
        start = CHANNEL_RISE_PS + UI_PS * edge
        found = crossings(t, difference, 0.0, edge % 2 == 0)
        delays.append(first_after(found, start, "strobe edge") - start)
    strobe_rise = float(np.mean(delays[0::2]))
    strobe_fall = float(np.mean(delays[1::2]))
    return {
        "rise": rise, "fall": fall, "xrise": xrise, "xfall": xfall, "qrise": qrise, "qfall": qfall,
        "v_low": v_low, "v_high": v_high,
        "far_delay_ps": far_delay, "near_delay_ps": near_delay,
        "strobe_far_ps": 0.5 * (strobe_rise + strobe_fall), "strobe_skew_ps": strobe_rise - strobe_fall,
        "crosstalk_peak_mv": 1e3 * max(np.max(np.abs(xrise)), np.max(np.abs(xfall))),
    }


# Strobe path

def gray_code(index):
    """Delay code of an index, the index in reflected binary Gray code"""
    index = int(index)
    if not 0 <= index < 128:
        raise ValueError(f"delay index {index} is outside 0 to 127")
    return index ^ (index >> 1)


def gray_index(code):
    """Delay index of a code"""
    code = int(code)
    if not 0 <= code < 128:
        raise ValueError(f"delay code {code} is outside 0 to 127")
    index = 0
    while code:
        index ^= code
        code >>= 1
    return index


def dly_slot_starts(slots):
    starts = np.cumsum([0.0] + [slot[3] for slot in slots])
    return starts[:-1], float(starts[-1])


def dly_train(slots):
    """Driver input edges of the strobe train, one a UI from the end of the settle slots to the end"""
    starts, stop = dly_slot_starts(slots)
    first = next(start for (kind, _, _, _), start in zip(slots, starts) if kind != "settle")
    times = np.arange(first + DLY_TRAIN_START_PS, stop, UI_PS)
    return [(float(time), "fall" if number % 2 else "rise") for number, time in enumerate(times)]


def dly_include(path, tables, profiles, vdd, slots=DLY_SLOTS):
    starts, stop = dly_slot_starts(slots)
    true_edges = dly_train(slots)
    complement_edges = [(time, "rise" if edge == "fall" else "fall") for time, edge in true_edges]
    lines = ["* strobe drivers, codes and supply for the strobe path deck, written by scripts/model_params.py",
             f".param ccomp={tables['ccomp_f']:.6g} tstop={stop * 1e-12:.6g}"]
    lines += driver_lines("drv_t", "dqs_t_near", true_edges, tables, profiles)
    lines += driver_lines("drv_c", "dqs_c_near", complement_edges, tables, profiles)

    # Ramp the supply from zero, then set the supply and code of each slot 20 ps into it
    supply = [(0.0, 0.0), (100.0, vdd)]
    code = gray_code(slots[0][1])
    bits = {bit: [(0.0, vdd * ((code >> bit) & 1))] for bit in range(7)}
    for (kind, index, offset, _), start in zip(slots, starts):
        supply += [(start + 20.0, supply[-1][1]), (start + 40.0, vdd + offset)]
        code = gray_code(index)
        for bit in range(7):
            bits[bit] += [(start + 20.0, bits[bit][-1][1]), (start + 40.0, vdd * ((code >> bit) & 1))]
    lines += ["Vdd vdd 0 PWL(", pwl_points(supply), "+ )"]
    for bit in range(7):
        lines += [f"Vcode{bit} code{bit}_src 0 PWL(", pwl_points(bits[bit]), "+ )"]
    Path(path).write_text("\n".join(lines) + "\n")


def first_between(times, start, end=np.inf):
    found = times[(times > start) & (times <= end)]
    return float(found[0]) if found.size else None


class StrobeRun:
    """Edges of one strobe path run on a toggling strobe, slot by slot"""

    def __init__(self, folder, vdd, slots):
        data = load_table(Path(folder) / "model_dly.txt", 22, rows=1000)
        self.t = data[:, 0] * 1e12
        self.slots = slots
        self.starts, _ = dly_slot_starts(slots)
        half = vdd / 2
        difference = data[:, 2] - data[:, 3]
        self.inputs = {rising: crossings(self.t, difference, 0.0, rising) for rising in (True, False)}
        self.taps = {rising: [crossings(self.t, data[:, 6 + tap], half, rising) for tap in range(16)]
                     for rising in (True, False)}

        # A rising strobe comes out on clk and a falling one on clkb, both rising
        self.outputs = {True: crossings(self.t, data[:, 4], half, True),
                        False: crossings(self.t, data[:, 5], half, True)}

    def follow(self, edge_in, rising, selected, reach):
        """Insertion delay of one far-end edge through the selected tap and its arrival at the
        first reach taps, or None when the run ends first"""
        arrival = np.zeros(max(reach, selected + 1))
        times = [edge_in]

        # Several edges are in the chain at once, so each is followed stage by stage, and the output
        # is taken after the selected tap. A stage that takes two UI or more has lost the edge and
        # passed on to the next one.
        for tap in range(arrival.size + 1):
            found = self.taps[rising][tap] if tap < arrival.size else self.outputs[rising]
            after = times[-1] if tap < arrival.size else times[selected + 1]
            time = first_between(found, after)
            if time is None:
                return None
            if time - after >= 2 * UI_PS:
                raise DeckError(f"the edge at {edge_in:.1f} ps is lost in the strobe path")
            times.append(time)
        arrival[:] = np.array(times[1:-1]) - edge_in
        output = times[-1]
        return output - edge_in, arrival[:reach]

    def last_pulses(self, index, reach, directions=(True, False)):
        """Delays and tap arrivals of the last whole edge of each direction in a slot, rising
        first, each checked against the edge one period before"""
        kind, code, _, length = self.slots[index]
        start, end = self.starts[index], self.starts[index] + length
        delays, arrivals = np.zeros(len(directions)), np.zeros((len(directions), reach))
        for row, rising in enumerate(directions):
            edges = self.inputs[rising]
            found = []
            for edge_in in edges[(edges > start) & (edges < end)][::-1]:
                # count an edge once it is out of the buffers and past the last tap read
                pulse = self.follow(edge_in, rising, code // 8, reach)
                if pulse is not None and edge_in + max(pulse[0], pulse[1][-1]) <= end:
                    found.append(pulse)
                if len(found) == 2:
                    break
            name = "rising" if rising else "falling"
            if len(found) < 2:
                raise DeckError(f"slot {index} ({kind} {code}) holds fewer than two whole {name} edges")
            (delay, arrival), (previous_delay, previous_arrival) = found
            drift = max(abs(delay - previous_delay), float(np.max(np.abs(arrival - previous_arrival))))
            if drift > DLY_SETTLED_PS:
                raise DeckError(f"slot {index} ({kind} {code}) has not settled: its last two {name} edges "
                                f"differ by {drift:.2f} ps")
            delays[row], arrivals[row] = delay, arrival
        return delays, arrivals

    def delays(self, index):
        """Rising and falling insertion delay of a slot, far-end crossing to clk and clkb"""
        return self.last_pulses(index, 1)[0]

    def arrivals(self, index, directions=(True, False)):
        """Insertion delay of a slot and the arrival of its edges at the 16 taps"""
        return self.last_pulses(index, 16, directions)

    def index_of(self, kind, nth=0):
        found = [index for index, slot in enumerate(self.slots) if slot[0] == kind]
        if len(found) <= nth:
            raise DeckError(f"the strobe path run has no slot {kind} {nth}")
        return found[nth]


def compose(coarse, fine):
    """Delay of index 8*c + f as the tap delay of c plus the fine step f measured on tap 0"""
    return coarse[:, np.repeat(np.arange(16), 8)] + fine[:, np.tile(np.arange(8), 16)]


def delay_tables(folder, vdd, warm_folder, warm_delta_c):
    run = StrobeRun(folder, vdd, DLY_SLOTS)

    # Fine steps on tap 0
    fine = np.zeros((2, 8))
    for index, (kind, code, _, _) in enumerate(DLY_SLOTS):
        if kind == "fine":
            fine[:, code] = run.delays(index)
    base = fine[:, :1].copy()
    fine -= base
    # A fine step that does not rise is the line's own, and the model reports it, but a fine
    # stage that does not add delay at all means a broken run
    if np.any(fine[:, 7] <= 0):
        raise DeckError("the fine stage adds no delay")

    # Taps: index 8c is index 0 plus the unloaded chain from tap 0 to tap c, and index 120 is measured
    last_delay, last_arrival = run.arrivals(run.index_of("taps"))
    coarse = base + last_arrival - last_arrival[:, :1]
    coarse[:, 15] = last_delay
    table = compose(coarse, fine)

    # Supply sensitivity from the slots 20 mV high and low, on the rising edge
    high = run.arrivals(run.index_of("supply", 0), (True,))
    low = run.arrivals(run.index_of("supply", 1), (True,))
    span_mv = 1e3 * (DLY_SLOTS[run.index_of("supply", 0)][2] - DLY_SLOTS[run.index_of("supply", 1)][2])
    per_mv = change(low, high)[0] / span_mv

    # Temperature sensitivity from the run at another temperature
    warm = StrobeRun(warm_folder, vdd, DLY_SLOTS_TEMPERATURE)
    nominal = run.arrivals(run.index_of("fine", 0), (True,))
    per_c = change(warm.arrivals(warm.index_of("fine", 0), (True,)), nominal)[0] / warm_delta_c
    return {"rise": table[0], "fall": table[1], "ps_per_mv": per_mv, "ps_per_c": per_c,
            "coarse_ps": coarse, "fine_ps": fine}


def change(moved, base):
    """Change of every index between two readings on tap 0: that of index 0 and of the chain from
    tap 0 to tap c, with the fine steps taken as unchanged"""
    (moved_delay, moved_arrival), (base_delay, base_arrival) = moved, base
    chain = (moved_arrival - moved_arrival[:, :1]) - (base_arrival - base_arrival[:, :1])
    return compose((moved_delay - base_delay)[:, None] + chain, np.zeros((chain.shape[0], 8)))


# Sampler

def sampler_figures(folder, vdd):
    folder = Path(folder)
    data = load_table(folder / "model_sampler_resolve.txt", 6, rows=500)
    t, clk, q, qb = data[:, 0] * 1e12, data[:, 1], data[:, 2], data[:, 3]
    half = vdd / 2
    offsets = load_table(folder / "model_sampler_offset.txt", 2, rows=2)
    thresholds = {int(round(history)): value for history, value in offsets}
    if set(thresholds) != {-30, 30}:
        raise DeckError("model_sampler_offset.txt lacks a history")
    for history, value in thresholds.items():
        if abs(value) > SAMPLER_OFFSET_SEARCH_MV - SAMPLER_OFFSET_STEP_MV:
            raise DeckError(f"the threshold after {history:+d} mV ({value:.2f} mV) is at an end of its search")
    offset = 0.5 * (thresholds[-30] + thresholds[30])
    hysteresis = 0.5 * (thresholds[-30] - thresholds[30])

    # Resolve times of edges 2 to 5, each after a decision of the other sign
    edges = crossings(t, clk, half, True)
    if edges.size < 5:
        raise DeckError("the sampler deck shows fewer than five clock edges")
    levels = [-30.0, 15.0, -15.0, 30.0]
    up, down = crossings(t, q, half, True), crossings(t, qb, half, True)
    times, overdrives, signs = [], [], []
    for edge, level in zip(edges[1:5], levels):
        q_time = up[(up > edge) & (up < edge + 240)]
        b_time = down[(down > edge) & (down < edge + 240)]
        if q_time.size + b_time.size != 1:
            raise DeckError(f"the sampler did not resolve the {level:+.0f} mV edge once")
        sign = 1.0 if q_time.size else -1.0
        times.append(float((q_time if q_time.size else b_time)[0] - edge))
        history = 30 if level < 0 else -30
        overdrives.append(abs(level - thresholds[history]) * 1e-3)
        signs.append(sign * np.sign(level))
    if len(set(signs)) != 1:
        raise DeckError("the sampler decisions do not follow the input")
    polarity = signs[0]

    # Fit t = a - tau ln(overdrive) and solve for the overdrive that resolves in the time available
    matrix = np.column_stack([np.ones(4), -np.log(overdrives)])
    (a, tau), *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    if not tau > 0:
        raise DeckError("the sampler resolve time does not fall with overdrive")
    resolution_mv = 1e3 * np.exp((a - SAMPLER_TIME_AVAILABLE_PS) / tau)

    # Sampling instant and aperture from the bisected step times, referred to the pad
    aperture = load_table(folder / "model_sampler_aperture.txt", 5, rows=4)
    flips = []
    for case, (early, late, low, high, last) in enumerate(aperture):
        if low <= SAMPLER_STEP_SEARCH_PS[0] or high >= SAMPLER_STEP_SEARCH_PS[1]:
            raise DeckError(f"the step time of aperture case {case} is at an end of its search")
        step = load_table(folder / f"model_sampler_step_{case}", 3, rows=100)
        ts = step[:, 0] * 1e12
        clock = first_after(crossings(ts, step[:, 1], half, True), 150.0, "clock edge")
        pad_mid = step[0, 2] + 0.5 * (late - early) * 1e-3
        pad = first_after(crossings(ts, step[:, 2], pad_mid, late > early), last - 10.0, "pad step")
        flips.append(0.5 * (low + high) + (pad - last) - clock)
    sampler_delay = 0.5 * (flips[0] + flips[1])
    aperture_width = 2.0 * (flips[2] - flips[3])
    if not 0.0 <= aperture_width < 60.0:
        raise DeckError(f"the sampler aperture of {aperture_width:.1f} ps is out of reason")
    return {
        "offset_mv": offset, "hysteresis_mv": hysteresis, "resolution_mv": resolution_mv,
        "tau_ps": tau, "resolve_30mv_ps": float(a - tau * np.log(0.03)), "polarity": polarity,
        "delay_ps": sampler_delay, "aperture_ps": aperture_width,
    }


# Vref

def vref_table(folder):
    folder = Path(folder)
    values = {}
    for line in (folder / "model_vref_taps.txt").read_text().splitlines():
        match = re.match(r"\s*v\(xvref\.t(\d+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[int(match.group(1))] = float(match.group(2))
    if sorted(values) != list(range(64)):
        raise DeckError("model_vref_taps.txt does not hold the 64 taps")
    taps = np.array([values[code] for code in range(64)])
    for code in (0, 32, 63):
        text = (folder / f"model_vref_code{code}.txt").read_text()
        match = re.search(r"vref\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise DeckError(f"model_vref_code{code}.txt holds no vref")
        if abs(float(match.group(1)) - taps[code]) > 0.5e-3:
            raise DeckError(f"Vref at code {code} is {float(match.group(1)):.4f} V against its tap {taps[code]:.4f} V")
    return taps


# Supply current of one rising edge, from the driver bench

def rise_current(folder):
    data = load_table(Path(folder) / "driver_rise_current.txt", 2, rows=100)
    step = np.diff(data[:, 0])
    if np.any(np.abs(step - 1e-12) > 1e-15):
        raise DeckError("driver_rise_current.txt is not on a 1 ps grid")
    return data[:, 1]


# All parameters at a corner

def header_with_temperature(header, folder, delta_c):
    """Copy of the corner's header at another temperature, and that temperature step"""
    text = Path(header).read_text()
    match = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise DeckError(f"{header} sets no temperature")
    temperature = float(match.group(1))
    step = -delta_c if temperature + delta_c > 105.0 else delta_c
    path = Path(folder) / "header_temperature.spice"
    path.write_text(text[:match.start(1)] + f"{temperature + step:g}" + text[match.end(1):])
    return path, temperature, step


def build(run_dir, header, netlist, corner, say):
    """Run the block decks at the corner and return the model's parameters"""
    vdd, vddq = corner["vdd"], corner["vddq"]
    decks = Path(run_dir) / "decks"
    spent = [spice.cpu_seconds()]

    def charge(name):
        now = spice.cpu_seconds()
        say(f"{name} deck took {now - spent[0]:.1f} CPU s")
        spent[0] = now

    say("driver IBIS tables at drive code 2")
    tables = read_driver(decks / "driver", header, netlist)
    profiles = {edge: switching(tables, vddq, edge) for edge in ("rise", "fall")}
    charge("driver")

    # The decks place pad_esd beside the behavioural driver, so it carries C_comp less the pad
    driver = dict(tables, ccomp_f=tables["ccomp_f"] - pad_capacitance(netlist, corner))
    if not driver["ccomp_f"] > 0:
        raise DeckError("C_comp is smaller than the pad's own capacitance")

    say("channel step responses with the behavioural driver")
    folder = decks / "channel"
    folder.mkdir(parents=True, exist_ok=True)
    channel_include(folder / "model_channel_drivers.inc", driver, profiles, vddq)
    run_deck("benches/model_channel.sp", folder, header, netlist, "model_channel_done = 1")
    charge("channel")
    channel = channel_responses(folder)

    say("strobe path: fine steps, taps and supply sensitivity")
    folder = decks / "strobe"
    folder.mkdir(parents=True, exist_ok=True)
    dly_include(folder / "model_dly_stimulus.inc", driver, profiles, vdd, DLY_SLOTS)
    run_deck("benches/model_dly.sp", folder, header, netlist, "model_dly_done = 1")
    charge("strobe")
    warm_folder = decks / "strobe_temperature"
    warm_folder.mkdir(parents=True, exist_ok=True)
    warm_header, temperature, step_c = header_with_temperature(header, warm_folder, DLY_TEMPERATURE_STEP_C)
    say(f"strobe path taps at {temperature + step_c:g} C")
    dly_include(warm_folder / "model_dly_stimulus.inc", driver, profiles, vdd, DLY_SLOTS_TEMPERATURE)
    run_deck("benches/model_dly.sp", warm_folder, warm_header, netlist, "model_dly_done = 1")
    charge("strobe temperature")
    delays = delay_tables(decks / "strobe", vdd, warm_folder, step_c)

    say("sampler offset, resolution and aperture")
    folder = decks / "sampler"
    run_deck("benches/model_sampler.sp", folder, header, netlist, "model_sampler_done = 1")
    charge("sampler")
    sampler = sampler_figures(folder, vdd)

    say("Vref ladder taps")
    folder = decks / "vref"
    run_deck("benches/model_vref.sp", folder, header, netlist, "model_vref_done = 1")
    charge("Vref")
    vref = vref_table(folder)

    say("supply charge of a rising edge from the driver bench")
    folder = decks / "supply"
    values = run_deck("benches/driver.sp", folder, header, netlist, None)
    charge("supply")
    if "rise_charge_pc" not in values:
        raise DeckError("the driver bench printed no rise_charge_pc")
    current = rise_current(folder)
    supply = supply_network(netlist, corner)

    params = {
        "CORNER": corner["name"], "VDDQ_V": vddq, "VDD_V": vdd, "TEMP_C": temperature,
        "RSCALE": corner["rscale"], "CSCALE": corner["cscale"], "WSCALE": corner["wscale"],
        "DRIVE_CODE": 2,
        "V_LOW_V": channel["v_low"], "V_HIGH_V": channel["v_high"], "STEP_POINTS": STEP_POINTS,
        "FAR_DELAY_PS": channel["far_delay_ps"], "STROBE_FAR_PS": channel["strobe_far_ps"],
        "TX_LATENCY_PS": TX_LATENCY_PS,
        "RISE_CURRENT_POINTS": current.size, "RISE_CURRENT_START_PS": -20.0,
        "RISE_CHARGE_PC": values["rise_charge_pc"],
        "PDN_BUMP_H": supply["bump_h"], "PDN_BUMP_OHM": supply["bump_ohm"],
        "PDN_DECAP_F": supply["decap_f"], "PDN_DAMP_OHM": supply["damp_ohm"],
        "DIVIDER_DELAY_PS": DIVIDER_DELAY_PS,
        "SAMPLER_OFFSET_MV": sampler["offset_mv"], "SAMPLER_HYSTERESIS_MV": sampler["hysteresis_mv"],
        "SAMPLER_APERTURE_PS": sampler["aperture_ps"], "SAMPLER_DELAY_PS": sampler["delay_ps"],
        "SAMPLER_RESOLUTION_MV": sampler["resolution_mv"], "SAMPLER_POLARITY": sampler["polarity"],
        "RANDOM_JITTER_PS": RANDOM_JITTER_PS, "JITTER_SEED": JITTER_SEED, "RESOLVE_SEED": RESOLVE_SEED,
        "STEP_RISE_V": channel["rise"], "STEP_FALL_V": channel["fall"],
        "XTALK_RISE_V": channel["xrise"], "XTALK_FALL_V": channel["xfall"],
        "QUICK_RISE_V": channel["qrise"], "QUICK_FALL_V": channel["qfall"],
        "RISE_CURRENT_A": current,
        "DELAY_RISE_PS": delays["rise"], "DELAY_FALL_PS": delays["fall"],
        "DELAY_PS_PER_MV": delays["ps_per_mv"], "DELAY_PS_PER_C": delays["ps_per_c"],
        "VREF_V": vref,
    }
    extra = {
        "near_delay_ps": channel["near_delay_ps"], "strobe_skew_ps": channel["strobe_skew_ps"],
        "crosstalk_peak_mv": channel["crosstalk_peak_mv"], "ccomp_ff": tables["ccomp_f"] * 1e15,
        "sampler_tau_ps": sampler["tau_ps"], "sampler_resolve_30mv_ps": sampler["resolve_30mv_ps"],
        "fine_ps": delays["fine_ps"], "coarse_ps": delays["coarse_ps"],
    }
    return params, extra

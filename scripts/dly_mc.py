#!/usr/bin/env python3
# Delay line steps under threshold mismatch

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_params
import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dly_mc.sp"
SEEDS = 8
SIGMA_ONE_FIN = 0.025
CODES = 128
FINE = 8
BITS = 7
UI = 125e-12
PERIOD = 2 * UI

# Strobe timing of the deck: the input sources' edges start every UI from SOURCE_START and
# last SOURCE_EDGE, the first differential crossing is at FIRST_EDGE, and code 0 is read after
# SETTLE, once the line has left the tap that its registers came up with.
SOURCE_START = 100e-12
SOURCE_EDGE = 30e-12
FIRST_EDGE = 115e-12
SETTLE = 1.25e-9

# A code pin moves only on an edge of the input sources, with their ramp, so that it adds no
# breakpoint of its own. Each extra breakpoint moved the time steps of the edges in flight,
# and with them a delay by up to 0.2 ps. A code is written on the last source edge that ends
# SETUP or more before the rising edge of the register clock that takes it, whose delay on
# every tap comes from a short nominal run.
SETUP = 40e-12
TAPS = CODES // FINE

# Strobe periods that a code owns before the next is taken, the last of which is read. A
# coarse code owns two, because at ss the first rising edge from a newly taken tap comes up
# to 0.1 ps early. The full sweep holds every code three periods.
FINE_HOLD = 1
COARSE_HOLD = 2
SWEEP_HOLD = 3

WAVE_COLUMNS = 6 + BITS + TAPS


# Flattened copies in the deck, each with its own draws. The line comes first, so its draws
# are the same as when it was the only block drawn.
BLOCKS = (
    ("line", "rx_dlyline", "rx_dlyline_mc"),
    ("receiver", "rx_strobe", "rx_strobe_mc"),
    ("buffer_t", "rx_clkbuf", "rx_clkbuf_mc_t"),
    ("buffer_c", "rx_clkbuf", "rx_clkbuf_mc_c"),
)

# Training takes the lowest code among passing runs within two codes of the widest, so the
# largest code it can choose is the first one 1.5 UI above code 0 on both edges, as the dly
# bench finds it. The phase skew is read at every code of the sequence up to that one.
TRAINABLE_SPAN = 187.5


class MismatchError(ValueError):
    pass


def say(text):
    print(f"dly_mc: {text}", file=sys.stderr, flush=True)


# Netlist

def subcircuits(netlist_text):
    """Ports and body lines of every subcircuit, continuation lines joined and comments dropped"""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    found, name = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MismatchError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(line)
    if name is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return found


def flatten(cells, top):
    """Device and element lines of one subcircuit with every instance expanded,
    each device named by its instance path; returns ports, lines and (index, fins) of devices"""
    if top not in cells:
        raise MismatchError(f"the netlist holds no subcircuit {top}")
    ports = cells[top][0]
    lines, devices, used = [], [], set()

    def expand(cell, path, nodes):
        cell_ports, body = cells[cell]

        def node(name):
            name = name.lower()
            if name == "0" or not path:
                return name
            if name in nodes:
                return nodes[name]
            return f"{path}_{name}"

        for line in body:
            words = line.split()
            head = words[0].lower()
            if head.startswith("x"):
                child = words[-1].lower()
                if child not in cells:
                    raise MismatchError(f"{cell}: instance {words[0]} of unknown subcircuit {child}")
                child_ports = cells[child][0]
                if len(words) - 2 != len(child_ports):
                    raise MismatchError(f"{cell}: instance {words[0]} has {len(words) - 2} nodes, "
                                        f"{child} has {len(child_ports)} ports")
                mapping = dict(zip(child_ports, (node(word) for word in words[1:-1])))
                expand(child, f"{path}_{head}" if path else head, mapping)
                continue
            if head[0] == "n":
                if len(words) < 6:
                    raise MismatchError(f"{cell}: device line too short: {line}")
                match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
                if match is None:
                    raise MismatchError(f"{cell}: device line without a fin count: {line}")
                name = f"n{path}_{head[1:]}" if path else head
                rest = " ".join(words[5:])
                lines.append(f"{name} {' '.join(node(word) for word in words[1:5])} {rest}")
                devices.append((len(lines) - 1, int(match.group(1))))
            elif head[0] in "cr":
                name = f"{head[0]}{path}_{head[1:]}" if path else head
                lines.append(f"{name} {node(words[1])} {node(words[2])} {' '.join(words[3:])}")
            else:
                raise MismatchError(f"{cell}: element {words[0]} cannot be flattened")
            if name in used:
                raise MismatchError(f"{name} appears twice in the flattened {top}")
            used.add(name)

    expand(top, "", {port: port for port in ports})
    if not devices:
        raise MismatchError(f"{top} holds no transistors")
    return ports, lines, devices


def draw_thresholds(fins, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold shift in V of every device, drawn from the seed"""
    fins = np.asarray(fins, dtype=float)
    if fins.size == 0 or np.any(fins < 1):
        raise MismatchError("need devices of one fin or more")
    return np.random.default_rng(seed).standard_normal(fins.size) * sigma_one_fin / np.sqrt(fins)


def flatten_blocks(netlist_text):
    """Every block of the deck flattened, as (label, copy name, ports, lines, devices)"""
    cells = subcircuits(netlist_text)
    return [(label, copy, *flatten(cells, cell)) for label, cell, copy in BLOCKS]


def device_names(blocks):
    """Block label and instance path of every drawn device, in draw order"""
    return [f"{label}/{lines[index].split()[0].lower()}"
            for label, _, _, lines, devices in blocks for index, _ in devices]


def block_shifts(blocks, seed, draw=None):
    """Threshold shifts of every block's devices from one seed; devices whose name does not
    match the draw pattern keep their nominal threshold, the others their usual draw"""
    fins = [fins for *_, devices in blocks for _, fins in devices]
    shifts = draw_thresholds(fins, seed) if seed > 0 else np.zeros(len(fins))
    if draw is not None:
        pattern = re.compile(draw)
        keep = np.array([bool(pattern.search(name)) for name in device_names(blocks)])
        if not keep.any():
            raise MismatchError(f"no device matches {draw}")
        shifts = np.where(keep, shifts, 0.0)
    return shifts


def write_blocks(path, blocks, shifts):
    # The OSDI BSIM-CMG lowers the threshold by delvtrand, so each device gets minus its shift.
    text = ["* flattened blocks, each device with its own threshold draw, written by scripts/dly_mc.py"]
    start = 0
    for label, copy, ports, lines, devices in blocks:
        out = list(lines)
        for (index, _), shift in zip(devices, shifts[start:start + len(devices)]):
            out[index] += f" delvtrand={-shift:.6e}"
        start += len(devices)
        text += [f".subckt {copy} {' '.join(ports)}"] + out + [f".ends {copy}"]
    if start != len(shifts):
        raise MismatchError(f"{len(shifts)} draws for {start} devices")
    Path(path).write_text("\n".join(text) + "\n")


# Code sequence

def code_bits(code):
    """Pin levels code0 to code6 of a delay index, the index in Gray code"""
    gray = model_params.gray_code(code)
    return [(gray >> bit) & 1 for bit in range(BITS)]


def short_codes():
    """Fine codes of tap 0 in order, then the first code of every later tap and the last
    of every tap before it, so that each coarse boundary is stepped"""
    codes = list(range(FINE))
    for tap in range(1, CODES // FINE):
        codes.append(FINE * tap)
        if tap < CODES // FINE - 1:
            codes.append(FINE * tap + FINE - 1)
    return codes


def short_holds(codes):
    """Periods owned by each code of a sequence after code 0"""
    return [0] + [COARSE_HOLD if code // FINE != low // FINE else FINE_HOLD
                  for low, code in zip(codes, codes[1:])]


def settle_period():
    """First strobe period after the settle"""
    return int(np.ceil((SETTLE - FIRST_EDGE) / PERIOD))


def schedule(codes, holds, clock):
    """Write time of each code, the strobe period whose rising edge takes it, and the end of
    the run, from the register clock's delay after the input on each tap; code 0 is there from
    the start"""
    if len(codes) < 2:
        raise MismatchError("a sequence needs two codes or more")
    if codes[0] != 0:
        raise MismatchError("the sequence must start at code 0")
    if len(holds) != len(codes) or min(holds[1:]) < 1:
        raise MismatchError("every code after the first needs one period or more")
    if len(clock) != TAPS or not np.all(np.diff(clock) > 0):
        raise MismatchError("the register clock needs a rising delay for every tap")
    period = settle_period()
    writes, periods = [0.0], [period]
    for index in range(1, len(codes)):
        taking = FIRST_EDGE + period * PERIOD + clock[codes[index - 1] // FINE]
        slot = np.floor((taking - SETUP - SOURCE_EDGE - SOURCE_START) / UI)
        writes.append(SOURCE_START + slot * UI)
        periods.append(period)
        period += holds[index]

    # Allow the last code's read and its falling edges.
    end = FIRST_EDGE + period * PERIOD + clock[codes[-1] // FINE] + PERIOD
    return np.array(writes), np.array(periods), end


def write_stimulus(path, codes, holds, clock, vdd):
    writes, _, end = schedule(codes, holds, clock)
    levels = [code_bits(code) for code in codes]
    lines = ["* code sources and run length, written by scripts/dly_mc.py"]
    for bit in range(BITS):
        points = ["0 0"]
        for index in range(1, len(codes)):
            old, new = levels[index - 1][bit], levels[index][bit]
            if old != new:
                points.append(f"{writes[index]:.6e} {old * vdd:.4f}")
                points.append(f"{writes[index] + SOURCE_EDGE:.6e} {new * vdd:.4f}")
        points.append(f"{end:.6e} {levels[-1][bit] * vdd:.4f}")
        lines.append(f"Vcode{bit} code{bit}_src 0 pwl({' '.join(points)})")
    lines.append(f".tran 1p {end:.6e} 0 2p uic")
    Path(path).write_text("\n".join(lines) + "\n")
    return writes


def write_settle(path):
    """Code 0 alone, for the settle and three periods more"""
    end = SETTLE + 3 * PERIOD
    lines = ["* code sources and run length, written by scripts/dly_mc.py"]
    lines += [f"Vcode{bit} code{bit}_src 0 0" for bit in range(BITS)]
    lines.append(f".tran 1p {end:.6e} 0 2p uic")
    Path(path).write_text("\n".join(lines) + "\n")


# Measurement

def read_waves(path):
    """Time, dqs_t, dqs_c, strobe, strobeb, the registered code bits and the register clock
    from the run's table"""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as failure:
        raise MismatchError(f"{path.name} is garbled: {failure}") from None
    if data.shape[1] != WAVE_COLUMNS or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MismatchError(f"{path.name} is garbled: {data.shape[1]} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MismatchError(f"{path.name}: time does not increase")
    return data


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, linearly interpolated"""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index] - level, value[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * v0 / (v0 - v1)


def first_after(times, after):
    found = times[times > after]
    if found.size == 0:
        raise MismatchError(f"no edge after {after * 1e12:.1f} ps")
    return found[0]


def taken(data, codes, writes, vdd):
    """Rising edge of the register clock that takes each code after the first"""
    time = data[:, 0]
    clock = crossings(time, data[:, 5 + BITS], vdd / 2, True)
    levels = [code_bits(code) for code in codes]
    moments = [np.nan]
    for index in range(1, len(codes)):
        changed = [bit for bit in range(BITS) if levels[index][bit] != levels[index - 1][bit]]
        if not changed:
            raise MismatchError(f"code {codes[index]} repeats the code before it")
        edges = []
        for bit in changed:
            arrival = first_after(crossings(time, data[:, 5 + bit], vdd / 2, bool(levels[index][bit])),
                                  writes[index])
            before = clock[clock < arrival]
            if before.size == 0 or before[-1] < writes[index]:
                raise MismatchError(f"code {codes[index]}: bit {bit} moved with no clock edge after the write")
            edges.append(before[-1])
        if max(edges) != min(edges):
            raise MismatchError(f"code {codes[index]}: its bits were taken on different edges")
        moments.append(edges[0])
    return np.array(moments)


def phase_skew(settled, edges):
    """Skew in ps between the phases in the strobe period after the settled instant: strobeb's
    edge less strobe's, less half a strobe period, on rising and on falling edges; returns the
    two skews and the last edge read"""
    found = [first_after(times, settled) for times in edges]
    strobe_rise, strobeb_rise, strobe_fall, strobeb_fall = found

    # The input's period is exact, so an edge a period early stands for the one a period later.
    def wrapped(lead, lag):
        skew = lag - lead - UI
        return (skew - 2 * UI * round(skew / (2 * UI))) * 1e12

    return wrapped(strobe_rise, strobeb_rise), wrapped(strobe_fall, strobeb_fall), max(found)


def clock_delays(data, vdd):
    """Delay in s of the register clock's rising edge after the input source's, on each tap,
    from a run that holds code 0: each tap's edge in the first period after the settle, less
    tap 0's, plus the clock's own delay behind tap 0"""
    time = data[:, 0]
    start = FIRST_EDGE + settle_period() * PERIOD
    edges = [first_after(crossings(time, data[:, 6 + BITS], vdd / 2, True), start)]
    for tap in range(1, TAPS):
        edges.append(first_after(crossings(time, data[:, 6 + BITS + tap], vdd / 2, True), edges[-1]))
    clock = first_after(crossings(time, data[:, 5 + BITS], vdd / 2, True), edges[0])
    if clock - edges[0] > UI:
        raise MismatchError("the register clock does not follow tap 0")
    return np.array(edges) - start + clock - edges[0]


def measure(data, codes, writes, holds, vdd):
    """Rising and falling delay in ps at each code, read in the last strobe period that the
    code owns, and the phase skew on rising and falling edges there"""
    time = data[:, 0]
    strobe_rise = crossings(time, data[:, 3], vdd / 2, True)
    strobeb_rise = crossings(time, data[:, 4], vdd / 2, True)
    edges = (strobe_rise, strobeb_rise, crossings(time, data[:, 3], vdd / 2, False),
             crossings(time, data[:, 4], vdd / 2, False))
    differential = data[:, 1] - data[:, 2]
    input_rise = crossings(time, differential, 0.0, True)
    input_fall = crossings(time, differential, 0.0, False)
    moments = taken(data, codes, writes, vdd)

    # The rising edge that takes a code still carries the code before it, and its output edge
    # lies within half a period of the register clock's edge.
    rise, fall, skew_rise, skew_fall = [], [], [], []
    for index, code in enumerate(codes):
        if index > 0 and moments[index] - writes[index] > PERIOD:
            raise MismatchError(f"code {code} was taken a strobe period late")
        if index + 1 < len(codes):
            settled = moments[index + 1] - UI
        else:
            settled = moments[index] + UI + (holds[index] - 1) * PERIOD
        out_r = first_after(strobe_rise, settled)
        if index + 1 < len(codes) and out_r > moments[index + 1] + UI:
            raise MismatchError(f"code {code}: no rising edge before the next code")
        out_f = first_after(strobeb_rise, out_r)
        rising, falling, _ = phase_skew(out_r - UI / 2, edges)
        skew_rise.append(rising)
        skew_fall.append(falling)

        # Each output edge is timed from its own input edge, found from the previous delay.
        if index == 0:
            before_r, before_f = out_r - 2 * UI + 1e-12, out_f - 2 * UI + 1e-12
        else:
            before_r = out_r - rise[-1] * 1e-12 - UI
            before_f = out_f - fall[-1] * 1e-12 - UI
        rise.append((out_r - first_after(input_rise, before_r)) * 1e12)
        fall.append((out_f - first_after(input_fall, before_f)) * 1e12)
    return np.array(rise), np.array(fall), np.array(skew_rise), np.array(skew_fall)


def trainable(codes, rise, fall):
    """Codes of the sequence up to the first one that is 1.5 UI above code 0 on both edges"""
    if codes[0] != 0:
        raise MismatchError("the sequence must start at code 0")
    order = np.argsort(codes)
    last = len(codes) - 1
    for index in order:
        if rise[index] - rise[0] >= TRAINABLE_SPAN and fall[index] - fall[0] >= TRAINABLE_SPAN:
            last = index
            break
    limit = codes[last]
    return np.array([code <= limit for code in codes])


def pooled_skew(skew_by_seed):
    """Pooled phase skew over every seed, trainable code and edge"""
    if len(skew_by_seed) < 2:
        raise MismatchError("pooled figures need two seeds or more")
    every = np.concatenate(skew_by_seed)
    if every.size < 2 or not np.all(np.isfinite(every)):
        raise MismatchError("a skew sigma needs two or more finite skews")
    figures = four_sigma("phase_skew", every)
    figures["phase_skew_ps"] = max(abs(figures["phase_skew_low_ps"]), abs(figures["phase_skew_high_ps"]))
    return figures


def four_sigma(name, values):
    """Mean, sigma and mean less and plus 4 sigma of pooled values"""
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {f"{name}_mean_ps": mean, f"{name}_sigma_ps": sigma,
            f"{name}_low_ps": mean - 4 * sigma, f"{name}_high_ps": mean + 4 * sigma}


def steps(codes, rise, fall):
    """Boundary steps (8c+7 to 8c+8) and fine steps (one code up within a tap) on both edges"""
    position = {code: index for index, code in enumerate(codes)}
    if len(position) != len(codes):
        raise MismatchError("the sequence visits a code twice")
    boundary, fine = [], []
    for code in codes:
        low = code - 1
        if low not in position:
            continue
        pair = [edge[position[code]] - edge[position[low]] for edge in (rise, fall)]
        (boundary if code % FINE == 0 else fine).extend(pair)
    if not boundary:
        raise MismatchError("the sequence holds no coarse boundary")
    return np.array(boundary), np.array(fine)


def pooled(boundary_by_seed, fine_by_seed):
    """Pooled figures over every seed"""
    if len(boundary_by_seed) < 2 or len(boundary_by_seed) != len(fine_by_seed):
        raise MismatchError("pooled figures need two seeds or more")
    boundary = np.concatenate(boundary_by_seed)
    fine = np.concatenate(fine_by_seed)
    every = np.concatenate([boundary, fine])
    if boundary.size < 2 or not np.all(np.isfinite(every)):
        raise MismatchError("a boundary sigma needs two or more finite steps")
    return {
        **four_sigma("boundary", boundary),
        "worst_step_ps": float(every.max()),
        "least_step_ps": float(every.min()),
        "fine_mean_ps": float(fine.mean()) if fine.size else float("nan"),
        "nonmonotonic": int(np.count_nonzero(every <= 0)),
        "seeds": len(boundary_by_seed),
    }


# Run

def simulate(work, header, netlist, blocks, shifts, stimulus):
    """One transient in its own folder; returns its table of waves"""
    work.mkdir(parents=True, exist_ok=True)
    write_blocks(work / "dly_mc_cells.inc", blocks, shifts)
    stimulus(work / "dly_mc_stimulus.inc")
    spice.write_spiceinit(work)
    deck = spice.compose(DECK, work, header, netlist)
    waves = work / "dly_mc_waves.txt"
    waves.unlink(missing_ok=True)
    spice.run(deck, spice.FAILURES, marker="dly_mc_done = 1")
    data = read_waves(waves)
    waves.unlink()
    return data


def calibrate(folder, header, netlist, blocks, vdd):
    """Register clock delay on every tap, from a nominal run that holds code 0"""
    data = simulate(Path(folder, "clock"), header, netlist, blocks, block_shifts(blocks, 0), write_settle)
    return clock_delays(data, vdd)


def run_seed(seed, codes, holds, clock, folder, header, netlist, blocks, vdd, draw=None):
    """One transient with the seed's draws; returns the delays and phase skews at each code"""
    work = Path(folder, f"seed{seed}")
    writes = []

    def stimulus(path):
        writes.extend(write_stimulus(path, codes, holds, clock, vdd))

    data = simulate(work, header, netlist, blocks, block_shifts(blocks, seed, draw), stimulus)
    result = measure(data, codes, np.array(writes), holds, vdd)
    table = np.column_stack([codes, *result])
    np.savetxt(work / "dly_mc_table.txt", table, fmt=["%d"] + ["%.4f"] * 4,
               header="code rise_ps fall_ps skew_rise_ps skew_fall_ps")
    return result


def arguments():
    parser = argparse.ArgumentParser(description="delay line steps over fixed threshold draws")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--jobs", type=int, default=1, help="seeds run side by side")
    parser.add_argument("--draw", metavar="PATTERN",
                        help="draw only the devices whose block/path name matches PATTERN")
    parser.add_argument("--compare", type=int, metavar="SEED",
                        help="run SEED with the short sequence and with every code, and compare them")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    for name, variable in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("out", "SIGNOFF_DIR")):
        if not getattr(options, name):
            parser.error(f"give --{name} or set {variable}")
    if options.seeds < 2:
        parser.error("a sigma needs two seeds or more")
    return options


def compare(seed, folder, header, netlist, blocks, vdd):
    """Largest difference in ps between the short sequence and a full sweep, on both edges"""
    clock = calibrate(folder, header, netlist, blocks, vdd)
    short = short_codes()
    rise_s, fall_s, *_ = run_seed(seed, short, short_holds(short), clock, folder / "short",
                                  header, netlist, blocks, vdd)
    full = list(range(CODES))
    rise_f, fall_f, *_ = run_seed(seed, full, [0] + [SWEEP_HOLD] * (CODES - 1), clock, folder / "full",
                                  header, netlist, blocks, vdd)
    index = np.array(short)
    delay_err = max(np.abs(rise_s - rise_f[index]).max(), np.abs(fall_s - fall_f[index]).max())
    boundary_s, _ = steps(short, rise_s, fall_s)
    boundary_f, _ = steps(full, rise_f, fall_f)
    step_err = float(np.abs(boundary_s - boundary_f).max())
    return float(delay_err), step_err


def main():
    options = arguments()
    folder = Path(options.out).resolve()
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    try:
        for path in (header, netlist, DECK):
            if not path.is_file():
                raise MismatchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        params = spice.header_values(header)
        if "vdd" not in params:
            raise MismatchError(f"{header} sets no vdd")
        vdd = params["vdd"]

        # Flatten every block so that each instance's devices get their own draw
        blocks = flatten_blocks(netlist.read_text())
        counts = ", ".join(f"{len(block[4])} in the {block[0]}" for block in blocks)
        say(f"devices: {counts}; sigma 25 mV over root of fins, vdd {vdd} V")
        if options.draw is not None:
            block_shifts(blocks, 1, options.draw)
            say(f"drawing only the devices matching {options.draw}")

        if options.compare is not None:
            say(f"comparing the short sequence with a full sweep on seed {options.compare}")
            delay_err, step_err = compare(options.compare, folder / "compare", header, netlist, blocks, vdd)
            print(f"compare_seed = {options.compare}")
            print(f"compare_delay_err_ps = {delay_err:.4f}")
            print(f"compare_boundary_err_ps = {step_err:.4f}")
            print(f"cpu_s = {spice.cpu_seconds():.1f}")
            return 0 if max(delay_err, step_err) <= 0.1 else 1

        # Run every seed on the short sequence
        say("timing the register clock on every tap")
        clock = calibrate(folder, header, netlist, blocks, vdd)
        say("register clock after the input: " + ", ".join(f"{delay * 1e12:.1f}" for delay in clock) + " ps")
        codes = short_codes()
        holds = short_holds(codes)
        seeds = list(range(1, options.seeds + 1))
        say(f"{len(seeds)} seeds, {len(codes)} codes each")

        def one(seed):
            result = run_seed(seed, codes, holds, clock, folder, header, netlist, blocks, vdd, options.draw)
            say(f"seed {seed} done")
            return result

        with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
            results = list(pool.map(one, seeds))

        boundary_by_seed, fine_by_seed, skew_by_seed = [], [], []
        for seed, (rise, fall, skew_rise, skew_fall) in zip(seeds, results):
            boundary, fine = steps(codes, rise, fall)
            boundary_by_seed.append(boundary)
            fine_by_seed.append(fine)
            say(f"seed {seed}: boundary {boundary.min():.3f} to {boundary.max():.3f} ps, "
                f"fine {fine.min():.3f} to {fine.max():.3f} ps")
            kept = trainable(codes, rise, fall)
            skew_by_seed.append(np.concatenate([skew_rise[kept], skew_fall[kept]]))
            say(f"seed {seed}: phase skew at codes 0 to {max(np.array(codes)[kept])}, "
                f"rising {skew_rise[kept].mean():.3f} ({skew_rise[kept].min():.3f} to {skew_rise[kept].max():.3f}) ps, "
                f"falling {skew_fall[kept].mean():.3f} ({skew_fall[kept].min():.3f} to {skew_fall[kept].max():.3f}) ps")
        figures = pooled(boundary_by_seed, fine_by_seed)
        figures.update(pooled_skew(skew_by_seed))
    except (MismatchError, spice.SpiceError) as failure:
        raise SystemExit(f"dly_mc: {failure}")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# VDDQ bounce bench
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = lane.UI
ORIGIN = lane.T0 + lane.SERIAL_LATENCY
STEP = 1e-12
SAMPLES = 125
LANES = 9

# The driver bench's current window opens 20 ps before its driver input crosses mid-rail, and
# the byte's sources open it EDGE_OFFSET (5 ps) into the UI, so the victim's driver input must
# cross 25 ps into the UI. Its buffer pair takes about 21 ps at tt, so its source edge starts at 4 ps.
RISE_LEAD = 20e-12
VICTIM_DELAY = 4e-12
VICTIM_TOLERANCE = 10e-12

SETTLE_UI = 4
SETTLE_TOLERANCE = 0.5e-3
GAP_UI = 3
RESPONSE_UI = 12
PACK_TOLERANCE = 0.5e-3

PERIODS = 2
FOUR_4UI = (0x00, 0x0F, 0xFF, 0xF0)
FOUR_5UI = (0x00, 0x00, 0x0F, 0xFF, 0xF0)
ALTERNATE = FOUR_4UI + FOUR_5UI + FOUR_4UI
WHOLE_BYTE = (0x00, 0x00, 0xFF, 0xFF)
PRBS_HISTORY_UI = 6
PRBS_WINDOW_UI = 12
SEARCH_UI = 12
SEARCH_SEED = 5081
SEARCH_RESTARTS = 6
SEARCH_STEPS = 1200

RTL_SOURCES = ("rtl/kradex_pkg.sv", "rtl/dbi_enc.sv", "tb/dbi_enc_tb.sv")
WORD_UI = 16
WAVES = ["vddq_die", "din", "im_drv", "im_sdrv"]


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"pdn: {text}", file=sys.stderr, flush=True)


# Byte patterns

def bits(values, what, width=None):
    array = np.asarray(values)
    if array.ndim != 2 or array.shape[0] < 1 or (width is not None and array.shape[1] != width):
        raise ValueError(f"{what} must be a 2-D array of {width or 'any number of'} lines")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.uint8)


def byte_bits(values):
    values = list(values)
    if not values or any(isinstance(v, bool) or not isinstance(v, (int, np.integer)) or not 0 <= v <= 0xFF
                         for v in values):
        raise ValueError("byte values must be integers from 0 to 255")
    return np.array([[(int(v) >> line) & 1 for line in range(8)] for v in values], dtype=np.uint8)


def byte_values(byte):
    byte = bits(byte, "byte", 8)
    return [int(sum(int(bit) << line for line, bit in enumerate(row))) for row in byte]


def tile(values, count):
    return byte_bits([values[ui % len(values)] for ui in range(count)])


def prbs_byte(count):
    """The byte the lane sends: PRBS7 on every DQ, lane d 17 d bits ahead of lane 0"""
    stream = measure.prbs7(count + 7 * 17)
    return np.array([stream[17 * line:17 * line + count] for line in range(8)], dtype=np.uint8).T


def sent_lanes(byte, dbi):
    """DQ0..DQ7 and DBI as sent, through the reference DBI-AC encoder from reset or raw with DBI low"""
    byte = bits(byte, "byte", 8)
    if dbi:
        encoded, flags = measure.dbi_ac_encode(byte)
        return np.column_stack([encoded, flags]).astype(np.uint8)
    return np.column_stack([byte, np.zeros(byte.shape[0], dtype=np.uint8)])


# Superposition of line edges

def rising_counts(lanes):
    """Lines that rise in each UI, every line low before the first"""
    lanes = bits(lanes, "lanes")
    previous = np.vstack([np.zeros((1, lanes.shape[1]), dtype=np.uint8), lanes[:-1]])
    return np.count_nonzero((lanes == 1) & (previous == 0), axis=1)


def superpose(counts, response, samples=SAMPLES):
    """Die node change for the given rising edges per UI, from one edge's response"""
    counts = np.asarray(counts, dtype=float)
    response = np.asarray(response, dtype=float)
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 1:
        raise ValueError("samples a UI must be a positive integer")
    if counts.ndim != 1 or counts.size < 1 or not np.all(np.isfinite(counts)) or np.any(counts < 0):
        raise ValueError("edge counts must be a non-empty list of non-negative numbers")
    if response.ndim != 1 or response.size < samples or not np.all(np.isfinite(response)):
        raise ValueError("the edge response must be a finite trace of at least one UI")
    wave = np.zeros(counts.size * samples + response.size)
    for ui in np.flatnonzero(counts):
        wave[ui * samples:ui * samples + response.size] += counts[ui] * response
    return wave


def window_peak_to_peak(wave, first_ui, last_ui, samples=SAMPLES):
    wave = np.asarray(wave, dtype=float)
    if wave.ndim != 1 or not np.all(np.isfinite(wave)):
        raise ValueError("the wave must be a finite 1-D trace")
    if not 0 <= first_ui < last_ui or last_ui * samples >= wave.size:
        raise ValueError(f"UI {first_ui} to {last_ui} do not fit in a trace of {wave.size} samples")
    part = wave[first_ui * samples:last_ui * samples + 1]
    return float(part.max() - part.min())


def estimate(byte, dbi, response, first_ui, last_ui):
    wave = superpose(rising_counts(sent_lanes(byte, dbi)), response)
    return window_peak_to_peak(wave, first_ui, last_ui)


def search_worst(score, length, seed, restarts, steps, starts=()):
    """Hill-climb byte sequences for the largest score from the given and from random starts"""
    if length < 1 or restarts < 0 or steps < 0 or (restarts == 0 and not starts):
        raise ValueError("the search needs a length, steps and at least one start")
    generator = np.random.default_rng(seed)
    candidates = [bits(start, "start", 8) for start in starts]
    if any(start.shape[0] != length for start in candidates):
        raise ValueError(f"every start must be {length} UI long")
    candidates += [generator.integers(0, 2, size=(length, 8), dtype=np.uint8) for _ in range(restarts)]

    best, best_value = None, -np.inf
    for start in candidates:
        current = start.copy()
        value = score(current)
        for _ in range(steps):
            # Flip a few lines of one UI and keep the trial unless it scores lower
            trial = current.copy()
            ui = generator.integers(length)
            flips = generator.random(8) < 0.25
            flips[generator.integers(8)] = True
            trial[ui, flips] ^= 1
            trial_value = score(trial)
            if trial_value >= value:
                current, value = trial, trial_value
        if not np.isfinite(value):
            raise ValueError("the search score is not finite")
        if value > best_value:
            best, best_value = current, value
    return best, float(best_value)


def edge_response(t, v, edge_ui_start, length):
    """Die node change from the start of the UI of one rising edge, on the 1 ps grid"""
    before = measure.sample(t, v, edge_ui_start - STEP * np.arange(1, SAMPLES))
    after = measure.sample(t, v, edge_ui_start + STEP * np.arange(length))
    if np.ptp(before) > 1e-6:
        raise ValueError("the die node moves before the edge")
    response = after - float(np.mean(before))
    peak = float(np.max(np.abs(response)))
    if response[np.argmax(np.abs(response))] >= 0 or peak < 1e-4:
        raise ValueError("the edge does not pull the die node down")
    if np.max(np.abs(response[-SAMPLES:])) > 0.01 * peak:
        raise ValueError("the die node has not settled within the response")
    return response


# Transistor waveforms

def bounce(t, v, windows):
    """Peak-to-peak of the die node in each named window (start, stop in s)"""
    if not windows:
        raise ValueError("no windows")
    return {name: measure.peak_to_peak(t, v, start, stop) for name, (start, stop) in windows.items()}


def worst(figures):
    if not figures:
        raise ValueError("no figures to pick from")
    for name, value in figures.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} is {value}")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])


def settle_spread(t, v, start, count):
    """Largest minus smallest mean of count whole UIs from start"""
    if count < 2:
        raise ValueError("settling needs at least two UIs")
    means = []
    for ui in range(count):
        times = start + ui * UI + STEP * np.arange(SAMPLES)
        means.append(float(np.mean(measure.sample(t, v, times))))
    return max(means) - min(means)


# Encoder in RTL

def build_encoder(run_dir):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not installed")
    folder = run_dir / "encoder"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "dbi_enc_tb.vvp"
    command = [iverilog, "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in RTL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the DBI encoder did not build, see {folder / 'build.log'}")
    return vvp, binary


def rtl_encode(encoder, byte, name):
    """DQ and DBI lines from rtl/dbi_enc, from reset, one 16-UI word a clock"""
    vvp, binary = encoder
    byte = bits(byte, "byte", 8)
    count = byte.shape[0]
    padded = np.vstack([byte, np.zeros(((-count) % WORD_UI, 8), dtype=np.uint8)])
    words = []
    for start in range(0, padded.shape[0], WORD_UI):
        value = 0
        for ui in range(WORD_UI):
            for line in range(8):
                value |= int(padded[start + ui, line]) << (WORD_UI * line + ui)
        words.append(value)

    folder = binary.parent
    source, target = folder / f"{name}_in.hex", folder / f"{name}_out.hex"
    source.write_text("".join(f"{word:032x}\n" for word in words))
    result = subprocess.run([vvp, "-n", str(binary), f"+in={source}", f"+out={target}", f"+words={len(words)}"],
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"{len(words)} words encoded" not in result.stdout:
        raise BenchError(f"the DBI encoder run for {name} failed, see {folder / f'{name}.log'}")

    fields = target.read_text().split()
    if len(fields) != 2 * len(words):
        raise BenchError(f"the DBI encoder wrote {len(fields)} fields for {len(words)} words")
    try:
        pairs = [(int(fields[2 * k], 16), int(fields[2 * k + 1], 16)) for k in range(len(words))]
    except ValueError:
        raise BenchError(f"the DBI encoder output for {name} is garbled") from None
    lanes = np.zeros((padded.shape[0], LANES), dtype=np.uint8)
    for index, (dq, flags) in enumerate(pairs):
        for ui in range(WORD_UI):
            row = WORD_UI * index + ui
            lanes[row, 8] = (flags >> ui) & 1
            for line in range(8):
                lanes[row, line] = (dq >> (WORD_UI * line + ui)) & 1
    return lanes[:count]


def encode_checked(encoder, byte, name):
    rtl = rtl_encode(encoder, byte, name)
    reference = sent_lanes(byte, True)
    if not np.array_equal(rtl, reference):
        first = int(np.flatnonzero(np.any(rtl != reference, axis=1))[0])
        raise BenchError(f"rtl/dbi_enc differs from the reference encoder in {name} at UI {first}")
    return rtl


# Decks

def run_edge(run_dir, header, netlist, wave_t, wave_i):
    folder = run_dir / "edge"
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    tstop = ORIGIN + (RESPONSE_UI + 2) * UI
    line = np.array([0] + [1] * (RESPONSE_UI + 2), dtype=np.uint8)
    grid = lane.current_grid()
    grid = grid[grid < tstop]
    current = lane.line_current(line, wave_t, wave_i, grid)
    lines = [
        "* one rising edge of a byte current source, written by scripts/pdn.py",
        f".param tstop={tstop:.6e}",
        f"Iedge vddq_die 0 PWL(0 0 {pwl_points(grid, current)})",
    ]
    (folder / "pdn_edge_stim.sp").write_text("\n".join(lines) + "\n")
    deck = spice.compose(ROOT / "benches/pdn_edge.sp", folder, header, netlist, "pdn_edge")
    spice.run(deck, spice.FAILURES, marker="pdn_edge_done = 1")
    t, waves = measure.read_wrdata(folder / "pdn_edge.txt", ["vddq_die"])
    return edge_response(t, waves["vddq_die"], ORIGIN + UI, RESPONSE_UI * SAMPLES)


def pwl_points(grid, current):
    # Drop the inner points of flat runs
    keep = np.ones_like(grid, dtype=bool)
    keep[1:-1] = (current[1:-1] != current[:-2]) | (current[1:-1] != current[2:])
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(grid[keep], current[keep]))


def write_stimulus(run_dir, corner, stream, tstop, wave_t, wave_i):
    vdd, vddq = corner["vdd"], corner["vddq"]
    lines = [
        "* VDDQ bounce stimulus, written by scripts/pdn.py",
        f".param t0={lane.T0:.6e} tstop={tstop:.6e}",
        f"Vdata dsrc 0 PWL({lane.pwl_text(lane.pwl_bits(stream[:, lane.VICTIM], ORIGIN + VICTIM_DELAY, UI, 20e-12, vdd))})",
    ]

    # Drive the aggressors with their bits
    for name, line in zip(("agg1_src", "agg2_src"), lane.AGGRESSORS):
        pwl = lane.pwl_text(lane.pwl_bits(stream[:, line], ORIGIN + lane.TX_DELAY, UI, 30e-12, vddq))
        lines.append(f"V{name} {name} 0 PWL({pwl})")

    # Fire the other eight lines' currents
    grid = lane.current_grid()
    grid = grid[grid <= tstop]
    for index, line in enumerate(line for line in range(LANES) if line != lane.VICTIM):
        current = lane.line_current(stream[:, line], wave_t, wave_i, grid)
        lines.append(f"Iline{index} vddq_die 0 PWL(0 0 {pwl_points(grid, current)})")
    (run_dir / "pdn_stim.sp").write_text("\n".join(lines) + "\n")


# Sequences

def segments(encoder, response):
    """Every sequence as sent with DBI on and off, with its measured UIs and its estimate"""
    found = []

    def add(name, byte, first_ui, last_ui):
        for mode, dbi in (("on", True), ("off", False)):
            sent = encode_checked(encoder, byte, f"{name}_{mode}") if dbi else sent_lanes(byte, False)
            found.append({"name": f"{name}_{mode}", "mode": mode, "bytes": byte_values(byte), "sent": sent,
                          "first_ui": first_ui, "last_ui": last_ui,
                          "estimate": estimate(byte, dbi, response, first_ui, last_ui)})

    # Pick the PRBS stretch that superposition ranks worst
    period = prbs_byte(127)
    span = PRBS_HISTORY_UI + PRBS_WINDOW_UI
    for mode, dbi in (("on", True), ("off", False)):
        scores = [estimate(np.take(period, range(start - PRBS_HISTORY_UI, start + PRBS_WINDOW_UI), axis=0,
                                   mode="wrap"), dbi, response, PRBS_HISTORY_UI, span)
                  for start in range(127)]
        start = int(np.argmax(scores))
        byte = np.take(period, range(start - PRBS_HISTORY_UI, start + PRBS_WINDOW_UI), axis=0, mode="wrap")
        sent = encode_checked(encoder, byte, f"prbs_{mode}") if dbi else sent_lanes(byte, False)
        full = estimate(np.vstack([period] * 3), dbi, response, 127, 254)
        say(f"PRBS, DBI {mode}: UI {start} of the period, {1e3 * scores[start]:.2f} mV by superposition "
            f"({1e3 * full:.2f} mV over the whole period)")
        found.append({"name": f"prbs_{mode}", "mode": mode, "bytes": byte_values(byte), "sent": sent,
                      "first_ui": PRBS_HISTORY_UI, "last_ui": span, "estimate": scores[start],
                      "period_estimate": full, "period_start": start})

    # Add the four-and-four bytes
    add("four_4ui", tile(FOUR_4UI, PERIODS * 4), 0, PERIODS * 4 + GAP_UI)
    add("four_5ui", tile(FOUR_5UI, PERIODS * 5), 0, PERIODS * 5 + GAP_UI)
    add("alternate", byte_bits(ALTERNATE), 0, len(ALTERNATE) + GAP_UI)

    # Search the worst sequences
    starts = [tile(pattern, SEARCH_UI) for pattern in (FOUR_4UI, FOUR_5UI, ALTERNATE, WHOLE_BYTE)]
    for mode, dbi in (("on", True), ("off", False)):
        byte, value = search_worst(lambda trial: estimate(trial, dbi, response, 0, SEARCH_UI + GAP_UI),
                                   SEARCH_UI, SEARCH_SEED, SEARCH_RESTARTS, SEARCH_STEPS, starts)
        say(f"worst sequence, DBI {mode}: {' '.join(f'{v:02x}' for v in byte_values(byte))}, "
            f"{1e3 * value:.2f} mV by superposition")
        sent = encode_checked(encoder, byte, f"worst_{mode}") if dbi else sent_lanes(byte, False)
        found.append({"name": f"worst_{mode}", "mode": mode, "bytes": byte_values(byte), "sent": sent,
                      "first_ui": 0, "last_ui": SEARCH_UI + GAP_UI, "estimate": value})
    return found


def pack(found, response):
    """One stream with every distinct sent sequence once, each followed by a quiet gap"""
    parts = [np.zeros((SETTLE_UI, LANES), dtype=np.uint8)]
    offsets, placed = {}, []
    position = SETTLE_UI
    for segment in found:
        key = (segment["sent"].shape, segment["sent"].tobytes())
        if key not in offsets:
            offsets[key] = position
            parts += [segment["sent"], np.zeros((GAP_UI, LANES), dtype=np.uint8)]
            position += segment["sent"].shape[0] + GAP_UI
        placed.append(offsets[key])
    stream = np.vstack(parts)

    # Check that the gaps keep every window as it is alone
    wave = superpose(rising_counts(stream), response)
    error = 0.0
    for segment, offset in zip(found, placed):
        packed = window_peak_to_peak(wave, offset + segment["first_ui"], offset + segment["last_ui"])
        error = max(error, abs(packed - segment["estimate"]))
    if error > PACK_TOLERANCE:
        raise BenchError(f"the gaps move a sequence's figure by {1e3 * error:.2f} mV")
    return stream, placed, error


def victim_charges(t, waves, vdd, start, stop):
    """Victim VDDQ charge in the 2 UI after each rising and each falling driver input edge"""
    din = waves["din"]
    rises = measure.rising_edges(t, din, vdd / 2)
    falls = measure.rising_edges(t, -din, -vdd / 2)
    charges = []
    for edges in (rises, falls):
        edges = edges[(edges > start) & (edges + 2 * UI < stop)]
        if edges.size == 0:
            raise BenchError("the victim has no edge to meter")
        charges.append(np.mean([measure.charge(t, waves["im_drv"], edge - RISE_LEAD, edge - RISE_LEAD + 2 * UI)
                                for edge in edges]))
    return charges


def run(run_dir, header, netlist, corner):
    spice.write_spiceinit(run_dir)

    # Take a rising edge's supply current from the driver bench
    say("driver bench for the supply current of a rising edge")
    start_cpu = spice.cpu_seconds()
    values = model_params.run_deck("benches/driver.sp", run_dir / "decks" / "supply", header, netlist, None)
    if "rise_charge_pc" not in values:
        raise BenchError("the driver bench printed no rise_charge_pc")
    wave_t, wave_i = lane.driver_current(run_dir)
    driver_cpu = spice.cpu_seconds() - start_cpu

    # Find the die node's response to one edge
    say("die node response to one line edge")
    response = run_edge(run_dir, header, netlist, wave_t, wave_i)
    say(f"one edge moves the die node by {1e3 * response.min():.2f} mV, {1e3 * response.max():+.2f} mV")

    # Build the sequences and pack them into one stream
    say("building rtl/dbi_enc in Icarus")
    encoder = build_encoder(run_dir)
    found = segments(encoder, response)
    stream, placed, pack_error = pack(found, response)
    tstop = ORIGIN + stream.shape[0] * UI + 20e-12
    if tstop > lane.TSTOP:
        raise BenchError(f"the stream needs {1e9 * tstop:.2f} ns, past the end of the byte-current grid")
    say(f"{len(found)} sequences in {stream.shape[0]} UI, {1e9 * tstop:.2f} ns")

    # Run the transistors
    write_stimulus(run_dir, corner, stream, tstop, wave_t, wave_i)
    deck = spice.compose(ROOT / "benches/pdn.sp", run_dir, header, netlist, "pdn")
    say("transient of the victim, the strobe and the byte currents")
    start_cpu = spice.cpu_seconds()
    spice.run(deck, spice.FAILURES, marker="pdn_done = 1")
    tran_cpu = spice.cpu_seconds() - start_cpu
    t, waves = measure.read_wrdata(run_dir / "pdn_waves.txt", WAVES)
    die = waves["vddq_die"]

    # Check start-up has settled
    spread = settle_spread(t, die, ORIGIN, SETTLE_UI)
    if spread > SETTLE_TOLERANCE:
        raise BenchError(f"the die node still moves by {1e3 * spread:.2f} mV before the first sequence")
    strobe = measure.peak_to_peak(t, die, ORIGIN, ORIGIN + SETTLE_UI * UI)

    # Check the victim edges against the sources
    edges = measure.rising_edges(t, waves["din"], corner["vdd"] / 2)
    edges = edges[edges > ORIGIN]
    if edges.size == 0:
        raise BenchError("the victim input never rises")
    skew = float(np.mean((edges - ORIGIN) % UI)) - (lane.EDGE_OFFSET + RISE_LEAD)
    if abs(skew) > VICTIM_TOLERANCE:
        raise BenchError(f"the victim input edges are {1e12 * skew:+.1f} ps off the byte's sources")

    # Measure every window
    windows = {segment["name"]: (ORIGIN + (offset + segment["first_ui"]) * UI,
                                 ORIGIN + (offset + segment["last_ui"]) * UI)
               for segment, offset in zip(found, placed)}
    figures = bounce(t, die, windows)
    on_name, on_value = worst({name: value for name, value in figures.items() if name.endswith("_on")})
    off_name, off_value = worst({name: value for name, value in figures.items() if name.endswith("_off")})

    # Meter the victim's falling edges
    four = windows["four_4ui_off"]
    rise_charge, fall_charge = victim_charges(t, waves, corner["vdd"], *four)

    # Record and print
    result = {
        "corner": corner["name"], "figures": figures, "dbi_on": [on_name, on_value], "dbi_off": [off_name, off_value],
        "stream_ui": int(stream.shape[0]), "tstop_s": tstop, "pack_error_v": pack_error,
        "sequences": [{key: value for key, value in segment.items() if key != "sent"}
                      | {"offset_ui": offset, "sent": [f"{row:03x}" for row in
                                                       (segment["sent"].astype(int) << np.arange(LANES)).sum(axis=1)]}
                      for segment, offset in zip(found, placed)],
        "cpu_s": {"driver": driver_cpu, "transient": tran_cpu, "total": spice.cpu_seconds()},
    }
    (run_dir / "pdn_result.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    say(f"worst with DBI on: {on_name}, with DBI off: {off_name}")

    print(f"dbi_on_mv = {1e3 * on_value:.3f}")
    print(f"dbi_off_mv = {1e3 * off_value:.3f}")
    for segment in found:
        print(f"{segment['name']}_mv = {1e3 * figures[segment['name']]:.3f}")
    for segment in found:
        print(f"{segment['name']}_est_mv = {1e3 * segment['estimate']:.3f}")
    for segment in found:
        if "period_estimate" in segment:
            print(f"{segment['name']}_period_est_mv = {1e3 * segment['period_estimate']:.3f}")
    print(f"strobe_mv = {1e3 * strobe:.3f}")
    print(f"edge_dip_mv = {-1e3 * response.min():.3f}")
    print(f"pack_err_mv = {1e3 * pack_error:.3f}")
    print(f"victim_skew_ps = {1e12 * skew:.2f}")
    print(f"victim_fall_pct = {100 * fall_charge / rise_charge:.2f}")
    print(f"driver_rise_pc = {values['rise_charge_pc']:.4f}")
    print(f"stream_ui = {stream.shape[0]}")
    print(f"driver_cpu_s = {driver_cpu:.1f}")
    print(f"transient_cpu_s = {tran_cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def main():
    try:
        run(*lane.environment("pdn"))
    except (BenchError, spice.SpiceError, model_params.DeckError, ValueError) as failure:
        print(f"pdn: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Lane bench
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 125e-12
WORD = 8 * UI
T0 = 200e-12
WORD_LAUNCH = 125e-12
SERIAL_LATENCY = 1062.5e-12
TX_DELAY = 62.5e-12
EDGE_OFFSET = 5e-12
N_WORDS = 23
SETTLE_BITS = 33
COMPARE_WORDS = 16
RESET_RELEASE = 3.03e-9
TSTOP = 25e-9

VICTIM = 3
AGGRESSORS = (2, 4)
DRIVE_CODE = 2

# Fixed codes for the typical-corner lane, from the dly and vref benches at tt
DELAY_INDEX = 43
VREF_CODE = 32

FAIL_PATTERNS = (
    re.compile(r"^\s*Error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
)


def say(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lane: missing environment {', '.join(missing)}")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"lane: {path} is missing")
    run_dir.mkdir(parents=True, exist_ok=True)
    params = header_params(header)
    for name in ("vdd", "vddq"):
        if name not in params:
            raise SystemExit(f"lane: the header sets no {name}")
    return run_dir, header, netlist, params


def header_params(header):
    params = {}
    for line in header.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = float(match.group(2))
    return params


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def driver_current(run_dir, header, netlist):
    folder = run_dir / "driver"
    folder.mkdir(exist_ok=True)
    spice.write_spiceinit(folder)
    deck = spice.compose(ROOT / "benches/driver.sp", folder, header, netlist)
    say("running the driver bench for the byte's supply currents")
    text = spice.run(deck, FAIL_PATTERNS)
    values = figures(text)
    if "rise_charge_pc" not in values:
        raise SystemExit("lane: the driver bench printed no rise_charge_pc")
    data = np.loadtxt(folder / "driver_rise_current.txt", ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SystemExit("lane: driver_rise_current.txt is garbled")
    return data[:, 0], data[:, 1], values


def byte_pattern():
    payload = np.array([np.roll(measure.prbs7(127), -17 * line) for line in range(8)])
    n_ui = N_WORDS * 8
    reps = int(np.ceil(n_ui / 127))
    payload = np.tile(payload, reps)[:, :n_ui].T
    encoded, dbi = measure.dbi_ac_encode(payload)
    return np.asarray(encoded, dtype=int), np.asarray(dbi, dtype=int)


def pwl_bits(bits, start, period, edge, high):
    points = [(0.0, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = start + k * period
            points.append((t, high * bits[k - 1]))
            points.append((t + edge, high * bits[k]))
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def current_grid():
    # Put the byte's current breakpoints on the bench clocks' own breakpoints (every
    # 62.5 ps and 20 ps after), so that the sources add no time steps of their own.
    phases = np.arange(T0 + SERIAL_LATENCY, TSTOP, UI / 2)
    grid = np.sort(np.concatenate([phases, phases + 20e-12]))
    return grid[grid < TSTOP]


def line_current(bits, wave_t, wave_i, grid):
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(wave_t) * 0.5 * (wave_i[1:] + wave_i[:-1]))])
    bounds = np.concatenate([[grid[0]], 0.5 * (grid[1:] + grid[:-1]), [grid[-1]]])
    charge = np.zeros(len(grid))
    for k in range(1, len(bits)):
        if bits[k] == 1 and bits[k - 1] == 0:
            start = T0 + SERIAL_LATENCY + k * UI + EDGE_OFFSET
            edge = np.interp(bounds - start, wave_t, cumulative, left=0.0, right=cumulative[-1])
            charge += np.diff(edge)
    width = np.diff(bounds)
    width[width == 0] = np.inf
    return charge / width


def write_stimulus(run_dir, params, encoded, dbi, wave_t, wave_i):
    vdd, vddq = params["vdd"], params["vddq"]
    lines = [
        "* lane stimulus, written by scripts/lane.py",
        f".param t0={T0:.6e} tstep=1p tstop={TSTOP:.6e} tmax=2p",
    ]

    # victim words from the logic, launched on 1 GHz 0 through 300 ohm
    victim = encoded[:, VICTIM]
    for bit in range(8):
        word_bits = victim[bit::8]
        pwl = pwl_bits(word_bits, T0 + WORD_LAUNCH, WORD, 20e-12, vdd)
        lines.append(f"Vd{bit} dsrc{bit} 0 PWL({pwl})")
        lines.append(f"Rd{bit} dsrc{bit} d{bit} 300")

    # aggressors in step with the victim's pad edges
    for name, line in zip(("agg1_src", "agg2_src"), AGGRESSORS):
        pwl = pwl_bits(encoded[:, line], T0 + SERIAL_LATENCY + TX_DELAY, UI, 30e-12, vddq)
        lines.append(f"V{name} {name} 0 PWL({pwl})")

    # supply currents of the byte's other eight lines
    grid = current_grid()
    others = [encoded[:, line] for line in range(8) if line != VICTIM] + [dbi]
    for index, bits in enumerate(others):
        current = line_current(bits, wave_t, wave_i, grid)
        keep = np.ones_like(grid, dtype=bool)
        keep[1:-1] = (current[1:-1] != current[:-2]) | (current[1:-1] != current[2:])
        pwl = " ".join(f"{t:.6e} {i:.6e}" for t, i in zip(grid[keep], current[keep]))
        lines.append(f"Iline{index} vddq_die 0 PWL(0 0 {pwl})")

    # strobe delay and Vref codes from the logic
    coarse, fine = divmod(DELAY_INDEX, 8)
    gray = coarse ^ (coarse >> 1)
    code = (gray << 3) | fine
    for bit in range(7):
        level = vdd * ((code >> bit) & 1)
        lines.append(f"Vcode{bit} code{bit}_src 0 {level:.6g}")
        lines.append(f"Rcode{bit} code{bit}_src code{bit} 1k")
    for bit in range(6):
        level = vdd * ((VREF_CODE >> bit) & 1)
        lines.append(f"Vvc{bit} vc{bit}_src 0 {level:.6g}")
        lines.append(f"Rvc{bit} vc{bit}_src vc{bit} 1k")

    # drive code enables
    for segment in range(6):
        level = vdd if segment < 3 + DRIVE_CODE else 0.0
        lines.append(f"Ven{segment} en{segment} 0 {level:.6g}")

    # divider reset from the logic
    lines.append(
        f"Vrst rst_src 0 PWL(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 30e-12:.6e} {vdd:.6g})"
    )

    (run_dir / "lane_stim.sp").write_text("\n".join(lines) + "\n")
    return code


WAVES = [
    "pad_far", "pad_near", "clk", "ck1", "ck1b",
    "w0", "w1", "w2", "w3", "w4", "w5", "w6", "w7",
    "vddq_die", "vref", "dqs_t_far", "dqs_c_far",
    "vm_ser", "vm_ck", "vm_pre", "vm_stx", "vm_drv", "vm_sdrv", "vm_srx", "vm_rxs", "vm_vref",
]
VICTIM_METERS = {"vm_ser": "vdd", "vm_ck": "vdd", "vm_pre": "vdd", "vm_drv": "vddq", "vm_rxs": "vdd"}
STROBE_METERS = {"vm_stx": "vdd", "vm_sdrv": "vddq", "vm_srx": "vdd", "vm_vref": "vddq"}


def received_words(t, waves, vdd):
    edges = measure.rising_edges(t, waves["ck1"], vdd / 2)
    edges = edges[(edges > RESET_RELEASE + 2e-9) & (edges < t[-1] - 50e-12)]
    if len(edges) < COMPARE_WORDS + 1:
        raise SystemExit(f"lane: only {len(edges)} word clocks after reset")
    times = edges - 20e-12
    words = []
    for name in [f"w{bit}" for bit in range(8)]:
        level = measure.sample(t, waves[name], times)
        undecided = (level > 0.2 * vdd) & (level < 0.8 * vdd)
        if np.any(undecided):
            raise SystemExit(f"lane: {name} is between the rails at a word clock")
        words.append((level > vdd / 2).astype(int))
    return np.array(words).T


def main():
    try:
        return bench()
    except spice.SpiceError as failure:
        raise SystemExit(f"lane: {failure}")


def bench():
    run_dir, header, netlist, params = environment()
    spice.write_spiceinit(run_dir)

    wave_t, wave_i, driver_values = driver_current(run_dir, header, netlist)

    say("writing the byte pattern, DBI-AC encoded")
    encoded, dbi = byte_pattern()
    code = write_stimulus(run_dir, params, encoded, dbi, wave_t, wave_i)
    print(f"line_rise_charge_pc = {driver_values['rise_charge_pc']:.4f}")

    say("running the lane")
    deck = spice.compose(ROOT / "benches/lane.sp", run_dir, header, netlist)
    spice.run(deck, FAIL_PATTERNS, marker="lane_done = 1")

    report(run_dir, params, encoded, code)
    return 0


def report(run_dir, params, encoded, code):
    vdd = params["vdd"]
    t, waves = measure.read_wrdata(run_dir / "lane_waves.txt", WAVES)

    # compare the last whole words with the bits sent
    words = received_words(t, waves, vdd)
    received = words[-COMPARE_WORDS:].reshape(-1)
    sent = encoded[:, VICTIM]
    errors, bits, latency = measure.compare_bits(received, sent, len(sent) - len(received))
    say(f"compared {bits} bits at a latency of {latency} bits")
    if latency < SETTLE_BITS:
        raise SystemExit(f"lane: compared bits start at bit {latency}, inside the settling time")

    # eye at the far-end pad over the compared bits
    start = T0 + SERIAL_LATENCY + latency * UI
    window = sent[latency:latency + bits]
    eye = measure.eye(t, waves["pad_far"], window, start, UI)
    window_end = start + bits * UI
    vref = float(np.mean(measure.sample(t, waves["vref"], np.linspace(start, window_end, 64))))
    width_vref = measure.width_at(t, waves["pad_far"], window, start, UI, vref)

    # energy over the same span
    meters = {"victim": [], "strobe": []}
    for group, table in (("victim", VICTIM_METERS), ("strobe", STROBE_METERS)):
        for name, supply in table.items():
            meters[group].append((measure.charge(t, waves[name], start, window_end), params[supply]))
    energy = measure.energy_pj_per_bit(meters, bits)
    bounce = measure.peak_to_peak(t, waves["vddq_die"], start, window_end)

    np.savetxt(run_dir / "lane_bits.txt", np.column_stack([received, window]),
               fmt="%d", header="received sent")
    summary = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "start_s": start, "ui_s": UI,
        "bits": int(bits), "errors": int(errors), "latency_bits": int(latency),
        "height_v": eye["height"], "width_ui": eye["width_ui"], "centre_tau_s": eye["centre_tau"],
        "vth_v": eye["vth"], "vref_v": vref, "energy_pj_bit": energy,
    }
    (run_dir / "lane_summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"eye_height_mv = {eye['height'] * 1e3:.2f}")
    print(f"eye_width_ui = {eye['width_ui']:.4f}")
    print(f"energy_pj_bit = {energy:.4f}")
    print(f"eye_vth_mv = {eye['vth'] * 1e3:.2f}")
    print(f"eye_width_vref_ui = {width_vref:.4f}")
    print(f"vref_mv = {vref * 1e3:.2f}")
    print(f"vddq_pp_mv = {bounce * 1e3:.2f}")
    print(f"latency_bits = {latency}")
    print(f"delay_index = {DELAY_INDEX}")
    print(f"delay_code = {code}")
    print(f"vref_code = {VREF_CODE}")
    print(f"drive_code = {DRIVE_CODE}")
    for group in ("victim", "strobe"):
        for (name, _), (q, v) in zip(
            (VICTIM_METERS if group == "victim" else STROBE_METERS).items(), meters[group]
        ):
            print(f"{name[3:]}_fj_bit = {q * v / bits * 1e15:.3f}")


if __name__ == "__main__":
    sys.exit(main())

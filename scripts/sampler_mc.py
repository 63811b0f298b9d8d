#!/usr/bin/env python3
# Sampler offset under threshold mismatch

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sampler_mc.sp"
CELL = "rx_sampler"
INSTANCE = "xs"
SAMPLES = 64
SIGMA_ONE_FIN = 0.025
RESOLUTION_MV = 0.2
HISTORIES = (0, 1)
STEP_COLUMNS = 8


class MismatchError(ValueError):
    pass


def say(text):
    print(f"sampler_mc: {text}", file=sys.stderr, flush=True)


# Netlist and draws

def sampler_devices(netlist_text, cell=CELL):
    """Names, gate nets and fin counts of the transistors of one subcircuit, in netlist order"""
    devices, ports, inside = [], None, False
    for raw in netlist_text.splitlines():
        line = raw.split("$", 1)[0].strip()
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
            continue
        if not inside:
            continue
        if keyword == ".ends":
            break
        if keyword.startswith("n"):
            match = re.search(r"\bnfin\s*=\s*(\d+)", line, re.IGNORECASE)
            if match is None or len(words) < 6:
                raise MismatchError(f"{cell}: device line without a fin count: {raw.strip()}")
            devices.append((words[0].lower(), words[2].lower(), int(match.group(1))))
    if ports is None:
        raise MismatchError(f"the netlist holds no subcircuit {cell}")
    if not devices:
        raise MismatchError(f"{cell} holds no transistors")
    names = [name for name, _, _ in devices]
    if len(set(names)) != len(names):
        raise MismatchError(f"{cell} repeats a device name")
    return ports, devices


def draw_thresholds(fins, samples, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold shifts in V, one row a sample; sample k draws from seed k"""
    fins = np.asarray(fins, dtype=float)
    if samples < 1 or fins.size == 0 or np.any(fins < 1):
        raise MismatchError("need at least one sample and devices of one fin or more")
    sigma = sigma_one_fin / np.sqrt(fins)
    rows = [np.random.default_rng(sample).standard_normal(fins.size) for sample in range(1, samples + 1)]
    return np.vstack(rows) * sigma


def first_guesses(ports, devices, shifts):
    """Input-pair threshold difference in mV, where each search starts"""
    gates = [gate for _, gate, _ in devices]
    if len(ports) < 2 or gates.count(ports[0]) != 1 or gates.count(ports[1]) != 1:
        return np.zeros(shifts.shape[0])
    return 1e3 * (shifts[:, gates.index(ports[0])] - shifts[:, gates.index(ports[1])])


def write_includes(folder, devices, shifts, guesses):
    # The OSDI BSIM-CMG lowers the threshold by delvtrand, so each device gets minus its shift.
    lines = [f"* threshold draws for {shifts.shape[0]} samples, written by scripts/sampler_mc.py",
             f"set samples = {shifts.shape[0]}",
             "set first_guess = ( " + " ".join(f"{value:.4f}" for value in guesses) + " )"]
    alters = ["* delvtrand of every sampler device, written by scripts/sampler_mc.py"]
    for column, (name, _, _) in enumerate(devices):
        values = " ".join(f"{-value:.6e}" for value in shifts[:, column])
        lines.append(f"set dvt_{name} = ( {values} )")
        alters.append(f"alter @{name[0]}.{INSTANCE}.{name}[delvtrand] = $dvt_{name}[$sample]")
    Path(folder, "sampler_mc_draws.inc").write_text("\n".join(lines) + "\n")
    Path(folder, "sampler_mc_alter.inc").write_text("\n".join(alters) + "\n")


# Decisions and thresholds

def decision(q, qb, vdd):
    """1 when q is high, 0 when qb is high; an output pair closer than vdd/2 is undecided"""
    if not (np.isfinite(q) and np.isfinite(qb)) or vdd <= 0:
        raise MismatchError("a decision holds a value that is not a number")
    if abs(q - qb) < vdd / 2:
        raise MismatchError(f"undecided output pair q={q:.4f} V qb={qb:.4f} V")
    return 1 if q > qb else 0


def read_steps(path):
    """Rows of sample, history, input level in mV, q, qb, early differential, clock time"""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MismatchError(f"{path.name} line {number} is garbled: {line!r}") from None
        if len(values) != STEP_COLUMNS or not all(np.isfinite(values)):
            raise MismatchError(f"{path.name} line {number} is garbled: {line!r}")
        rows.append(values)
    if not rows:
        raise MismatchError(f"{path.name} holds no steps")
    return np.array(rows)


def thresholds(rows, vdd, resolution=RESOLUTION_MV):
    """Bracket (highest level decided 0, lowest decided 1) of each sample and history, in mV"""
    found = {}
    for key in sorted({(int(row[0]), int(row[1])) for row in rows}):
        mine = rows[(rows[:, 0] == key[0]) & (rows[:, 1] == key[1])]
        levels = mine[:, 2]
        decided = np.array([decision(q, qb, vdd) for q, qb in mine[:, 3:5]])
        if not np.any(decided == 0) or not np.any(decided == 1):
            raise MismatchError(f"sample {key[0]} history {key[1]}: the search never decided both ways")
        low, high = levels[decided == 0].max(), levels[decided == 1].min()
        if low >= high:
            raise MismatchError(f"sample {key[0]} history {key[1]}: decisions not monotonic in the input")
        if high - low > resolution + 1e-9:
            raise MismatchError(f"sample {key[0]} history {key[1]}: bracket of {high - low:.3f} mV "
                                f"is wider than {resolution} mV")
        found[key] = (low, high)
    return found


def history_thresholds(found, samples):
    """Threshold after a 0 and after a 1 of samples 1 to N, in mV, one row a sample"""
    rows = []
    for sample in range(1, samples + 1):
        missing = [history for history in HISTORIES if (sample, history) not in found]
        if missing:
            raise MismatchError(f"sample {sample} has no threshold after history {missing[0]}")
        rows.append([0.5 * sum(found[(sample, history)]) for history in HISTORIES])
    extra = sorted({key[0] for key in found} - set(range(1, samples + 1)))
    if extra:
        raise MismatchError(f"thresholds for sample {extra[0]}, which was not drawn")
    return np.array(rows)


def offsets(after):
    """Offset (centre of the two history thresholds) and hysteresis (after 0 less after 1), in mV"""
    after = np.asarray(after, dtype=float)
    return after.mean(axis=1), after[:, 0] - after[:, 1]


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MismatchError("a sigma needs two or more finite values")
    return float(np.std(values, ddof=1))


# Run

def header_params(header):
    params = spice.header_values(header)
    if "vdd" not in params:
        raise MismatchError(f"{header} sets no vdd")
    return params


def arguments():
    parser = argparse.ArgumentParser(description="sampler offset sigma over fixed threshold draws")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--max-sigma", type=float, help="fail above this offset sigma in mV")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args()
    for name, variable in (("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"), ("out", "SIGNOFF_DIR")):
        if not getattr(options, name):
            parser.error(f"give --{name} or set {variable}")
    if options.samples < 2:
        parser.error("a sigma needs two samples or more")
    return options


def main():
    options = arguments()
    folder = Path(options.out).resolve()
    header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
    try:
        for path in (header, netlist, DECK):
            if not path.is_file():
                raise MismatchError(f"{path} is missing")
        folder.mkdir(parents=True, exist_ok=True)
        vdd = header_params(header)["vdd"]

        # Draw thresholds for every sampler device
        ports, devices = sampler_devices(netlist.read_text())
        shifts = draw_thresholds([fins for _, _, fins in devices], options.samples)
        write_includes(folder, devices, shifts, first_guesses(ports, devices, shifts))
        say(f"{options.samples} samples of {len(devices)} devices, sigma 25 mV over root of fins")

        # Search both thresholds of every sample in one ngspice run
        spice.write_spiceinit(folder)
        deck = spice.compose(DECK, folder, header, netlist)
        steps = folder / "sampler_mc_steps.txt"
        steps.unlink(missing_ok=True)
        say(f"searching in {deck}")
        spice.run(deck, spice.FAILURES, marker="sampler_mc_done = 1")

        # Reduce the decisions to thresholds and offsets
        rows = read_steps(steps)
        after = history_thresholds(thresholds(rows, vdd), options.samples)
        centre, hysteresis = offsets(after)
        sigma = sample_sigma(centre)
        sigma_after = [sample_sigma(after[:, column]) for column in range(len(HISTORIES))]
    except (MismatchError, spice.SpiceError) as failure:
        raise SystemExit(f"sampler_mc: {failure}")

    # Write the thresholds of every sample
    numbers = np.arange(1, centre.size + 1)
    table = np.column_stack([numbers, after[:, 0], after[:, 1], centre, hysteresis])
    np.savetxt(folder / "sampler_mc_offsets.txt", table, fmt=["%d", "%.3f", "%.3f", "%.3f", "%.3f"],
               header="sample after_0_mv after_1_mv offset_mv hysteresis_mv")
    say("sample  after 0 mV  after 1 mV  offset mV  hysteresis mV")
    for number, after_0, after_1, offset, difference in table:
        say(f"{int(number):6d}  {after_0:10.3f}  {after_1:10.3f}  {offset:9.3f}  {difference:13.3f}")

    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"offset_sigma_after_0_mv = {sigma_after[0]:.3f}")
    print(f"offset_sigma_after_1_mv = {sigma_after[1]:.3f}")
    print(f"offset_sigma_worse_mv = {max(sigma_after):.3f}")
    print(f"samples = {centre.size}")
    print(f"mean_mv = {centre.mean():.3f}")
    print(f"max_abs_mv = {np.abs(centre).max():.3f}")
    print(f"hysteresis_mv = {np.abs(hysteresis).max():.3f}")
    print(f"hysteresis_mean_mv = {hysteresis.mean():.3f}")
    print(f"steps_per_search = {rows.shape[0] / (2 * centre.size):.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    if options.max_sigma is not None and sigma > options.max_sigma:
        raise SystemExit(f"sampler_mc: offset sigma {sigma:.3f} mV is above {options.max_sigma} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())

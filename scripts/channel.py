#!/usr/bin/env python3
# Interposer channel bench

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

UI = 125e-12
EDGE = 30e-12
PULSE_START = 100e-12
AGGRESSOR_V = 0.7
FIGURE_HZ = 4e9
FAILURE = re.compile(r"error|abort|singular|timestep too small|no convergence", re.I)


class BenchError(Exception):
    pass


def log(message):
    print("channel: " + message, file=sys.stderr, flush=True)


def run_deck(bench, header, netlist, folder):
    deck = spice.compose(os.path.join(BENCHES, bench + ".sp"), folder, header, netlist, bench)
    log("running ngspice on %s" % deck.name)
    try:
        spice.run(deck, [FAILURE], marker=bench + " done")
    except spice.SpiceError as failure:
        raise BenchError(str(failure))
    return os.path.join(folder, bench + ".txt")


def read_table(path, complex_columns):
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or not np.all(np.isfinite(data)):
        raise BenchError("unreadable table " + path)
    x = data[:, 0]
    if complex_columns:
        return x, [data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
                   for i in range((data.shape[1] - 1) // 2)]
    return x, [data[:, 1 + i] for i in range(data.shape[1] - 1)]


def run_ac(header, netlist, folder):
    freq, (s21, z_open, z_short, near, far) = read_table(
        run_deck("channel_ac", header, netlist, folder), True)
    return dict(freq=freq, s21=s21, z_open=z_open, z_short=z_short, near=near, far=far)


def run_pulse(header, netlist, folder):
    time, (victim, near, far) = read_table(
        run_deck("channel_pulse", header, netlist, folder), False)
    return dict(time=time, victim=victim, near=near, far=far)


def at(freq, values, target):
    return np.interp(target, freq, values.real) + 1j * np.interp(target, freq, values.imag)


def ifft_pulse(freq, s21, points=40000):
    # The sweep must start at DC on an even grid; zero-fill above its top for 1 ps steps.
    step = freq[1] - freq[0]
    if freq[0] != 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise BenchError("sweep is not an even grid from DC")
    grid = np.arange(points // 2 + 1) * step
    centre = PULSE_START + (UI + EDGE) / 2
    source = UI * np.sinc(grid * UI) * np.sinc(grid * EDGE) * np.exp(-2j * np.pi * grid * centre)
    spectrum = np.zeros(grid.size, complex)
    spectrum[:freq.size] = s21 * source[:freq.size] / 2
    dt = 1.0 / (points * step)
    return np.arange(points) * dt, np.fft.irfft(spectrum, points) / dt


def figures(ac, pulse):
    freq = ac["freq"]
    s21 = at(freq, ac["s21"], FIGURE_HZ)
    z_open = at(freq, ac["z_open"], FIGURE_HZ)
    z_short = at(freq, ac["z_short"], FIGURE_HZ)

    # line constants at 4 GHz from the open and shorted far end
    z0 = np.sqrt(z_open * z_short)
    gamma = np.arctanh(np.sqrt(z_short / z_open))
    omega = 2 * np.pi * FIGURE_HZ
    inductance = (gamma * z0).imag / omega
    capacitance = (gamma / z0).imag / omega
    log("|Z0| at 4 GHz with loss %.1f ohm" % abs(z0))

    # compare the transient pulse with the inverse FFT over the simulated span
    time, reference = ifft_pulse(freq, ac["s21"])
    span = time <= pulse["time"][-1]
    simulated = np.interp(time[span], pulse["time"], pulse["victim"])
    peak = np.max(np.abs(reference[span]))

    result = {
        "loss_db": -20 * np.log10(abs(s21)),
        "z0_ohm": np.sqrt(inductance / capacitance),
        "delay_ps": gamma.imag / omega * 1e12,
        "next_pct": 100 * np.max(np.abs(pulse["near"])) / AGGRESSOR_V,
        "fext_pct": 100 * np.max(np.abs(pulse["far"])) / AGGRESSOR_V,
        "pulse_err_pct": 100 * np.max(np.abs(simulated - reference[span])) / peak,
    }
    for name, value in result.items():
        if not np.isfinite(value):
            raise BenchError("%s could not be measured" % name)
    return result


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        log("%s is not set" % missing)
        return 2
    os.makedirs(folder, exist_ok=True)

    try:
        spice.write_spiceinit(folder)
        ac = run_ac(header, netlist, folder)
        log("ac sweep read, %d points" % ac["freq"].size)
        pulse = run_pulse(header, netlist, folder)
        log("transient read, %d points" % pulse["time"].size)
        result = figures(ac, pulse)
    except (BenchError, spice.SpiceError, OSError, ValueError) as failure:
        log(str(failure))
        return 1

    for name, value in result.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())

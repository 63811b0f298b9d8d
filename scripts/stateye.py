#!/usr/bin/env python3
"""Statistical eye of the model at the sampler"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import svh  # noqa: E402

UI_PS = 125.0
BER = 1e-12
STEP_PS = 0.25
PAST_UI = 8
FUTURE_UI = 2

# Stated noise and drift, not measured by the model's decks
RX_SUPPLY_NOISE_MV_PP = 10.0
DRIFT_TEMPERATURE_C = 5.0
DRIFT_SUPPLY_MV = 10.0
PATTERN_UI = 4096
PATTERN_SEED = 11


def q_of(ber):
    """Gaussian tail multiple for a bit error ratio"""
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if 0.5 * math.erfc(middle / math.sqrt(2.0)) > ber:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def aperture(table, width_ps):
    """Average a 1 ps table over the sampler aperture centred on each point, as the model does"""
    half = int(width_ps / 2.0)
    padded = np.concatenate([np.zeros(half), table, np.full(half, table[-1])])
    kernel = np.ones(2 * half + 1) / (2 * half + 1)
    return np.convolve(padded, kernel, mode="valid")


def lookup(table, tau):
    """Table at 1 ps, zero before its start and its last value after its end"""
    tau = np.asarray(tau, dtype=float)
    return np.where(tau <= 0.0, 0.0, np.interp(tau, np.arange(table.size), table))


def patterns(count):
    """Every bit pattern of count bits, one row each"""
    numbers = np.arange(2 ** count)
    return ((numbers[:, None] >> np.arange(count)[None, :]) & 1).astype(np.int8)


def edge_levels(bits, taus, rise, fall, settled_low, settled_high, quick_rise=None, quick_fall=None):
    """Level at each time of every pattern, bits launched at k UI for k from -PAST_UI on; an edge
    one UI after an edge of the other sign takes the quick responses where they are given"""
    first = -PAST_UI
    quick_rise = rise if quick_rise is None else quick_rise
    quick_fall = fall if quick_fall is None else quick_fall
    levels = np.where(bits[:, 0] == 1, settled_high, settled_low)[:, None] * np.ones(taus.size)[None, :]
    for column in range(1, bits.shape[1]):
        k = first + column
        change = bits[:, column] - bits[:, column - 1]
        quick = np.zeros(bits.shape[0], dtype=bool)
        if column > 1:
            quick = bits[:, column - 1] != bits[:, column - 2]
        shifted = taus - k * UI_PS
        for sign, plain, fast in ((1, rise, quick_rise), (-1, fall, quick_fall)):
            levels = levels + ((change == sign) & ~quick)[:, None] * lookup(plain, shifted)[None, :]
            levels = levels + ((change == sign) & quick)[:, None] * lookup(fast, shifted)[None, :]
    return levels


def responses(params):
    width = params["SAMPLER_APERTURE_PS"]
    return {name: aperture(np.asarray(params[key]), width)
            for name, key in (("rise", "STEP_RISE_V"), ("fall", "STEP_FALL_V"),
                              ("xrise", "XTALK_RISE_V"), ("xfall", "XTALK_FALL_V"),
                              ("qrise", "QUICK_RISE_V"), ("qfall", "QUICK_FALL_V"))}


def victim_and_crosstalk(params, taus):
    table = responses(params)
    bits = patterns(PAST_UI + FUTURE_UI + 1)
    cursor = bits[:, PAST_UI]
    victim = edge_levels(bits, taus, table["rise"], table["fall"], params["V_LOW_V"], params["V_HIGH_V"],
                         table["qrise"], table["qfall"])
    crosstalk = edge_levels(bits, taus, table["xrise"], table["xfall"], 0.0, 0.0)
    return cursor, victim, crosstalk


def supply_noise_v(params):
    """Rms of the die VDDQ under random traffic on the nine lines and the strobe, from the
    network's response to one rising edge's current"""
    dt = 1e-12
    current = np.asarray(params["RISE_CURRENT_A"])
    count = int(PATTERN_UI * UI_PS) + 4096
    size = 1 << int(math.ceil(math.log2(count)))
    frequency = np.fft.rfftfreq(size, dt)
    omega = 2 * math.pi * frequency
    omega[0] = 1e-3
    bump = params["PDN_BUMP_OHM"] + 1j * omega * params["PDN_BUMP_H"]
    decap = params["PDN_DAMP_OHM"] + 1.0 / (1j * omega * params["PDN_DECAP_F"])
    impedance = bump * decap / (bump + decap)
    impedance[0] = params["PDN_BUMP_OHM"]

    rng = np.random.default_rng(PATTERN_SEED)
    lines = rng.integers(0, 2, size=(PATTERN_UI, 9))
    rising = np.sum((lines[1:] == 1) & (lines[:-1] == 0), axis=1) + 1
    train = np.zeros(size)
    train[(np.arange(1, PATTERN_UI) * UI_PS).astype(int)] = rising
    load = np.fft.irfft(np.fft.rfft(train) * np.fft.rfft(current, size), size)
    droop = np.fft.irfft(np.fft.rfft(load) * impedance, size)[2000:count - 2000]
    return float(np.std(droop)), float(np.ptp(droop))


def voltage_error(cursor, victim, crosstalk, thresholds, sigma_v):
    """Probability of a wrong decision at each time: pattern levels plus two independent
    neighbours, a Gaussian vertical noise and equally likely thresholds"""
    resolution = 0.25e-3
    errors = np.zeros(victim.shape[1])
    if sigma_v > 0:
        span = np.arange(-5 * sigma_v, 5 * sigma_v + resolution, resolution)
        kernel = np.exp(-0.5 * (span / sigma_v) ** 2)
        kernel /= kernel.sum()
    for column in range(victim.shape[1]):
        values = crosstalk[:, column]
        low = values.min() - resolution
        single, _ = np.histogram(values, bins=np.arange(low, values.max() + 2 * resolution, resolution))
        pair = np.convolve(single, single) / single.sum() ** 2
        grid = 2 * low + resolution * (1 + np.arange(pair.size))
        if sigma_v > 0:
            pair = np.convolve(pair, kernel)
            grid = 2 * low + resolution + span[0] + resolution * np.arange(pair.size)
        below = np.cumsum(pair)
        total = 0.0
        for threshold in thresholds:
            margin = threshold - victim[:, column]
            fraction = np.interp(margin, grid, below, left=0.0, right=1.0)
            total += np.mean(np.where(cursor == 1, fraction, 1.0 - fraction))
        errors[column] = total / len(thresholds)
    return errors


def timing_error(errors, sigma_ps, jitter):
    """Add random jitter and equally likely fixed offsets of the sampling instant"""
    span = np.arange(-8 * sigma_ps, 8 * sigma_ps + STEP_PS / 2, STEP_PS)
    kernel = np.exp(-0.5 * (span / sigma_ps) ** 2)
    kernel /= kernel.sum()
    smooth = np.convolve(errors, kernel, mode="same")
    total = np.zeros_like(smooth)
    for offset in jitter:
        total += np.roll(smooth, int(round(offset / STEP_PS)))
    return total / len(jitter)


def opening(taus, errors, ber):
    """Widest run of times below the error ratio, its width and centre"""
    good = errors < ber
    best = (0.0, float(taus[np.argmin(errors)]))
    touches = False
    start = None
    for index, flag in enumerate(np.append(good, False)):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            width = (index - start) * STEP_PS
            if width > best[0]:
                best = (width, float(0.5 * (taus[start] + taus[index - 1])))
                touches = start == 0 or index == good.size
            start = None

    # A widest run cut by either end of the times has an unknown width, so it fails here.
    if touches:
        raise ValueError("the opening reaches the end of its time span, so its width is not found")
    return best


def eye_centre(params):
    """Centre of the model's eye at mid-swing with no noise, in ps from the launch of its UI"""
    taus = np.arange(0.0, 2 * UI_PS, STEP_PS)
    cursor, victim, crosstalk = victim_and_crosstalk(params, taus)
    middle = 0.5 * (params["V_LOW_V"] + params["V_HIGH_V"])
    worst = 2 * np.max(np.abs(crosstalk), axis=0)
    ones = np.min(np.where(cursor[:, None] == 1, victim, np.inf), axis=0) - worst
    zeros = np.max(np.where(cursor[:, None] == 0, victim, -np.inf), axis=0) + worst
    open_times = (ones > middle) & (zeros < middle)
    width, centre = opening(taus, np.where(open_times, 0.0, 1.0), 0.5)
    if width <= 0:
        raise ValueError("the model's eye is closed with no noise")
    return centre, width


def bathtub(params, vref_code, delay_index, levels=None):
    """Error ratio against sampling time at a Vref code and delay index, with and without the timing
    terms; a sweep of codes can pass in the levels of victim_and_crosstalk on the same times"""
    taus = np.arange(0.0, 2 * UI_PS, STEP_PS)
    cursor, victim, crosstalk = victim_and_crosstalk(params, taus) if levels is None else levels
    rms, peak = supply_noise_v(params)
    threshold = params["VREF_V"][vref_code] + 1e-3 * params["SAMPLER_OFFSET_MV"]
    hysteresis = 1e-3 * params["SAMPLER_HYSTERESIS_MV"]
    errors = voltage_error(cursor, victim, crosstalk, [threshold - hysteresis, threshold + hysteresis], rms)

    mismatch = params["DELAY_FALL_PS"][delay_index] - params["DELAY_RISE_PS"][delay_index]
    supply_jitter = params["DELAY_PS_PER_MV"][delay_index] * RX_SUPPLY_NOISE_MV_PP / 2
    drift = (params["DELAY_PS_PER_C"][delay_index] * DRIFT_TEMPERATURE_C
             + params["DELAY_PS_PER_MV"][delay_index] * DRIFT_SUPPLY_MV)
    jitter = [a + b + c for a in (-mismatch / 2, mismatch / 2) for b in (-supply_jitter, supply_jitter)
              for c in (-drift, drift)]
    total = timing_error(errors, params["RANDOM_JITTER_PS"], jitter)
    return {
        "taus": taus, "total": total, "errors": errors, "mismatch_ps": mismatch,
        "supply_jitter_ps": supply_jitter, "drift_ps": drift, "supply_rms_v": rms, "supply_pp_v": peak,
        "threshold_v": threshold,
    }


def sampling_time(params, delay_index):
    """Sampling instant of the model at a delay index, both strobe edges averaged, in ps from the
    launch of the UI whose eye centre is nearest"""
    tau = (params["STROBE_FAR_PS"] + params["SAMPLER_DELAY_PS"]
           + 0.5 * (params["DELAY_RISE_PS"][delay_index] + params["DELAY_FALL_PS"][delay_index]))
    centre = params["EYE_CENTRE_PS"]
    return float(tau - UI_PS * math.floor((tau - centre) / UI_PS + 0.5))


def margin(params, vref_code, delay_index):
    """Horizontal opening at the error ratio, at the trained Vref, with the stated terms"""
    scan = bathtub(params, vref_code, delay_index)
    width, centre = opening(scan["taus"], scan["total"], BER)
    clean, _ = opening(scan["taus"], scan["errors"], BER)
    return {
        "margin_ui": width / UI_PS, "centre_ps": centre, "width_ps": width, "no_jitter_ps": clean,
        "mismatch_ps": scan["mismatch_ps"], "supply_jitter_ps": scan["supply_jitter_ps"],
        "drift_ps": scan["drift_ps"], "supply_rms_mv": 1e3 * scan["supply_rms_v"],
        "supply_pp_mv": 1e3 * scan["supply_pp_v"], "threshold_v": scan["threshold_v"],
    }


def main():
    parser = argparse.ArgumentParser(description="statistical eye of the model")
    parser.add_argument("params", help="kradex_params.svh of a run")
    parser.add_argument("--vref-code", type=int, required=True)
    parser.add_argument("--delay-index", type=int, required=True)
    arguments = parser.parse_args()
    params = svh.read(arguments.params)
    result = margin(params, arguments.vref_code, arguments.delay_index)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

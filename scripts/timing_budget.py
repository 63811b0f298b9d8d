#!/usr/bin/env python3
"""Timing budget of the byte at one corner, from a model run's parameters"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import stateye  # noqa: E402
import svh  # noqa: E402

UI_PS = 125.0

# Serialiser terms that the model's decks do not measure, at the architecture's allowance
CLOCK_DUTY_PS = 3.0
MUX_MISMATCH_PS = 4.0

# Skew between the two sampling phases over threshold mismatch, the larger magnitude of mean less
# and plus 4 sigma over 8 seeds at the trainable indices (dly_mc.phase_skew_ps, commit 0b6301b). One trained
# code serves both phases, so training removes none of it. tt, which the mismatch run does not
# visit, takes the larger corner's figure.
PHASE_SKEW_PS = {"ss": 14.05, "ff": 11.11}


def phase_skew_ps(corner):
    if corner in PHASE_SKEW_PS:
        return PHASE_SKEW_PS[corner]
    if corner == "tt":
        return max(PHASE_SKEW_PS.values())
    raise ValueError(f"no phase skew for corner {corner!r}")


def deterministic_width(params, steps, crosstalk):
    """Width of the noise-free eye at mid-swing, worst pattern, with or without both neighbours"""
    taus = np.arange(0.0, 2 * UI_PS, stateye.STEP_PS)
    bits = stateye.patterns(stateye.PAST_UI + stateye.FUTURE_UI + 1)
    cursor = bits[:, stateye.PAST_UI]
    victim = stateye.edge_levels(bits, taus, steps[0], steps[1], params["V_LOW_V"], params["V_HIGH_V"],
                                 steps[2], steps[3])
    worst = np.zeros(taus.size)
    if crosstalk:
        table = stateye.responses(params)
        levels = stateye.edge_levels(bits, taus, table["xrise"], table["xfall"], 0.0, 0.0)
        worst = 2 * np.max(np.abs(levels), axis=0)
    middle = 0.5 * (params["V_LOW_V"] + params["V_HIGH_V"])
    ones = np.min(np.where(cursor[:, None] == 1, victim, np.inf), axis=0) - worst
    zeros = np.max(np.where(cursor[:, None] == 0, victim, -np.inf), axis=0) + worst
    width, _ = stateye.opening(taus, np.where((ones > middle) & (zeros < middle), 0.0, 1.0), 0.5)
    return width


def crossing_ps(step, level):
    index = int(np.argmax(step >= level))
    if index == 0:
        raise ValueError("the step does not cross mid-swing")
    return index - 1 + (level - step[index - 1]) / (step[index] - step[index - 1])


def budget(params, delay_index):
    table = stateye.responses(params)
    swing = params["V_HIGH_V"] - params["V_LOW_V"]

    # Split the edges into their mean, for ISI, and the delay between rise and fall
    rise_ps = crossing_ps(table["rise"], 0.5 * swing)
    fall_ps = crossing_ps(-table["fall"], 0.5 * swing)
    mean = 0.5 * (table["rise"] - table["fall"])
    quick = 0.5 * (table["qrise"] - table["qfall"])
    steps = (mean, -mean, quick, -quick)
    isi_width = deterministic_width(params, steps, False)
    crosstalk_width = deterministic_width(params, steps, True)

    # Supply bounce as timing, through the far-end slope at mid-swing
    _, peak = stateye.supply_noise_v(params)
    index = int(round(rise_ps))
    slope = (mean[index + 2] - mean[index - 2]) / 4.0
    q = stateye.q_of(stateye.BER)
    drift = (params["DELAY_PS_PER_C"][delay_index] * stateye.DRIFT_TEMPERATURE_C
             + params["DELAY_PS_PER_MV"][delay_index] * stateye.DRIFT_SUPPLY_MV)
    noise = params["DELAY_PS_PER_MV"][delay_index] * stateye.RX_SUPPLY_NOISE_MV_PP / 2
    nominal_skew = params["DELAY_FALL_PS"][delay_index] - params["DELAY_RISE_PS"][delay_index]
    terms = [
        ("ISI", UI_PS - isi_width, "model step responses"),
        ("crosstalk", isi_width - crosstalk_width, "both neighbours at their worst"),
        ("clock duty", CLOCK_DUTY_PS, "allowance"),
        ("mux mismatch", MUX_MISMATCH_PS, "allowance"),
        ("rise and fall skew", abs(rise_ps - fall_ps), "far-end mid-swing crossings"),
        ("supply", 0.5 * peak / slope, f"{1e3 * peak:.1f} mV peak-to-peak VDDQ bounce"),
        ("strobe phase skew", phase_skew_ps(params["CORNER"]),
         f"mismatch run, mean and 4 sigma; nominal {nominal_skew:.1f} ps at index {delay_index}"),
        ("random jitter at 1e-12", 2 * q * params["RANDOM_JITTER_PS"],
         f"{params['RANDOM_JITTER_PS']:.1f} ps rms"),
        ("drift between re-centrings", 2 * drift,
         f"{stateye.DRIFT_TEMPERATURE_C:g} C and {stateye.DRIFT_SUPPLY_MV:g} mV"),
        ("supply-noise jitter", 2 * noise,
         f"{params['DELAY_PS_PER_MV'][delay_index]:.3f} ps/mV, {stateye.RX_SUPPLY_NOISE_MV_PP:g} mV pp"),
    ]
    return terms


def main():
    parser = argparse.ArgumentParser(description="timing budget of a model run")
    parser.add_argument("run", help="run folder of the model bench, holding kradex_params.svh")
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    params = svh.read(folder / "kradex_params.svh")
    result = json.loads((folder / "model_result.json").read_text())
    delay_index = int(result["delay_index"])
    print(f"timing budget at {params['CORNER']}, delay index {delay_index}")
    total = 0.0
    for name, value, basis in budget(params, delay_index):
        total += value
        print(f"  {name:28s} {value:7.2f} ps  {value / UI_PS:6.3f} UI  ({basis})")
    left = UI_PS - total
    print(f"  {'sum':28s} {total:7.2f} ps  {total / UI_PS:6.3f} UI")
    print(f"margin_left_ps = {left:.2f}")
    print(f"margin_left_ui = {left / UI_PS:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

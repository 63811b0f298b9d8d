#!/usr/bin/env python3
# Bathtub and Vref scan of the model's statistical eye
import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_eye  # noqa: E402
import stateye  # noqa: E402
import svh  # noqa: E402

UI = stateye.UI_PS
FLOOR = 1e-20
SPAN_UI = 0.7
COLOURS = {"ss": "tab:red", "tt": "tab:green", "ff": "tab:blue"}


def say(text):
    print(f"plot_bathtub: {text}", file=sys.stderr, flush=True)


def load_run(run_dir):
    run_dir = Path(run_dir)
    result = json.loads((run_dir / "model_result.json").read_text())
    params = svh.read(run_dir / "kradex_params.svh")
    return dict(folder=run_dir, result=result, params=params, corner=result["corner"],
                index=int(result["delay_index"]), code=int(result["vref_code"]))


def scan(run):
    """Bathtub at the trained codes, in ps from the trained sampling instant"""
    params = run["params"]
    curve = stateye.bathtub(params, run["code"], run["index"])
    trained = stateye.sampling_time(params, run["index"])
    width, centre = stateye.opening(curve["taus"], curve["total"], stateye.BER)

    # the run's own margin must match, or the plot would show another eye
    stored = run["result"]["margin"]["width_ps"]
    if abs(width - stored) > stateye.STEP_PS:
        raise ValueError(f"{run['folder']}: the 1e-12 width is {width:.2f} ps here, "
                         f"{stored:.2f} ps in the run")
    return dict(time=curve["taus"] - trained, total=curve["total"], errors=curve["errors"],
                trained=trained, width=width, centre=centre - trained)


def vref_map(run):
    """Error ratio over every Vref code and sampling time, at the trained delay index"""
    params = run["params"]
    taus = np.arange(0.0, 2 * UI, stateye.STEP_PS)
    levels = stateye.victim_and_crosstalk(params, taus)
    codes = np.arange(len(params["VREF_V"]))
    rows = []
    for code in codes:
        rows.append(stateye.bathtub(params, int(code), run["index"], levels)["total"])
        if code % 16 == 15:
            say(f"{run['corner']}: Vref codes 0 to {code} done")
    return codes, np.array(rows)


def draw_bathtubs(axis, runs, curves):
    for run, curve in zip(runs, curves):
        colour = COLOURS.get(run["corner"], "black")
        axis.semilogy(curve["time"] / UI, np.maximum(curve["total"], FLOOR), color=colour,
                      label=f"{run['corner']}: index {run['index']}, Vref code {run['code']}, "
                            f"{curve['width'] / UI:.2f} UI at 1e-12")
        axis.semilogy(curve["time"] / UI, np.maximum(curve["errors"], FLOOR), color=colour,
                      linestyle=":", linewidth=0.8)
        half = curve["width"] / 2
        axis.plot([(curve["centre"] - half) / UI, (curve["centre"] + half) / UI], [stateye.BER] * 2,
                  "|", color=colour, markersize=18, markeredgewidth=2)
    axis.axhline(stateye.BER, color="0.4", linewidth=0.6)
    axis.axvline(0.0, color="black", linewidth=0.8, linestyle="--")
    axis.text(0.01, 1e-11, "1e-12", fontsize=7, color="0.35")
    axis.set_xlim(-SPAN_UI, SPAN_UI)
    axis.set_ylim(1e-18, 1.0)
    axis.set_xlabel("sampling time from the trained instant (UI)")
    axis.set_ylabel("bit error ratio")
    axis.legend(loc="lower left", fontsize=7, title="dotted: no timing terms", title_fontsize=7)
    axis.grid(True, alpha=0.3)


def draw_map(axis, run, curve, codes, ratios):
    params = run["params"]
    vref_mv = 1e3 * np.asarray(params["VREF_V"])[codes]
    time = curve["time"] / UI
    keep = (time >= -SPAN_UI) & (time <= SPAN_UI)
    shown = np.log10(np.maximum(ratios[:, keep], FLOOR))
    filled = axis.contourf(time[keep], vref_mv, shown, levels=np.arange(-20, 1, 4), cmap="viridis_r")
    axis.contour(time[keep], vref_mv, shown, levels=[np.log10(stateye.BER)], colors="white",
                 linewidths=1.2, linestyles="solid")
    plt.colorbar(filled, ax=axis, label="log10 bit error ratio")

    # trained point, and the Vref codes open at 1e-12 at the trained instant
    column = int(np.argmin(np.abs(curve["time"])))
    open_codes = codes[ratios[:, column] < stateye.BER]
    trained_mv = 1e3 * params["VREF_V"][run["code"]]
    axis.plot([0.0], [trained_mv], "w+", markersize=12, markeredgewidth=2)
    label = f"trained: Vref code {run['code']} ({trained_mv:.0f} mV)"
    if open_codes.size:
        label += f", codes {open_codes.min()} to {open_codes.max()} open at 1e-12"
    axis.text(0.02, 0.95, label, transform=axis.transAxes, color="white", fontsize=8, va="top")
    axis.set_xlim(-SPAN_UI, SPAN_UI)
    axis.set_xlabel("sampling time from the trained instant (UI)")
    axis.set_ylabel(f"Vref at {run['corner']} (mV)")
    return open_codes


def draw_map_figure(output, runs, curves, codes, ratios):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 8), dpi=100)
    draw_bathtubs(top, runs, curves)
    top.set_title("Statistical eye of the model at the trained codes")
    open_codes = draw_map(bottom, runs[0], curves[0], codes, ratios)
    bottom.set_title(f"Vref scan at {runs[0]['corner']}, delay index {runs[0]['index']}; "
                     "white line: 1e-12")
    prefix = "signoff sim signoff/kradex.toml "
    sources = "; ".join(plot_eye.run_name(run["folder"]).removeprefix(prefix) for run in runs)
    figure.text(0.01, 0.005, f"made by scripts/plot_bathtub.py from {prefix.strip()}: {sources}",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.015, 1, 1))
    plot_eye.save_small(figure, output)
    return open_codes


def main():
    parser = argparse.ArgumentParser(description="bathtub and Vref scan of the model's statistical eye")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("runs", nargs="+", help="model run folders; the first also gets the Vref scan")
    arguments = parser.parse_args()
    try:
        # read the runs and scan each at its trained codes
        runs = []
        for folder in arguments.runs:
            say(f"reading {folder}")
            runs.append(load_run(folder))
        curves = [scan(run) for run in runs]
        for run, curve in zip(runs, curves):
            print(f"{run['corner']}_width_ui = {curve['width'] / UI:.4f}")
            print(f"{run['corner']}_opening_centre_ui = {curve['centre'] / UI:.4f}")

        # scan Vref on the first run
        say(f"scanning Vref at {runs[0]['corner']}")
        codes, ratios = vref_map(runs[0])
        open_codes = draw_map_figure(arguments.output, runs, curves, codes, ratios)
    except (OSError, ValueError, KeyError) as failure:
        say(str(failure))
        return 1
    print(f"{runs[0]['corner']}_vref_open_codes = {open_codes.size}")
    if open_codes.size:
        print(f"{runs[0]['corner']}_vref_open_low = {open_codes.min()}")
        print(f"{runs[0]['corner']}_vref_open_high = {open_codes.max()}")
    say(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

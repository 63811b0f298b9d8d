#!/usr/bin/env python3
# Far-end eye plot
import argparse
import io
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import svh  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_RUN = ROOT / "build/signoff/kradex.sim.lane/spec/lane/tt"


def say(text):
    print(f"plot_eye: {text}", file=sys.stderr, flush=True)


def save_small(figure, output):
    """Write the figure as a palette PNG, which keeps a plot of many traces small"""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=256, method=Image.Quantize.FASTOCTREE).save(output, optimize=True)


def run_name(run_dir):
    parts = Path(run_dir).resolve().parts
    if len(parts) >= 3 and parts[-3] == "spec":
        corner, _, wscale = parts[-1].partition("_wscale_")
        at = f" --at wscale={wscale}" if wscale else ""
        return f"signoff sim signoff/kradex.toml {parts[-2]} --corner {corner}{at}"
    return str(run_dir)


def sampling_offsets(run_dir, t, clock, summary):
    """Pad sampling instants over the compared bits, clk edge plus the sampler's own delay, in s
    from the eye centre; rising edges clock S0 and falling edges S1"""
    vdd = spice.header_values(run_dir / "header.spice")["vdd"]
    delay = 1e-12 * svh.read(run_dir / "kradex_params.svh")["SAMPLER_DELAY_PS"]
    ui = summary["ui_s"]
    start = summary["start_s"]
    stop = start + summary["bits"] * ui
    centre = start + summary["centre_tau_s"]
    offsets = {}
    for name, rising in (("S0", True), ("S1", False)):
        edges = measure.rising_edges(t, clock if rising else -clock, vdd / 2 if rising else -vdd / 2)
        edges = edges[(edges >= start) & (edges < stop)] + delay
        if edges.size < summary["bits"] // 4:
            raise ValueError(f"only {edges.size} {name} clock edges over the compared bits")
        folded = np.mod(edges - centre + ui / 2, ui) - ui / 2
        offsets[name] = folded
    return offsets


def main():
    parser = argparse.ArgumentParser(description="far-end eye of a lane run")
    parser.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="lane run folder")
    parser.add_argument("output", nargs="?", help="PNG to write (default doc/plots/eye_CORNER.png)")
    parser.add_argument("--corner", help="corner the run must be at")
    arguments = parser.parse_args()
    run_dir = Path(arguments.run)

    # read the lane run
    try:
        summary = json.loads((run_dir / "lane_summary.json").read_text())
        t, waves = measure.read_wrdata(run_dir / "lane_waves.txt", lane.WAVES)
    except (OSError, ValueError) as failure:
        say(str(failure))
        return 1
    corner = summary["corner"]
    if arguments.corner and arguments.corner != corner:
        say(f"{run_dir} is a run at {corner}, not {arguments.corner}")
        return 1
    output = Path(arguments.output) if arguments.output else ROOT / f"doc/plots/eye_{corner}.png"
    ui = summary["ui_s"]
    start = summary["start_s"]
    bits = summary["bits"]
    say(f"{bits} bits at {corner} from {run_dir}")

    # measure the eye again from the run's own waveform and bits
    try:
        sent = np.loadtxt(run_dir / "lane_bits.txt", dtype=int, ndmin=2)[:, 1]
        measured = measure.eye(t, waves["pad_far"], sent, start, ui)
    except (OSError, IndexError, ValueError) as failure:
        say(f"no eye from {run_dir}: {failure}")
        return 1
    stored = (summary["height_v"], summary["width_ui"], summary["centre_tau_s"])
    found = (measured["height"], measured["width_ui"], measured["centre_tau"])
    if not np.allclose(found, stored, rtol=1e-6, atol=1e-15):
        say(f"{run_dir} reports another eye than the eye measure gives, so it was made with another "
            f"measure: {stored} against {found}")
        return 1

    # fold two UI around the eye centre
    centre = start + summary["centre_tau_s"]
    grid = np.linspace(-ui, ui, 401)
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for k in range(1, bits - 1):
        trace = measure.sample(t, waves["pad_far"], centre + k * ui + grid)
        axis.plot(grid * 1e12, trace * 1e3, color="tab:blue", linewidth=0.6, alpha=0.5)

    # mark the measured opening
    half_width = summary["width_ui"] * ui / 2
    vth = summary["vth_v"]
    height = summary["height_v"]
    axis.plot([-half_width * 1e12, half_width * 1e12], [vth * 1e3] * 2, color="tab:red",
              label=f"opening at its own mid level, {vth * 1e3:.1f} mV")
    axis.plot([0, 0], [(vth - height / 2) * 1e3, (vth + height / 2) * 1e3], color="tab:red")

    # mark the trained Vref and sampling instants where the run gives them
    if "vref_v" in summary:
        label = f"Vref {summary['vref_v'] * 1e3:.1f} mV"
        if "vref_code" in summary:
            label = f"trained Vref code {summary['vref_code']}: " + label
        axis.axhline(summary["vref_v"] * 1e3, color="tab:green", linestyle="--", linewidth=1, label=label)
    try:
        offsets = sampling_offsets(run_dir, t, waves["clk"], summary)
    except (OSError, KeyError, ValueError) as failure:
        say(f"no sampling instants: {failure}")
        offsets = {}
    edges = {"S0": "clk rise", "S1": "clk fall"}
    for (name, folded), colour in zip(offsets.items(), ("black", "magenta")):
        mean = float(np.mean(folded))
        axis.axvline(mean * 1e12, color=colour, linestyle="--", linewidth=1,
                     label=f"{name} ({edges[name]}) sampling instant {mean * 1e12:+.1f} ps "
                           f"(spread {np.ptp(folded) * 1e12:.1f} ps)")
        print(f"{name.lower()}_from_centre_ps = {mean * 1e12:.2f}")
    if "delay_index" in summary and offsets:
        axis.plot([], [], " ", label=f"trained delay index {summary['delay_index']}")
    if axis.get_legend_handles_labels()[0]:
        axis.legend(loc="lower right", fontsize=7)

    axis.set_xlabel("time from eye centre (ps)")
    axis.set_ylabel("far-end pad (mV)")
    axis.set_title(
        f"Far-end eye at {corner}, {bits} bits: "
        f"{height * 1e3:.0f} mV, {summary['width_ui']:.2f} UI, {summary['errors']} errors"
    )
    figure.text(0.01, 0.01, f"made by scripts/plot_eye.py from {run_name(run_dir)}", fontsize=7,
                color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save_small(figure, output)
    say(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

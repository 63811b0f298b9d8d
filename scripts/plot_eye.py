#!/usr/bin/env python3
# Far-end eye plot
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    run_dir = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/kradex.sim.lane/spec/lane/tt"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/plots/eye_tt.png"

    # read the lane run
    summary = json.loads((run_dir / "lane_summary.json").read_text())
    t, waves = measure.read_wrdata(run_dir / "lane_waves.txt", lane.WAVES)
    ui = summary["ui_s"]
    start = summary["start_s"]
    bits = summary["bits"]
    print(f"plot_eye: {bits} bits from {run_dir}", file=sys.stderr)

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
    axis.plot([-half_width * 1e12, half_width * 1e12], [vth * 1e3] * 2, color="tab:red")
    axis.plot([0, 0], [(vth - height / 2) * 1e3, (vth + height / 2) * 1e3], color="tab:red")
    axis.set_xlabel("time from eye centre (ps)")
    axis.set_ylabel("far-end pad (mV)")
    axis.set_title(
        f"Far-end eye at {summary['corner']}, {bits} bits: "
        f"{height * 1e3:.0f} mV, {summary['width_ui']:.2f} UI, {summary['errors']} errors"
    )
    figure.text(0.01, 0.01, "made by scripts/plot_eye.py from a lane run", fontsize=7, color="grey")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_eye: wrote {output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# Training trace plot
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_eye  # noqa: E402

PHASES = {
    ("OP_TRAIN", "S_DELAY_RESULT"): "delay sweep",
    ("OP_TRAIN", "S_VREF_RESULT"): "Vref sweep",
    ("OP_TRAIN", "S_FRAME_RESULT"): "framing",
    ("OP_TRAIN", "S_VERIFY_RESULT"): "verify",
    ("OP_CHECK", "S_FRAME_RESULT"): "check",
    ("OP_CHECK", "S_VERIFY_RESULT"): "check",
}
COLOURS = {"delay sweep": "tab:blue", "Vref sweep": "tab:orange", "framing": "magenta",
           "verify": "green", "check": "black"}


def say(text):
    print(f"plot_training: {text}", file=sys.stderr, flush=True)


def read_trace(path):
    """One row per finished check: time in us, phase, delay index, Vref code, errors, bits, framed"""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 8:
            raise ValueError(f"{path}:{number}: expected 8 fields, found {len(fields)}")
        phase = PHASES.get((fields[1], fields[2]))
        if phase is None:
            raise ValueError(f"{path}:{number}: unknown step {fields[1]} {fields[2]}")
        time_ns, index, code, errors, bits, framed = float(fields[0]), *map(int, fields[3:])
        if not (0 <= index <= 127 and 0 <= code <= 63 and errors >= 0 and bits >= 0 and framed in (0, 1)):
            raise ValueError(f"{path}:{number}: value out of range")
        rows.append(dict(time_us=1e-3 * time_ns, phase=phase, delay_index=index, vref_code=code,
                         errors=errors, bits=bits, framed=framed, frame_step=fields[2] == "S_FRAME_RESULT"))
    if not rows:
        raise ValueError(f"{path} holds no checks")
    times = [row["time_us"] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: times do not increase")
    for phase in ("delay sweep", "Vref sweep", "framing", "verify"):
        if not any(row["phase"] == phase for row in rows):
            raise ValueError(f"{path} has no {phase} step")
    return rows


def passed(row):
    if row["frame_step"]:
        return bool(row["framed"])
    return row["errors"] == 0 and row["bits"] > 0


def plot(rows, result, output, source):
    bench = result["bench"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True,
                                         gridspec_kw=dict(height_ratios=(1, 1.2)))

    # shade each phase
    for phase, colour in COLOURS.items():
        times = [row["time_us"] for row in rows if row["phase"] == phase]
        if times:
            for axis in (top, bottom):
                axis.axvspan(min(times) - 0.08, max(times) + 0.08, color=colour, alpha=0.08, linewidth=0)

    # errors of each check, passes on the floor
    floor = 0.5
    for phase, colour in COLOURS.items():
        chosen = [row for row in rows if row["phase"] == phase]
        good = [row for row in chosen if passed(row)]
        bad = [row for row in chosen if not passed(row)]
        top.plot([row["time_us"] for row in good], [floor] * len(good), "o", color=colour, markersize=3,
                 label=f"{phase} ({len(good)} pass, {len(bad)} fail)" if chosen else None)
        top.plot([row["time_us"] for row in bad], [max(row["errors"], 1) for row in bad], "x",
                 color=colour, markersize=4)
    # list the short steps at the end
    lines = [f"{row['phase']} at {row['time_us']:.2f} us: {'pass' if passed(row) else 'fail'}"
             for row in rows if row["phase"] in ("framing", "verify", "check")]
    top.text(0.99, 0.62, "\n".join(lines), transform=top.transAxes, ha="right", va="top", fontsize=7,
             bbox=dict(facecolor="white", edgecolor="0.7"))
    top.set_yscale("log")
    top.set_ylim(0.3, 1e6)
    top.set_yticks([floor, 1, 10, 100, 1000, 10000])
    top.set_yticklabels(["pass", "1", "10", "100", "1000", "10000"])
    top.minorticks_off()
    top.set_ylabel("errors per check")
    top.legend(loc="upper center", fontsize=7, ncol=3)

    # codes under test and the chosen codes
    times = np.array([row["time_us"] for row in rows])
    bottom.plot(times, [row["delay_index"] for row in rows], ".", color="tab:blue", markersize=3,
                label="delay index")
    bottom.plot(times, [row["vref_code"] for row in rows], ".", color="tab:orange", markersize=3,
                label="Vref code")
    index, code = int(result["delay_index"]), int(result["vref_code"])
    low, high = int(bench["delay_low"]), int(bench["delay_high"])
    vref_low, vref_high = int(bench["vref_low"]), int(bench["vref_high"])
    bottom.axhline(index, color="tab:blue", linestyle=":", linewidth=1)
    bottom.axhline(code, color="tab:orange", linestyle=":", linewidth=1)
    sweep = [row["time_us"] for row in rows if row["phase"] == "delay sweep"]
    bottom.fill_between([min(sweep), max(sweep)], low, high, color="tab:blue", alpha=0.15,
                        label=f"chosen delay run {low} to {high}")
    bottom.annotate(f"index {index}", (times[-1], index), xytext=(-4, 4), textcoords="offset points",
                    ha="right", fontsize=8, color="tab:blue")
    bottom.annotate(f"Vref code {code} (run {vref_low} to {vref_high})", (times[-1], code),
                    xytext=(-4, -12), textcoords="offset points", ha="right", fontsize=8,
                    color="tab:orange")
    bottom.set_ylim(-4, 132)
    bottom.set_ylabel("code under test")
    bottom.set_xlabel("time from reset (us)")
    bottom.legend(loc="upper left", fontsize=7)

    top.set_title(f"Training on the model at {result['corner']}: {result['train_us']:.2f} us, "
                  f"delay index {index}, Vref code {code}, trained = {result['trained']}")
    figure.text(0.01, 0.01, f"made by scripts/plot_training.py from {source}", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    plot_eye.save_small(figure, output)


def main():
    if len(sys.argv) != 3:
        say("usage: plot_training.py RUN_FOLDER OUT.png")
        return 2
    run_dir, output = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        # read the trace and the trained result
        say(f"reading {run_dir}")
        rows = read_trace(run_dir / "train_trace.txt")
        result = json.loads((run_dir / "model_result.json").read_text())
        say(f"{len(rows)} checks, last at {rows[-1]['time_us']:.2f} us")
        plot(rows, result, output, plot_eye.run_name(run_dir))
    except (OSError, ValueError, KeyError) as failure:
        say(str(failure))
        return 1
    say(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

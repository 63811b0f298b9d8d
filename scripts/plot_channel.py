#!/usr/bin/env python3
# Interposer channel loss plot

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel

ROOT = channel.ROOT
OUTPUT = os.path.join(ROOT, "doc", "plots", "channel_loss.png")


def log(message):
    print("plot_channel: " + message, file=sys.stderr, flush=True)


def run_tt(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    with open(header, "w") as handle:
        handle.write("* tt\n.include %s/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n" % pdk)
        handle.write(".param vdd=0.7 vddq=0.7 rscale=1.0 cscale=1.0 wscale=1.0\n")
    channel.spice.write_spiceinit(folder)
    netlist = os.path.join(ROOT, "circuits", "chan_interposer.sp")
    return channel.run_ac(header, netlist, folder)


def read_ac(path):
    freq, (s21, z_open, z_short, near, far) = channel.read_table(path, True)
    return dict(freq=freq, s21=s21, z_open=z_open, z_short=z_short, near=near, far=far)


def plot(ac, source):
    freq = ac["freq"]
    keep = (freq > 0) & (freq <= 20e9)
    ghz = freq[keep] / 1e9
    loss = -20 * np.log10(abs(channel.at(freq, ac["s21"], channel.FIGURE_HZ)))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(ghz, 20 * np.log10(np.abs(ac["s21"][keep])), label="victim |S21|")
    axes.plot(ghz, 20 * np.log10(np.abs(ac["near"][keep])), label="NEXT from aggressor 1")
    axes.plot(ghz, 20 * np.log10(np.abs(ac["far"][keep])), label="FEXT from aggressor 1")
    axes.plot([4], [-loss], "ko")
    axes.annotate("%.2f dB at 4 GHz" % loss, (4, -loss), xytext=(6, -loss + 3),
                  arrowprops=dict(arrowstyle="->"))
    axes.set_xlim(0, 20)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title("Interposer channel, 3 mm, 50 ohm ports, tt")
    axes.grid(True, alpha=0.4)
    axes.legend(loc="lower left")
    figure.text(0.01, 0.01, "Made by scripts/plot_channel.py from ngspice ac (%s)" % source,
                fontsize=8, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    log("wrote " + os.path.relpath(OUTPUT, ROOT))
    return loss


def main():
    try:
        if len(sys.argv) > 1:
            log("reading " + sys.argv[1])
            ac, source = read_ac(sys.argv[1]), os.path.basename(sys.argv[1])
        else:
            ac, source = run_tt(os.path.join(ROOT, "build", "plot_channel")), "channel_ac.sp at tt"
    except (channel.BenchError, OSError, ValueError) as failure:
        log(str(failure))
        return 1
    print("loss_db = %.4g" % plot(ac, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())

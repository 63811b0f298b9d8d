#!/usr/bin/env python3
# Receive slice word check
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import rising_edges as rising  # noqa: E402

SKIP_WORDS = 3
READ_BEFORE = 20e-12
RUN_END = 17e-9


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "rx_slice_words.txt")
    print(f"rx_slice_check: reading {path}")
    if not os.path.exists(path):
        print("rx_slice_check: no waveform file, the deck did not finish")
        return 1
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < 15:
        print("rx_slice_check: the waveform file lacks columns")
        return 1
    t = data[:, 0]
    if t[-1] < 0.99 * RUN_END:
        print(f"rx_slice_check: run stopped at {t[-1] * 1e9:.2f} ns")
        return 1
    source, clk, clkb, ck1 = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    words = data[:, 5:13]
    half = data[0, 13] / 2
    ck1b = data[:, 14]

    # bits sent: the source at each sampling edge
    edges = np.sort(np.concatenate([rising(t, clk, half), rising(t, clkb, half)]))
    sent = (np.interp(edges, t, source) > half).astype(int)
    spacing = np.diff(edges)
    if len(spacing) == 0 or spacing.min() < 100e-12 or spacing.max() > 150e-12:
        print("rx_slice_check: clk and clkb edges are not one UI apart")
        return 1

    # words read just before each ck1 rising edge
    reads = rising(t, ck1, half)[SKIP_WORDS:] - READ_BEFORE
    got = np.array([np.interp(reads, t, words[:, k]) > half for k in range(8)]).T.astype(int)
    print(f"rx_slice_check: {len(sent)} bits sent, {len(reads)} words read")
    if len(reads) < 8:
        print("rx_slice_check: fewer than 8 words, run too short")
        return 1

    # latency in bits from the word's first bit to the read edge
    last = np.searchsorted(edges, reads) - 1
    best = None
    for lag in range(8, 40):
        first = last - lag
        ok = (first >= 0) & (first + 7 < len(sent))
        if ok.sum() < 8:
            continue
        ref = np.array([sent[f:f + 8] for f in first[ok]])
        errors = int((ref != got[ok]).sum())
        if best is None or errors < best[0]:
            latency = float(np.mean(reads[ok] + READ_BEFORE - edges[first[ok]]))
            best = (errors, int(ok.sum()) * 8, latency, lag)
    if best is None:
        print("rx_slice_check: no latency fits the run")
        return 1
    errors, bits, latency, lag = best

    # margins of the word outputs to the logic's capture edge on ck1
    captures = rising(t, ck1, half)
    changes = np.concatenate([
        np.concatenate([rising(t, words[:, k], half), rising(t, -words[:, k], -half)])
        for k in range(8)
    ])
    changes = changes[(changes > captures[SKIP_WORDS]) & (changes < captures[-1])]
    if len(changes) == 0:
        print("rx_slice_check: the words never change")
        return 1
    before = captures[np.searchsorted(captures, changes) - 1]
    after = captures[np.searchsorted(captures, changes)]
    hold = float(np.min(changes - before))
    setup = float(np.min(after - changes))

    # clock to output of the word flops from the ck1b edge that launched each change
    launches = rising(t, ck1b, half)
    index = np.searchsorted(launches, changes) - 1
    if len(launches) == 0 or index.min() < 0:
        print("rx_slice_check: a word changes before the first ck1b edge")
        return 1
    clock_to_q = changes - launches[index]
    if clock_to_q.max() > 250e-12:
        print(f"rx_slice_check: a word changes {clock_to_q.max() * 1e12:.1f} ps after ck1b, not launched on it")
        return 1
    print(f"rx_slice_check: best fit {lag} bits back from the read edge")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"latency_ps = {latency * 1e12:.1f}")
    print(f"word_hold_ps = {hold * 1e12:.1f}")
    print(f"word_setup_ps = {setup * 1e12:.1f}")
    print(f"ck1b_q_min_ps = {clock_to_q.min() * 1e12:.1f}")
    print(f"ck1b_q_max_ps = {clock_to_q.max() * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Lane measurements"""

import math
import os

import numpy as np


def _binary(values, what):
    array = np.asarray(values)
    if array.size == 0:
        raise ValueError(f"{what} is empty")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{what} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if t.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _inside(t, times):
    # Forgive rounding at the ends only, far below any simulator step.
    slack = 1e-9 * (t[-1] - t[0])
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("requested times are not finite")
    if np.any(times < t[0] - slack) or np.any(times > t[-1] + slack):
        raise ValueError(f"requested times fall outside the trace [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.clip(times, t[0], t[-1])


def _window(t, v, t_start, t_end):
    t, v = _trace(t, v)
    if not t_start < t_end:
        raise ValueError("window must start before it ends")
    t_start, t_end = _inside(t, [t_start, t_end])
    keep = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[keep], [t_end]))
    return times, np.interp(times, t, v)


# Patterns

def prbs7(n, seed=0x7F):
    """PRBS7, x^7 + x^6 + 1, taps at register stages 7 and 6; the new bit is sent."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or not 0 < seed <= 0x7F:
        raise ValueError("seed must be a non-zero 7-bit register value")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError("bit count must be a non-negative integer")
    register = int(seed)
    bits = np.empty(int(n), dtype=np.uint8)
    for index in range(int(n)):
        new = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | new) & 0x7F
        bits[index] = new
    return bits


def prbs_words(bits, width):
    bits = _binary(bits, "bits")
    if isinstance(width, bool) or not isinstance(width, (int, np.integer)) or width < 1:
        raise ValueError("word width must be a positive integer")
    if bits.ndim != 1 or bits.size % width:
        raise ValueError(f"{bits.size} bits do not make whole {width}-bit words")
    return [[int(bit) for bit in bits[start:start + width]] for start in range(0, bits.size, width)]


def dbi_ac_encode(byte_bits):
    data = _binary(byte_bits, "byte bits")
    if data.ndim != 2 or data.shape[1] != 8:
        raise ValueError("byte bits must have shape (n_ui, 8)")
    encoded = np.empty_like(data)
    dbi = np.zeros(data.shape[0], dtype=np.uint8)
    previous = np.zeros(8, dtype=np.uint8)
    for ui, word in enumerate(data):
        if np.count_nonzero(word != previous) > 4:
            word = 1 - word
            dbi[ui] = 1
        encoded[ui] = word
        previous = word
    return encoded, dbi


def dbi_ac_decode(encoded, dbi):
    encoded = _binary(encoded, "encoded bits")
    dbi = _binary(dbi, "dbi")
    if encoded.ndim != 2 or encoded.shape[1] != 8 or dbi.shape != (encoded.shape[0],):
        raise ValueError("encoded must be (n_ui, 8) and dbi (n_ui,)")
    return encoded ^ dbi[:, None]


# Waveforms

def read_wrdata(path, names):
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise ValueError("names must be a non-empty list without repeats")
    if not os.path.isfile(path):
        raise ValueError(f"no waveform file at {path}")

    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric text") from None
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns, expected {len(rows[0])}")
            rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite values")

    # Pick the layout by column count
    columns = table.shape[1]
    if columns == 2 * len(names):
        t = table[:, 0]
        if np.any(table[:, 0::2] != t[:, None]):
            raise ValueError(f"{path}: time columns disagree")
        values = table[:, 1::2]
    elif columns == 1 + len(names):
        t = table[:, 0]
        values = table[:, 1:]
    else:
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} names")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return t, {name: values[:, index].copy() for index, name in enumerate(names)}


def sample(t, v, times):
    t, v = _trace(t, v)
    return np.interp(_inside(t, times), t, v)


def rising_edges(t, v, level):
    t, v = _trace(t, v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def _crossings(t, v, level):
    above = v > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, above[index + 1]


def clock_edges(t, v, vdd, t_start, t_end):
    """20-80% rise and fall times, the count of edges short of either level, and the high and low
    levels of each phase of a clock"""
    t, v = _trace(t, v)
    t_start, t_end = _inside(t, [t_start, t_end])
    middle, rising = _crossings(t, v, vdd / 2)
    inside = np.flatnonzero((middle >= t_start) & (middle <= t_end))
    if inside.size < 4:
        raise ValueError("fewer than four clock edges in the window")
    lows, _ = _crossings(t, v, 0.2 * vdd)
    highs, _ = _crossings(t, v, 0.8 * vdd)

    # Pair each mid-level crossing with its 20% and 80% crossings between its neighbours
    rises, falls = [], []
    partial = 0
    for index in inside:
        before = middle[index - 1] if index > 0 else t[0]
        after = middle[index + 1] if index + 1 < middle.size else t[-1]
        first, last = (lows, highs) if rising[index] else (highs, lows)
        start = first[(first > before) & (first <= middle[index])]
        end = last[(last >= middle[index]) & (last < after)]
        # An edge that stops short of 20% or 80% has no edge time, so it counts as partial.
        if start.size == 0 or end.size == 0:
            partial += 1
            continue
        (rises if rising[index] else falls).append(end[0] - start[-1])

    # Levels of each whole phase between two mid-level crossings
    highs_seen, lows_seen = [], []
    for index in inside[:-1]:
        if index + 1 not in inside:
            continue
        keep = (t > middle[index]) & (t < middle[index + 1])
        if not np.any(keep):
            raise ValueError("a clock phase holds no samples")
        if rising[index]:
            highs_seen.append(v[keep].max())
        else:
            lows_seen.append(v[keep].min())
    if not highs_seen or not lows_seen:
        raise ValueError("the window holds no whole clock period")
    return {"rise": np.array(rises), "fall": np.array(falls), "partial": partial,
            "high": np.array(highs_seen), "low": np.array(lows_seen)}


def clock_to_output(t, clock, q, qb, level, t_start, t_end):
    """Delays from each rising clock edge in the window to q rising (a 1), to q falling (a 0)
    and to the later crossing of the pair, at the edges where the pair changes"""
    t, clock = _trace(t, clock)
    _, q = _trace(t, q)
    _, qb = _trace(t, qb)
    edges = rising_edges(t, clock, level)
    q_times, q_rising = _crossings(t, q, level)
    qb_times, qb_rising = _crossings(t, qb, level)
    delays = {"rise": [], "fall": [], "pair": []}
    for index in np.flatnonzero((edges >= t_start) & (edges <= t_end)):
        after = edges[index + 1] if index + 1 < edges.size else t[-1]
        a = (q_times > edges[index]) & (q_times < after)
        b = (qb_times > edges[index]) & (qb_times < after)
        if not np.any(a) and not np.any(b):
            continue
        if np.count_nonzero(a) != 1 or np.count_nonzero(b) != 1:
            raise ValueError(f"the outputs cross {np.count_nonzero(a)} and {np.count_nonzero(b)} times "
                             f"after the edge at {edges[index]:.4e} s")
        if q_rising[a][0] == qb_rising[b][0]:
            raise ValueError(f"q and qb move the same way after the edge at {edges[index]:.4e} s")
        delay = q_times[a][0] - edges[index]
        delays["rise" if q_rising[a][0] else "fall"].append(delay)
        delays["pair"].append(max(q_times[a][0], qb_times[b][0]) - edges[index])
    for kind in ("rise", "fall"):
        if not delays[kind]:
            raise ValueError(f"no decision in the window makes q {kind}")
    return {kind: np.array(values) for kind, values in delays.items()}


def charge(t, i, t_start, t_end):
    times, current = _window(t, i, t_start, t_end)
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))


def peak_to_peak(t, v, t_start, t_end):
    _, values = _window(t, v, t_start, t_end)
    return float(values.max() - values.min())


# Bits

def compare_bits(sent, received, max_latency):
    sent = _binary(sent, "sent bits").ravel()
    received = _binary(received, "received bits").ravel()
    if isinstance(max_latency, bool) or not isinstance(max_latency, (int, np.integer)) or max_latency < 0:
        raise ValueError("max_latency must be a non-negative integer")

    # Compare the same span at every latency
    span = min(sent.size, received.size - max_latency)
    if span < 1:
        raise ValueError("sent and received do not overlap at the largest latency")
    errors = [int(np.count_nonzero(sent[:span] != received[latency:latency + span]))
              for latency in range(max_latency + 1)]
    best = int(np.argmin(errors))
    return errors[best], span, best


# Eye

FOLD_UI = 3


def _fold(t, v, bits, t0, ui, taus):
    """Lowest one and highest zero at each offset from the start of every bit"""
    starts = t0 + ui * np.arange(bits.size)
    if starts[0] + taus[0] < t[0] or starts[-1] + taus[-1] > t[-1]:
        raise ValueError("the bits do not fit in the trace")
    levels = np.interp(starts[:, None] + taus[None, :], t, v)
    return levels[bits == 1].min(axis=0), levels[bits == 0].max(axis=0)


def _passing_span(margin, centre):
    # A span that reaches the end of the fold has an unknown edge, so it fails here
    # rather than report the fold's end as the edge.
    low = centre
    while low > 0 and margin[low - 1] > 0:
        low -= 1
    high = centre
    while high < margin.size - 1 and margin[high + 1] > 0:
        high += 1
    if low == 0 or high == margin.size - 1:
        raise ValueError("the eye passes to the end of its fold, so its edge is not found")
    return low, high


def _edge(taus, margin, inner, outer):
    # Place the edge where the margin crosses zero between the last pass and first fail.
    fraction = margin[inner] / (margin[inner] - margin[outer])
    return taus[inner] + fraction * (taus[outer] - taus[inner])


def eye(t, v, bits, t0, ui, vth=None, step=1e-12):
    t, v = _trace(t, v)
    bits = _binary(bits, "bits").ravel()
    if bits.size < 16:
        raise ValueError("the eye needs at least 16 bits")
    if bits.min() == bits.max():
        raise ValueError("the eye needs both ones and zeros")
    if not (ui > 0 and step > 0 and step < ui):
        raise ValueError("ui and step must be positive with step below ui")

    # Find the centre between half a UI and one and a half UI after each bit's start
    search = step * np.arange(math.ceil(0.5 * ui / step - 1e-9), math.ceil(1.5 * ui / step - 1e-9))
    ones, zeros = _fold(t, v, bits, t0, ui, search)
    centre_tau = search[int(np.argmax(ones - zeros))]

    # Fold again about that centre, with at least 1.5 UI on each side
    half = math.ceil(0.5 * FOLD_UI * ui / step - 1e-9)
    taus = centre_tau + step * np.arange(-half, half + 1)
    ones, zeros = _fold(t, v, bits, t0, ui, taus)
    opening = ones - zeros
    if vth is None:
        vth = 0.5 * (ones[half] + zeros[half])
    vth = float(vth)
    if not math.isfinite(vth):
        raise ValueError("threshold is not finite")

    # Walk the passing span around the centre
    margin = np.minimum(ones - vth, vth - zeros)
    if margin[half] <= 0:
        width = 0.0
        middle_tau = taus[half]
    else:
        low, high = _passing_span(margin, half)
        left = _edge(taus, margin, low, low - 1)
        right = _edge(taus, margin, high, high + 1)
        width = float(right - left)
        middle_tau = 0.5 * (left + right)

    height = float(np.interp(middle_tau, taus, opening))
    return {"height": height, "width": width, "width_ui": width / ui,
            "centre_tau": float(middle_tau), "vth": vth}


def width_at(t, v, bits, t0, ui, vth, step=1e-12):
    if vth is None:
        raise ValueError("a threshold is needed")
    return eye(t, v, bits, t0, ui, vth=vth, step=step)["width_ui"]


# Energy

def energy_pj_per_bit(meters, bits):
    known = {"victim", "strobe", "dbi", "bench", "decap"}
    unknown = set(meters) - known
    if unknown:
        raise ValueError(f"unknown meter groups: {sorted(unknown)}")
    if isinstance(bits, bool) or not bits > 0:
        raise ValueError("bit count must be positive")

    # Sum charge times voltage per counted group
    energy = {}
    for group in ("victim", "strobe", "dbi"):
        pairs = meters.get(group)
        if not pairs:
            raise ValueError(f"no {group} meters")
        total = 0.0
        for pair in pairs:
            try:
                charge_coulomb, volts = (float(value) for value in pair)
            except (TypeError, ValueError):
                raise ValueError(f"{group} meter reading {pair!r} is not a (charge, volts) pair") from None
            if not (math.isfinite(charge_coulomb) and math.isfinite(volts)):
                raise ValueError(f"{group} meter reading is not finite")
            # A negative charge means a meter placed backwards, which would flatter the figure.
            if charge_coulomb < 0 or volts <= 0:
                raise ValueError(f"{group} meter reads {charge_coulomb} C at {volts} V")
            total += charge_coulomb * volts
        energy[group] = total

    # Share the strobe path over the byte's nine lines and the DBI line over its eight data bits
    return (energy["victim"] + energy["strobe"] / 9 + energy["dbi"] / 8) / bits * 1e12

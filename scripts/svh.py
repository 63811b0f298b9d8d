"""Model parameter include files"""

import math
import re

import numpy as np

# Order and kind of every parameter the model reads
SCALARS = {
    "CORNER": "string",
    "VDDQ_V": "real", "VDD_V": "real", "TEMP_C": "real",
    "RSCALE": "real", "CSCALE": "real", "WSCALE": "real",
    "DRIVE_CODE": "int",
    "V_LOW_V": "real", "V_HIGH_V": "real",
    "STEP_POINTS": "int",
    "FAR_DELAY_PS": "real", "EYE_CENTRE_PS": "real", "STROBE_FAR_PS": "real", "TX_LATENCY_PS": "real",
    "RISE_CURRENT_POINTS": "int", "RISE_CURRENT_START_PS": "real", "RISE_CHARGE_PC": "real",
    "PDN_BUMP_H": "real", "PDN_BUMP_OHM": "real", "PDN_DECAP_F": "real", "PDN_DAMP_OHM": "real",
    "DIVIDER_DELAY_PS": "real",
    "SAMPLER_OFFSET_MV": "real", "SAMPLER_HYSTERESIS_MV": "real",
    "SAMPLER_APERTURE_PS": "real", "SAMPLER_DELAY_PS": "real",
    "SAMPLER_RESOLUTION_MV": "real", "SAMPLER_POLARITY": "real",
    "RANDOM_JITTER_PS": "real", "JITTER_SEED": "longint", "RESOLVE_SEED": "longint",
}
TABLES = {
    "STEP_RISE_V": "STEP_POINTS", "STEP_FALL_V": "STEP_POINTS",
    "XTALK_RISE_V": "STEP_POINTS", "XTALK_FALL_V": "STEP_POINTS",
    "QUICK_RISE_V": "STEP_POINTS", "QUICK_FALL_V": "STEP_POINTS",
    "RISE_CURRENT_A": "RISE_CURRENT_POINTS",
    "DELAY_RISE_PS": 128, "DELAY_FALL_PS": 128, "DELAY_PS_PER_MV": 128, "DELAY_PS_PER_C": 128,
    "VREF_V": 64,
}


def _real(value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{value} is not finite")
    return f"{value:.9g}"


def write(path, params, title):
    missing = [name for name in list(SCALARS) + list(TABLES) if name not in params]
    if missing:
        raise ValueError(f"parameters missing: {', '.join(missing)}")
    lines = [f"// {line}" for line in title]

    # Write the scalars first, because the tables are sized by them
    for name, kind in SCALARS.items():
        value = params[name]
        if kind == "string":
            lines.append(f'localparam string {name} = "{value}";')
        elif kind in ("int", "longint"):
            if isinstance(value, bool) or int(value) != value:
                raise ValueError(f"{name} = {value} is not an integer")
            lines.append(f"localparam {kind} {name} = {int(value)};")
        else:
            lines.append(f"localparam real {name} = {_real(value)};")

    for name, size in TABLES.items():
        values = np.asarray(params[name], dtype=float).ravel()
        count = int(params[size]) if isinstance(size, str) else size
        if values.size != count:
            raise ValueError(f"{name} has {values.size} values, expected {count}")
        lines.append(f"localparam real {name} [0:{count - 1}] = '{{")
        for start in range(0, count, 8):
            chunk = ", ".join(_real(value) for value in values[start:start + 8])
            lines.append(f"  {chunk}{',' if start + 8 < count else ''}")
        lines.append("};")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


SCALAR_LINE = re.compile(r'^localparam\s+(real|int|longint|string)\s+(\w+)\s*=\s*(.+?);\s*$')
TABLE_START = re.compile(r"^localparam\s+real\s+(\w+)\s*\[0:(\d+)\]\s*=\s*'\{\s*$")


def read(path):
    params = {}
    table = None
    values = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("//"):
                continue
            if table is not None:
                if line == "};":
                    if len(values) != table[1]:
                        raise ValueError(f"{path}:{number}: {table[0]} has {len(values)} values, expected {table[1]}")
                    params[table[0]] = np.array(values)
                    table = None
                    continue
                try:
                    values.extend(float(field) for field in line.rstrip(",").split(","))
                except ValueError:
                    raise ValueError(f"{path}:{number}: unreadable table row") from None
                continue
            match = TABLE_START.match(line)
            if match:
                table = (match.group(1), int(match.group(2)) + 1)
                values = []
                continue
            match = SCALAR_LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: unreadable line")
            kind, name, text = match.groups()
            if kind == "string":
                params[name] = text.strip('"')
            elif kind in ("int", "longint"):
                params[name] = int(text)
            else:
                params[name] = float(text)
    if table is not None:
        raise ValueError(f"{path}: table {table[0]} is not closed")
    missing = [name for name in list(SCALARS) + list(TABLES) if name not in params]
    if missing:
        raise ValueError(f"{path}: parameters missing: {', '.join(missing)}")
    return params

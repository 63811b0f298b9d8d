"""Delay run choice of the sequencer against the training rule"""

import pathlib
import random
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "kradex_pkg.sv", ROOT / "rtl" / "train_seq.sv", ROOT / "tb" / "delay_choice_tb.sv"]
CODES = 128
TRAINED, TIMEOUT, CLOSED_EYE, END_RUN = 1, 2, 3, 8


def runs(passes):
    found, start = [], None
    for code, passed in enumerate(passes):
        if passed and start is None:
            start = code
        if start is not None and (not passed or code == CODES - 1):
            found.append((start, code if passed else code - 1))
            start = None
    return found


def expected(passes):
    """The lowest run within two codes of the widest, among runs clear of both ends if any are"""
    if not any(passes):
        return "closed"
    if all(passes):
        return "no_fail"
    every = runs(passes)
    inner = [run for run in every if run[0] != 0 and run[1] != CODES - 1]
    considered = inner or every
    widest = max(high - low + 1 for low, high in considered)
    low, high = next(run for run in considered if run[1] - run[0] + 3 >= widest)
    return low, high, not inner


def pass_maps(count, seed):
    rng = random.Random(seed)
    maps = [[False] * CODES, [True] * CODES]
    while len(maps) < count:
        kind = len(maps) % 4
        passes = [False] * CODES
        if kind == 0:
            # Runs of nearly equal width, to meet the two-code rule
            width, low = rng.randint(2, 16), rng.randint(0, 6)
            while low < CODES:
                for code in range(low, min(CODES, low + width + rng.randint(-1, 1))):
                    passes[code] = True
                low += width + rng.randint(3, 6)
        elif kind == 1:
            # Runs at both ends only
            width = rng.randint(1, 50)
            other = max(1, width + rng.randint(-3, 3))
            passes[:width] = [True] * width
            passes[CODES - other:] = [True] * other
        else:
            for _ in range(rng.randint(1, 6)):
                low, width = rng.randrange(CODES), rng.randint(1, 60)
                for code in range(low, min(CODES, low + width)):
                    passes[code] = True
            if kind == 3:
                for _ in range(3):
                    passes[rng.randrange(CODES)] ^= True
        maps.append(passes)
    return maps


def test_choice_follows_the_rule(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    maps = pass_maps(200, 2024)
    lines = ["".join("1" if passed else "0" for passed in reversed(passes)) for passes in maps]
    (tmp_path / "maps.hex").write_text("".join(f"{int(bits, 2):032x}\n" for bits in lines))

    image = tmp_path / "choice.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image), f"+in={tmp_path / 'maps.hex'}", f"+out={tmp_path / 'out.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    results = (tmp_path / "out.txt").read_text().split("\n")[:len(maps)]
    assert len(results) == len(maps), "the testbench wrote too few results"

    for number, (passes, line) in enumerate(zip(maps, results)):
        low, high, status = line.split()
        low, high, status = int(low), int(high), int(status, 16)
        want = expected(passes)
        flags = {name: bool(status >> bit & 1) for name, bit in
                 (("trained", TRAINED), ("timeout", TIMEOUT), ("closed", CLOSED_EYE), ("end", END_RUN))}
        if want == "closed":
            assert flags["timeout"] and flags["closed"] and not flags["trained"], f"map {number}: {line}"
        elif want == "no_fail":
            assert flags["timeout"] and not flags["closed"] and not flags["trained"], f"map {number}: {line}"
        else:
            assert flags["trained"], f"map {number}: status {status:04x}"
            assert (low, high, flags["end"]) == want, f"map {number}: run {low} to {high}, expected {want}"
    print(f"{len(maps)} pass maps trained")

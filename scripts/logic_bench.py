#!/usr/bin/env python3
"""Logic testbench of the byte, closed around the model, in Verilator"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ff")
RUNTIME = ("verilated", "verilated_timing", "verilated_threads")
FIGURE = re.compile(r"^(failures|listed_misses|prbs_bits|closed_eye_flag) = (-?\d+)$")


def say(text):
    print(f"logic: {text}", flush=True)


def rtl_sources():
    package = ROOT / "rtl" / "kradex_pkg.sv"
    others = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    return [package] + others


def build(corner, work, runtime_from=None):
    folder = work / corner
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "obj").mkdir(parents=True)
    params = ROOT / "tests" / "cases" / f"kradex_params_{corner}.svh"
    if not params.is_file():
        raise RuntimeError(f"no model parameters at {params}")
    shutil.copy(params, folder / "kradex_params.svh")

    # Reuse the Verilator runtime objects of the first build, which are the same for both
    if runtime_from is not None:
        for name in RUNTIME:
            for suffix in (".o", ".d"):
                source = runtime_from / "obj" / (name + suffix)
                if source.is_file():
                    shutil.copy2(source, folder / "obj" / source.name)

    jobs = min(2, len(os.sched_getaffinity(0)))
    command = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "-j", str(jobs),
               f"-I{folder}", f"-I{ROOT / 'tb'}", "--top-module", "logic_tb", "--Mdir", str(folder / "obj"), "-o", "logic_tb"]
    if corner == "ff":
        command.append("-DFAST_CORNER")
    command += [str(path) for path in rtl_sources()]
    command += [str(ROOT / "model" / "kradex_model.sv"), str(ROOT / "tb" / "logic_tb.sv")]
    say(f"building the {corner} bench")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-4000:] + result.stderr[-4000:], file=sys.stderr)
        raise RuntimeError(f"the {corner} bench did not build")
    return folder / "obj" / "logic_tb"


def simulate(corner, binary, work):
    golden = ROOT / "tests" / "cases" / "dbi_golden.hex"
    say(f"running the {corner} cases")
    result = subprocess.run([str(binary), f"+dbi_golden={golden}"], cwd=work / corner,
                            capture_output=True, text=True)
    (work / corner / "run.log").write_text(result.stdout + result.stderr)

    figures = {}
    ended = False
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise RuntimeError(f"{corner}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif line.startswith("logic_tb: end"):
            ended = True
        elif line.startswith(("logic_tb:", "kradex_model:")) or "Error" in line or "%Warning" in line:
            print(f"{corner}: {line}", flush=True)
    if result.returncode != 0 or not ended:
        print(result.stderr[-4000:], file=sys.stderr)
        raise RuntimeError(f"the {corner} run stopped before its end (exit {result.returncode})")
    return figures


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("verilator",):
        if shutil.which(tool) is None:
            say(f"{tool} is not installed")
            return 1

    start = time.process_time()
    try:
        results = {}
        for corner in CORNERS:
            binary = build(corner, work, None if corner == CORNERS[0] else work / CORNERS[0])
            results[corner] = simulate(corner, binary, work)
    except RuntimeError as error:
        say(f"FAILED: {error}")
        return 1

    # Every figure must be there: failures from both corners, the rest from tt
    needed = {"tt": ("failures", "listed_misses", "prbs_bits", "closed_eye_flag"),
              "ff": ("failures", "listed_misses")}
    for corner, names in needed.items():
        missing = [name for name in names if name not in results[corner]]
        if missing:
            say(f"FAILED: the {corner} run printed no {', '.join(missing)}")
            return 1
    if results["tt"]["closed_eye_flag"] not in (0, 1):
        say("FAILED: the closed-eye case did not run")
        return 1

    children = os.times()
    say(f"CPU time {time.process_time() - start + children.children_user + children.children_system:.0f} s")
    print(f"failures = {results['tt']['failures'] + results['ff']['failures']}")
    print(f"listed_misses = {results['tt']['listed_misses'] + results['ff']['listed_misses']}")
    print(f"prbs_bits = {results['tt']['prbs_bits']}")
    print(f"closed_eye_flag = {results['tt']['closed_eye_flag']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Reset test of the byte logic in Icarus"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(unknown_outputs|outputs_checked) = (\d+)$")


def say(text):
    print(f"reset: {text}", flush=True)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            say(f"FAILED: {tool} is not installed")
            return 1

    # Build, from a clean image
    image = work / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    package = ROOT / "rtl" / "kradex_pkg.sv"
    sources = [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)
    sources.append(ROOT / "tb" / "reset_tb.sv")
    say("building with Icarus")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    (work / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        print(result.stdout + result.stderr, file=sys.stderr)
        say("FAILED: the reset test did not build")
        return 1

    # Run and read the two figures
    say("running")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
        elif line.strip():
            print(line, flush=True)
    if result.returncode != 0 or "$finish called" not in result.stdout:
        print(result.stderr, file=sys.stderr)
        say(f"FAILED: the run stopped early (exit {result.returncode})")
        return 1
    if set(figures) != {"unknown_outputs", "outputs_checked"}:
        say("FAILED: the run did not print both figures")
        return 1
    print(f"unknown_outputs = {figures['unknown_outputs']}")
    print(f"outputs_checked = {figures['outputs_checked']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

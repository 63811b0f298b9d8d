# ngspice runs for the command benches
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Log lines that void a run
FAILURES = (
    re.compile(r"^\s*Error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"no such (vector|variable)", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
)


class SpiceError(RuntimeError):
    pass


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SpiceError(f"{osdi} is missing")
    Path(folder, ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        f"osdi {osdi}\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n"
    )


def compose(deck, folder, header, netlist, name="run"):
    # Keep the deck's title line, then the corner's models and the cells.
    lines = Path(deck).read_text().splitlines()
    body = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    path = Path(folder, f"{name}.sp")
    path.write_text("\n".join(body + lines[1:]) + "\n")
    return path


def run(deck, failures, marker=None):
    # Read the log as well as the exit code, because ngspice can exit 0 after an abort.
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{deck.name}: ngspice exited {result.returncode}, see {log}")
    for pattern in failures:
        match = pattern.search(text)
        if match:
            raise SpiceError(f"{deck.name} failed ({match.group(0).strip()}), see {log}")
    if marker is not None and marker not in text:
        raise SpiceError(f"{deck.name} did not finish, see {log}")
    return text


def header_values(header):
    """Values of the .param and .temp lines of a corner's header"""
    values = {}
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.(param|temp)\s+(?:(\w+)\s*=\s*)?([-+0-9.eE]+)\s*$", line, re.IGNORECASE)
        if match:
            values[(match.group(2) or "temp").lower()] = float(match.group(3))
    return values


def cpu_seconds():
    """CPU time of the finished child processes, the simulators"""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

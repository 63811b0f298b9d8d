#!/usr/bin/env python3
"""Kradex logic through the OpenROAD flow, with its figures"""

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = "asap7/kradex_ctrl/base"
CORNERS = {"ss": "SLOW_LIB_FILES", "ff": "FAST_LIB_FILES"}

# Eight DQ lines at 8 Gb/s
DATA_RATE_GBPS = 64


def work_folder():
    """The bench run's own folder under signoff, or build/flow when run by hand"""
    run = os.environ.get("SIGNOFF_DIR")
    return pathlib.Path(run) / "flow" if run else ROOT / "build" / "flow"


WORK = work_folder()


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def route_violations(text):
    """Violations left by the last detailed routing iteration of the log"""
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise FlowError("the routing log gives no violation count")
    if "Complete detail routing" not in text:
        raise FlowError("the routing log does not reach the end of detailed routing")
    return int(counts[-1])


def route_cpu_s(text):
    """CPU time of the detailed routing step, from the time line that the flow adds to its log"""
    times = re.findall(r"CPU time: user (\S+) sys (\S+) ", text)
    if not times:
        raise FlowError("the routing log gives no CPU time")
    if not all(re.fullmatch(r"\d+\.?\d*", value) for value in times[-1]):
        raise FlowError(f"unreadable CPU time in the routing log: {' '.join(times[-1])}")
    return float(times[-1][0]) + float(times[-1][1])


def place_utilisation(text):
    """Utilisation of the core by the padded cells, in percent, as global placement starts"""
    found = re.findall(r"GPL-0019\]\s+Utilization:\s+(\d+\.?\d*) %", text)
    if not found:
        raise FlowError("the placement log gives no readable utilisation")
    return float(found[-1])


def summary(text):
    """Key and value lines of the corner summary"""
    keys = ("setup_slack_ps", "hold_slack_ps", "core_area_um2", "cells", "flops", "tie_cells")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in keys:
            try:
                found[fields[0]] = float(fields[1])
            except ValueError as error:
                raise FlowError(f"unreadable summary line: {line}") from error
    missing = [key for key in keys if key not in found]
    if missing:
        raise FlowError(f"the summary lacks {', '.join(missing)}")
    return found


def unannotated(text):
    """Loaded drivers with no or partial parasitics, from report_parasitic_annotation

    The report lists every unannotated driver and the timing script adds a
    "loads NAME COUNT" line for each. A driver with no load has no wire to annotate.
    """
    whole = re.search(r"Found (\d+) unannotated drivers", text)
    partial = re.search(r"Found (\d+) partially unannotated drivers", text)
    if not whole or not partial:
        raise FlowError("the annotation report lacks its counts of unannotated drivers")
    listed, loads = [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] == "Found":
            continue
        if fields[0] == "loads":
            if len(fields) != 3 or not fields[2].isdigit():
                raise FlowError(f"unreadable load line: {line}")
            loads[fields[1]] = int(fields[2])
        elif len(fields) == 1:
            listed.append(fields[0])
        else:
            raise FlowError(f"unreadable annotation line: {line}")
    if len(listed) != int(whole.group(1)) + int(partial.group(1)):
        raise FlowError("the annotation report lists another number of drivers than it counts")
    if set(listed) != set(loads):
        raise FlowError("the annotation report lacks a load count for a listed driver")
    return sum(1 for name in listed if loads[name] > 0)


def power_mw(text):
    """Total power in mW from report_power (watts in its Total line)"""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            try:
                return float(fields[4]) * 1e3
            except (IndexError, ValueError) as error:
                raise FlowError(f"unreadable power line: {line}") from error
    raise FlowError("the power report has no Total line")


def energy_pj_per_bit(power):
    """Energy per data bit in pJ of a power in mW, over the byte's data rate"""
    if not power > 0:
        raise FlowError(f"a power of {power} mW gives no energy per bit")
    return power / DATA_RATE_GBPS


ROW = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def load_paths(text):
    """Cell and net delay of each path's data arrival, keyed by its pins and edges, from report_checks"""
    blocks = text.split("Startpoint:")[1:]
    if not blocks:
        raise FlowError("a path report holds no paths")
    paths = {}
    for block in blocks:
        if "data arrival time" not in block:
            raise FlowError("a path in a report has no data arrival time")
        pins = []
        cell = 0.0
        net = 0.0
        previous = None
        for line in block.split("data arrival time")[0].splitlines():
            match = ROW.match(line)
            if not match:
                continue
            delay, edge, pin = float(match.group(1)), match.group(3), match.group(4)
            instance = pin.rsplit("/", 1)[0] if "/" in pin else None
            if previous is not None:
                if instance is not None and instance == previous:
                    cell += delay
                else:
                    net += delay
            pins.append(f"{pin} {edge}")
            previous = instance
        if len(pins) < 2:
            raise FlowError("a path in a report has fewer than two pins")
        paths[tuple(pins)] = (cell, net)
    return paths


def derate_ratios(derated, plain):
    """Applied derate of cell and net delays, from the paths found in both reports"""
    derated_paths = load_paths(derated)
    plain_paths = load_paths(plain)
    common = [pins for pins in derated_paths if pins in plain_paths]
    if not common:
        raise FlowError("no path is in both the derated and the plain report")
    sums = [0.0, 0.0, 0.0, 0.0]
    for pins in common:
        for index, value in enumerate(derated_paths[pins] + plain_paths[pins]):
            sums[index] += value
    if sums[2] <= 0 or sums[3] <= 0:
        raise FlowError("the common paths have no cell or no net delay")
    return sums[0] / sums[2], sums[1] / sums[3]


def derate_pct(late, early):
    """Smallest derate, in percent, of the four read back (late ratios above 1, early below)"""
    values = [late[0] - 1, late[1] - 1, 1 - early[0], 1 - early[1]]
    return 100 * min(values)


def read_derate(folder, tag):
    """Smallest derate in percent from the derated and plain path reports of one timing run"""
    late = derate_ratios(read(folder / f"late_derated_{tag}.rpt"), read(folder / f"late_plain_{tag}.rpt"))
    early = derate_ratios(read(folder / f"early_derated_{tag}.rpt"), read(folder / f"early_plain_{tag}.rpt"))
    say(f"{tag}: late derate {late[0]:.4f} on cells and {late[1]:.4f} on nets, "
        f"early {early[0]:.4f} and {early[1]:.4f}")
    return derate_pct(late, early)


def flow_setting(name):
    """A variable of the flow as its Makefile sets it"""
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), f"print-{name}"],
                            capture_output=True, text=True)
    match = re.search(rf"^{name}: (.+)$", result.stdout, re.M)
    if result.returncode != 0 or not match:
        raise FlowError(f"the flow does not set {name}")
    return match.group(1).strip()


def flow_libs(corner):
    return flow_setting(CORNERS[corner]).split()


def run_flow(*targets):
    say(f"running the flow from scratch in {WORK}")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        result = subprocess.run([str(ROOT / "flow" / "run.sh"), *targets], stdout=handle,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    say(f"flow took {cpu:.0f} CPU s")
    if result.returncode != 0:
        print(read(log)[-3000:], file=sys.stderr)
        raise FlowError(f"the flow stopped (exit {result.returncode}), see {log}")
    return cpu


def report_corner(corner):
    results = WORK / "results" / FLOW
    reports = WORK / "reports" / FLOW / "final"
    reports.mkdir(parents=True, exist_ok=True)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_REPORT_DIR=str(reports),
               FLOW_CORNER=corner, FLOW_LIBS=" ".join(flow_libs(corner)),
               FLOW_SDC=str(ROOT / "flow" / "kradex_ctrl.sdc"))
    say(f"timing the routed block at {corner}")
    log = reports / f"sta_{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "report_corner.tcl")],
                                env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = read(log)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error)", text, re.M):
        print(text[-3000:], file=sys.stderr)
        raise FlowError(f"the {corner} timing run failed, see {log}")
    figures = summary(read(reports / f"summary_{corner}.rpt"))
    missing = unannotated(read(reports / f"annotation_{corner}.rpt"))
    if missing:
        raise FlowError(f"{missing} nets have no parasitics at {corner}")
    figures["power_mw"] = power_mw(read(reports / f"power_{corner}.rpt"))
    figures["power_fixed_mw"] = power_mw(read(reports / f"power_fixed_{corner}.rpt"))
    figures["derate_pct"] = read_derate(reports, corner)
    return figures


def fit():
    """Run the flow to its placed ports, time the placed cells at ss, then read the padded cells'
    utilisation from the placer"""
    run_flow("3_2_place_iop")
    density = float(flow_setting("PLACE_DENSITY"))
    if not 0 < density <= 1:
        raise FlowError(f"the placement density {density} is not a fraction")
    reports = WORK / "fit"
    reports.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, FLOW_RESULTS=str(WORK / "results" / FLOW), FLOW_LIBS=" ".join(flow_libs("ss")),
               FLOW_DONT_USE=flow_setting("DONT_USE_CELLS"), FLOW_DENSITY=str(density),
               FLOW_PAD=flow_setting("CELL_PAD_IN_SITES_GLOBAL_PLACEMENT"),
               FLOW_SDC=str(ROOT / "flow" / "kradex_ctrl.sdc"), FLOW_SET_RC=flow_setting("SET_RC_TCL"),
               FLOW_REPORT_DIR=str(reports))
    say("timing the placed cells at ss, then sizing the padded cells against the core")
    log = WORK / "fit.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "report_fit.tcl")],
                                env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = read(log)
    if result.returncode != 0 or "fit: timed" not in text or "fit: done" not in text:
        print(text[-3000:], file=sys.stderr)
        raise FlowError(f"the fit run failed, see {log}")
    derate = read_derate(reports, "placed")
    utilisation = place_utilisation(text)
    print(f"place_utilisation_pct = {utilisation:.2f}")
    print(f"place_density_pct = {100 * density:.2f}")
    print(f"place_margin_pct = {100 * density - utilisation:.2f}")
    print(f"derate_pct = {derate:.2f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


def main():
    if not os.environ.get("FLOW_HOME") or shutil.which("openroad") is None:
        say("FAILED: FLOW_HOME or openroad is missing")
        return 1
    if sys.argv[1:] == ["fit"]:
        try:
            fit()
        except FlowError as error:
            say(f"FAILED: {error}")
            return 1
        return 0
    if sys.argv[1:]:
        say("usage: flow.py [fit]")
        return 1
    try:
        cpu = run_flow()
        utilisation = place_utilisation(read(WORK / "logs" / FLOW / "3_3_place_gp.log"))
        if not (WORK / "results" / FLOW / "6_final.gds").is_file():
            raise FlowError("the flow wrote no 6_final.gds")

        route_log = read(WORK / "logs" / FLOW / "5_2_route.log")
        violations = route_violations(route_log)
        route_cpu = route_cpu_s(route_log)
        corners = {corner: report_corner(corner) for corner in CORNERS}
        energy = {corner: energy_pj_per_bit(corners[corner]["power_mw"]) for corner in CORNERS}
        energy_fixed = {corner: energy_pj_per_bit(corners[corner]["power_fixed_mw"]) for corner in CORNERS}
    except FlowError as error:
        say(f"FAILED: {error}")
        return 1

    slow = corners["ss"]
    fast = corners["ff"]
    print(f"place_utilisation_pct = {utilisation:.2f}")
    print(f"route_violations = {violations}")
    print(f"route_cpu_s = {route_cpu:.0f}")
    print(f"setup_slack_ss_ps = {slow['setup_slack_ps']:.2f}")
    print(f"hold_slack_ss_ps = {slow['hold_slack_ps']:.2f}")
    print(f"setup_slack_ff_ps = {fast['setup_slack_ps']:.2f}")
    print(f"hold_slack_ff_ps = {fast['hold_slack_ps']:.2f}")
    print(f"derate_pct = {min(slow['derate_pct'], fast['derate_pct']):.2f}")
    print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"flops = {slow['flops']:.0f}")
    print(f"tie_cells = {slow['tie_cells']:.0f}")
    print(f"power_mw = {fast['power_mw']:.3f}")
    print(f"power_ss_mw = {slow['power_mw']:.3f}")
    print(f"energy_ss_pj_per_bit = {energy['ss']:.4f}")
    print(f"energy_ff_pj_per_bit = {energy['ff']:.4f}")
    print(f"energy_fixed_ss_pj_per_bit = {energy_fixed['ss']:.4f}")
    print(f"energy_fixed_ff_pj_per_bit = {energy_fixed['ff']:.4f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

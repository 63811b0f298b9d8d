"""Parsers of the flow bench"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# Routing

def test_route_takes_last_iteration():
    assert flow.route_violations(case("flow_route.log")) == 0


def test_route_unfinished_fails():
    text = case("flow_route.log").replace("Complete detail routing", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


def test_route_without_counts_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# Corner summary

def test_summary_known_answer():
    figures = flow.summary(case("flow_summary.rpt"))
    assert figures["setup_slack_ps"] == pytest.approx(12.345)
    assert figures["hold_slack_ps"] == pytest.approx(8.25)
    assert figures["core_area_um2"] == pytest.approx(5120.4)
    assert figures["cells"] == 11893


def test_summary_missing_line_fails():
    text = "\n".join(line for line in case("flow_summary.rpt").splitlines()
                     if not line.startswith("hold_slack_ps"))
    with pytest.raises(flow.FlowError):
        flow.summary(text)


def test_summary_garbled_value_fails():
    text = case("flow_summary.rpt").replace("setup_slack_ps 12.345", "setup_slack_ps INF-")
    with pytest.raises(flow.FlowError):
        flow.summary(text)


# Power and annotation

def test_power_in_milliwatts():
    assert flow.power_mw(case("flow_power.rpt")) == pytest.approx(7.229)


def test_power_without_total_fails():
    text = case("flow_power.rpt").replace("Total ", "Totals")
    with pytest.raises(flow.FlowError):
        flow.power_mw(text)


def test_annotation_counts_loaded_drivers():
    assert flow.unannotated(case("flow_annotation.rpt")) == 0
    text = ("Found 2 unannotated drivers.\n reg_wdata[16]\n _24135_/CON\n"
            "Found 1 partially unannotated drivers.\n _1_/Y\n"
            "loads reg_wdata[16] 0\nloads _24135_/CON 3\nloads _1_/Y 1\n")
    assert flow.unannotated(text) == 2
    assert flow.unannotated(text.replace("loads _24135_/CON 3", "loads _24135_/CON 0")) == 1


def test_annotation_without_load_count_fails():
    text = "Found 1 unannotated drivers.\n _24135_/CON\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(flow.FlowError):
        flow.unannotated(text)
    with pytest.raises(flow.FlowError):
        flow.unannotated(text + "loads _24135_/CON many\n")


def test_annotation_count_mismatch_fails():
    text = "Found 2 unannotated drivers.\n _1_/Y\nFound 0 partially unannotated drivers.\nloads _1_/Y 0\n"
    with pytest.raises(flow.FlowError):
        flow.unannotated(text)


def test_annotation_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.unannotated("Found 0 unannotated drivers.\n")


# Derate read back from paths

def test_derate_known_answer():
    late = flow.derate_ratios(case("flow_late_derated.rpt"), case("flow_late_plain.rpt"))
    early = flow.derate_ratios(case("flow_early_derated.rpt"), case("flow_early_plain.rpt"))
    assert late == pytest.approx((1.05, 1.05))
    assert early == pytest.approx((0.95, 0.95))
    assert flow.derate_pct(late, early) == pytest.approx(5.0)


def test_derate_reports_swapped_read_negative():
    late = flow.derate_ratios(case("flow_late_plain.rpt"), case("flow_late_derated.rpt"))
    early = flow.derate_ratios(case("flow_early_derated.rpt"), case("flow_early_plain.rpt"))
    assert flow.derate_pct(late, early) < 0


def test_derate_on_cells_only_reads_zero():
    late = flow.derate_ratios(case("flow_late_cells_only.rpt"), case("flow_late_plain.rpt"))
    assert late[0] == pytest.approx(1.05)
    assert late[1] == pytest.approx(1.0)
    assert flow.derate_pct(late, (0.95, 0.95)) == pytest.approx(0.0)


def test_derate_takes_smallest_in_either_order():
    assert flow.derate_pct((1.06, 1.05), (0.94, 0.93)) == pytest.approx(5.0)
    assert flow.derate_pct((1.05, 1.06), (0.93, 0.94)) == pytest.approx(5.0)
    assert flow.derate_pct((1.07, 1.06), (0.96, 0.93)) == pytest.approx(4.0)


def test_derate_without_common_path_fails():
    plain = case("flow_late_plain.rpt").replace("count_reg", "other_reg").replace("meta_reg", "spare_reg")
    with pytest.raises(flow.FlowError):
        flow.derate_ratios(case("flow_late_derated.rpt"), plain)


def test_path_report_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.load_paths("")
    text = case("flow_late_plain.rpt").replace("data arrival time", "data arrival")
    with pytest.raises(flow.FlowError):
        flow.load_paths(text)


# Reuse of a finished routed run

VERSIONS = "OpenROAD 26Q2\nYosys 0.69"


@pytest.fixture
def inputs(tmp_path):
    root = tmp_path / "project"
    kit = tmp_path / "kit"
    for name, text in (("rtl/kradex_pkg.sv", "package kradex_pkg;\nendpackage\n"),
                       ("rtl/prbs_chk.sv", "module prbs_chk;\nendmodule\n"),
                       ("flow/config.mk", "export CORE_UTILIZATION = 35\n"),
                       ("flow/kradex_ctrl.sdc", "create_clock -period 1000 clk_rx\n"),
                       ("flow/run.sh", "#!/bin/sh\n"),
                       ("flow/fastroute.tcl", "set_routing_layers -signal M2-M5\n"),
                       ("flow/report_corner.tcl", "set_propagated_clock [all_clocks]\n")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    for name in ("Makefile", "scripts/global_route.tcl", "platforms/asap7/config.mk"):
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).write_text(f"{name}\n")
    return root, kit


def finished_run(work, digest):
    for name in flow.ROUTED:
        (work / name).parent.mkdir(parents=True, exist_ok=True)
        (work / name).write_text("routed\n")
    flow.write_stamp(work, digest)


def test_same_inputs_reuse(inputs, tmp_path):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    assert flow.input_digest(root, kit, VERSIONS) == digest
    finished_run(tmp_path / "work", digest)
    assert flow.reusable(tmp_path / "work", digest)


def test_timing_script_is_not_an_input(inputs):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    (root / "flow/report_corner.tcl").write_text("unset_timing_derate\n")
    assert flow.input_digest(root, kit, VERSIONS) == digest


@pytest.mark.parametrize("name", ["project/rtl/prbs_chk.sv", "project/flow/config.mk",
                                  "project/flow/kradex_ctrl.sdc", "project/flow/run.sh",
                                  "project/flow/fastroute.tcl",
                                  "kit/scripts/global_route.tcl", "kit/platforms/asap7/config.mk"])
def test_changed_input_reruns(inputs, tmp_path, name):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    finished_run(tmp_path / "work", digest)
    (tmp_path / name).write_text((tmp_path / name).read_text() + "# changed\n")
    changed = flow.input_digest(root, kit, VERSIONS)
    assert changed != digest
    assert not flow.reusable(tmp_path / "work", changed)


def test_added_file_or_tool_version_reruns(inputs):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    assert flow.input_digest(root, kit, VERSIONS.replace("26Q2", "26Q3")) != digest
    (root / "rtl/spare.sv").write_text("module spare;\nendmodule\n")
    assert flow.input_digest(root, kit, VERSIONS) != digest
    (root / "rtl/spare.sv").unlink()
    (root / "flow/floorplan.tcl").write_text("initialize_floorplan\n")
    assert flow.input_digest(root, kit, VERSIONS) != digest


def test_bytecode_cache_is_not_an_input(inputs):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    (kit / "scripts/__pycache__").mkdir()
    (kit / "scripts/__pycache__/util.cpython-311.pyc").write_bytes(b"\x00")
    assert flow.input_digest(root, kit, VERSIONS) == digest


def test_missing_input_fails(inputs):
    root, kit = inputs
    (root / "flow/kradex_ctrl.sdc").unlink()
    with pytest.raises(flow.FlowError):
        flow.input_digest(root, kit, VERSIONS)


@pytest.mark.parametrize("name", flow.ROUTED)
def test_missing_or_empty_result_reruns(inputs, tmp_path, name):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    work = tmp_path / "work"
    finished_run(work, digest)
    (work / name).write_text("")
    assert not flow.reusable(work, digest)
    (work / name).unlink()
    assert not flow.reusable(work, digest)


def test_unstamped_or_garbled_stamp_reruns(inputs, tmp_path):
    root, kit = inputs
    digest = flow.input_digest(root, kit, VERSIONS)
    work = tmp_path / "work"
    finished_run(work, digest)
    (work / flow.STAMP).write_text(digest[:40] + "\n")
    assert not flow.reusable(work, digest)
    (work / flow.STAMP).unlink()
    assert not flow.reusable(work, digest)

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


def test_route_cpu_known_answer():
    assert flow.route_cpu_s(case("flow_route.log")) == pytest.approx(1962.70)


def test_route_cpu_missing_or_garbled_fails():
    text = case("flow_route.log")
    with pytest.raises(flow.FlowError):
        flow.route_cpu_s(text.replace("CPU time:", "CPU:"))
    with pytest.raises(flow.FlowError):
        flow.route_cpu_s(text.replace("user 1833.67", "user 30:33.67"))


# Placement

def test_place_utilisation_known_answer():
    assert flow.place_utilisation(case("flow_place.log")) == pytest.approx(50.381)
    assert flow.place_utilisation(case("flow_place_overfull.log")) == pytest.approx(100.789)


def test_place_utilisation_missing_or_garbled_fails():
    text = case("flow_place.log")
    with pytest.raises(flow.FlowError):
        flow.place_utilisation(text.replace("GPL-0019", "GPL-0020"))
    with pytest.raises(flow.FlowError):
        flow.place_utilisation(text.replace("50.381 %", "-nan %"))


# Corner summary

def test_summary_known_answer():
    figures = flow.summary(case("flow_summary.rpt"))
    assert figures["setup_slack_ps"] == pytest.approx(12.345)
    assert figures["hold_slack_ps"] == pytest.approx(8.25)
    assert figures["core_area_um2"] == pytest.approx(5120.4)
    assert figures["cells"] == 11893
    assert figures["flops"] == 2518
    assert figures["tie_cells"] == 2527


def test_summary_missing_line_fails():
    text = "\n".join(line for line in case("flow_summary.rpt").splitlines()
                     if not line.startswith("hold_slack_ps"))
    with pytest.raises(flow.FlowError):
        flow.summary(text)


def test_summary_without_cell_counts_fails():
    for key in ("flops", "tie_cells"):
        text = "\n".join(line for line in case("flow_summary.rpt").splitlines()
                         if not line.startswith(key))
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


def test_energy_per_bit_known_answer():
    assert flow.energy_pj_per_bit(5.76) == pytest.approx(0.090)
    assert flow.energy_pj_per_bit(flow.power_mw(case("flow_power.rpt"))) == pytest.approx(7.229 / 64)


def test_energy_without_power_fails():
    for power in (0.0, -1.0, float("nan")):
        with pytest.raises(flow.FlowError):
            flow.energy_pj_per_bit(power)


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


def derate_folder(folder, tag, late_derated="flow_late_derated.rpt"):
    names = {"late_derated": late_derated, "late_plain": "flow_late_plain.rpt",
             "early_derated": "flow_early_derated.rpt", "early_plain": "flow_early_plain.rpt"}
    for kind, name in names.items():
        (folder / f"{kind}_{tag}.rpt").write_text(case(name))
    return folder


def test_read_derate_known_answer(tmp_path):
    assert flow.read_derate(derate_folder(tmp_path, "placed"), "placed") == pytest.approx(5.0)


def test_read_derate_nets_dropped_reads_zero(tmp_path):
    folder = derate_folder(tmp_path, "placed", late_derated="flow_late_cells_only.rpt")
    assert flow.read_derate(folder, "placed") == pytest.approx(0.0)


def test_read_derate_swapped_reads_negative(tmp_path):
    folder = derate_folder(tmp_path, "ss")
    (folder / "early_plain_ss.rpt").write_text(case("flow_early_derated.rpt"))
    (folder / "early_derated_ss.rpt").write_text(case("flow_early_plain.rpt"))
    assert flow.read_derate(folder, "ss") < 0


def test_read_derate_missing_report_fails(tmp_path):
    folder = derate_folder(tmp_path, "placed")
    (folder / "early_plain_placed.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_derate(folder, "placed")
    with pytest.raises(flow.FlowError):
        flow.read_derate(folder, "ss")

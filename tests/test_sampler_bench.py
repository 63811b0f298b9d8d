"""Sampler bench measure tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURES = ROOT / "benches" / "sampler_measure.inc"
VDD = 0.7
WANT = [1, 0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1]
FIGURES = ("resolve_ps", "resolve_rise_ps", "resolve_fall_ps", "resolve_pair_ps", "hold_failures",
           "wrong_decisions", "cclk_ff", "cin_ff", "strobe_edge_ps", "strobe_reach_pct")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def clock_time(edge):
    # Mid-rail crossing of clk rising edge 1 to 13, in ps
    return 240.0 + 250.0 * (edge - 1)


def output_pwl(decisions, delay_of, glitches=()):
    """PWL points of one output that is high for decision 1, switching delay_of(new) ps after clk"""
    points = [(0.0, VDD * decisions[0])]
    for edge in range(2, len(decisions) + 1):
        old, new = decisions[edge - 2], decisions[edge - 1]
        if new != old:
            middle = clock_time(edge) + delay_of(new)
            points += [(middle - 2.5, VDD * old), (middle + 2.5, VDD * new)]
    for start, level in glitches:
        before = [point for point in points if point[0] < start]
        held = before[-1][1] if before else points[0][1]
        points += [(start, held), (start + 2.0, level), (start + 8.0, level), (start + 10.0, held)]
    points.sort()
    points.append((3500.0, points[-1][1]))
    return " ".join(f"{time:.2f}p {value:.4f}" for time, value in points)


def deck_text(decisions=WANT, q_delay=(30.0, 40.0), qb_delay=(35.0, 45.0), q_glitches=(),
              qb_glitches=(), clock=True, with_q=True, supply=VDD):
    """Known waveforms on the nets that the sampler bench measures, delays given as (rise, fall) of q"""
    inverted = [1 - value for value in decisions]
    q = output_pwl(decisions, lambda new: q_delay[0] if new else q_delay[1], q_glitches)
    qb = output_pwl(inverted, lambda new: qb_delay[1] if new else qb_delay[0], qb_glitches)
    clk = "pulse(0 0.7 235p 10p 10p 115p 250p)" if clock else "0"
    lines = ["* sampler measure test",
             f"Vdd vdd 0 {supply}",
             f"Vclk clksrc 0 {clk}",
             "Vmclk clksrc clk 0",
             "Cclk clk 0 3f",
             "Vin pad 0 pwl(0 0.37 1797.5p 0.37 1827.5p 0.7)",
             "Vmin pad inp 0",
             "Cin inp 0 4f",
             f"Vqb qb 0 pwl({qb})"]
    if with_q:
        lines.append(f"Vq q 0 pwl({q})")
    lines += [".tran 0.5p 3500p", ".control", "set num_threads=1", "run",
              f".include {MEASURES}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(tmp_path, **options):
    deck = tmp_path / "sampler_test.sp"
    deck.write_text(deck_text(**options))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_known_delays(tmp_path):
    figures = measure(tmp_path)
    assert figures["resolve_rise_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["resolve_fall_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["resolve_pair_ps"] == pytest.approx(45.0, abs=0.5)
    assert figures["resolve_ps"] == pytest.approx(45.0, abs=0.5)
    assert figures["hold_failures"] == 0
    assert figures["wrong_decisions"] == 0


def test_strobe_and_charge_known_answer(tmp_path):
    figures = measure(tmp_path)
    assert figures["strobe_edge_ps"] == pytest.approx(6.0, abs=0.3)
    assert figures["strobe_reach_pct"] == pytest.approx(100.0, abs=0.5)
    assert figures["cclk_ff"] == pytest.approx(3.0, rel=0.02)
    assert figures["cin_ff"] == pytest.approx(4.0, rel=0.02)


def test_swapped_edges_swap_the_figures(tmp_path):
    figures = measure(tmp_path, q_delay=(40.0, 20.0), qb_delay=(25.0, 35.0))
    assert figures["resolve_rise_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["resolve_fall_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["resolve_ps"] == pytest.approx(40.0, abs=0.5)


def test_late_complement_sets_the_pair(tmp_path):
    figures = measure(tmp_path, q_delay=(20.0, 20.0), qb_delay=(20.0, 60.0))
    assert figures["resolve_pair_ps"] == pytest.approx(60.0, abs=0.5)
    assert figures["resolve_ps"] == pytest.approx(60.0, abs=0.5)


def test_inverted_decisions_are_counted(tmp_path):
    figures = measure(tmp_path, decisions=[1 - value for value in WANT])
    assert figures["wrong_decisions"] == 12
    assert "resolve_ps" not in figures


def test_one_wrong_decision_is_counted(tmp_path):
    decisions = list(WANT)
    decisions[10] = 1
    figures = measure(tmp_path, decisions=decisions)
    assert figures["wrong_decisions"] == 1
    assert "resolve_ps" not in figures


def test_decision_later_than_the_read_is_wrong(tmp_path):
    figures = measure(tmp_path, q_delay=(160.0, 40.0), qb_delay=(35.0, 45.0))
    assert figures["wrong_decisions"] == 4
    assert "resolve_ps" not in figures


@pytest.mark.parametrize("net, edge, level, count", [
    ("q", 8, 0.45, 1), ("q", 8, 0.60, 0), ("qb", 8, 0.25, 1), ("qb", 11, 0.45, 1), ("q", 12, 0.10, 0)])
def test_hold_glitch_past_a_quarter_of_vdd(tmp_path, net, edge, level, count):
    glitch = [(clock_time(edge) + 20.0, level)]
    options = {"q_glitches": glitch} if net == "q" else {"qb_glitches": glitch}
    figures = measure(tmp_path, **options)
    assert figures["hold_failures"] == count


def test_glitch_on_a_changed_decision_is_not_a_hold_failure(tmp_path):
    figures = measure(tmp_path, q_glitches=[(clock_time(5) + 100.0, 0.45)])
    assert figures["hold_failures"] == 0


def test_missing_clock_prints_no_figures(tmp_path):
    assert measure(tmp_path, clock=False) == {}


def test_missing_output_prints_no_figures(tmp_path):
    assert measure(tmp_path, with_q=False) == {}


def test_missing_supply_prints_no_figures(tmp_path):
    assert measure(tmp_path, supply=0) == {}

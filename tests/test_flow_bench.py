"""Tests of the flow figures read from the per-corner timing logs and the router's reports."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

SLOW = CASES / "flow_sta_slow.log"
FAST = CASES / "flow_sta_fast.log"
DRC = CASES / "flow_route_drc.rpt"
METRICS = CASES / "flow_route_metrics.json"


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text, f"{old!r} not in {source}"
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


def run_main(capsys, argv):
    status = flow_figures.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# one corner

def test_corner_figures_exact():
    figures = flow_figures.read_corner(SLOW, "slow")
    assert figures["setup_slack_ns"] == 38.9363
    assert figures["hold_slack_ns"] == 0.4821
    assert figures["timing_problems"] == 0


def test_negative_slack_keeps_its_sign(tmp_path):
    path = edited(tmp_path, FAST, "worst slack min 0.1711", "worst slack min -0.0230")
    assert flow_figures.read_corner(path, "fast")["hold_slack_ns"] == -0.0230


def test_report_lines_above_figures_are_ignored():
    # the slack of the path report above must not replace the figure
    assert flow_figures.read_corner(FAST, "fast")["setup_slack_ns"] == 39.4399


@pytest.mark.parametrize("old, new", [
    ("worst slack max 38.9363", "worst slack max 38.9.363"),
    ("worst slack max 38.9363", "worst slack max nan"),
    ("worst slack max 38.9363", "worst slack max INF"),
    ("worst slack max 38.9363", "worst slack max 1e+30"),
    ("worst slack max 38.9363", "worst slack max"),
    ("worst slack max 38.9363", "worst slack max 38.9363 ns"),
    ("worst slack max 38.9363", "worst slack max = 38.9363"),
    ("worst slack min 0.4821\n", ""),
    ("corner = slow\n", ""),
    ("corner = slow", "corner = slow fast"),
    ("timing_problems = 0", "timing_problems = 2"),
    ("timing_problems = 0", "timing_problems = zero"),
    ("electrical_violations = 0\n", ""),
    ("electrical_violations = 0", "electrical_violations = -1"),
    ("electrical_violations = 0", "electrical_violations = 2.0"),
    ("electrical_violations = 0", "electrical_violations = two"),
    ("electrical_violations = 0", "electrical_violations = "),
    ("electrical_violations = 0", "electrical_violations = 0\nelectrical_violations = 0"),
    ("worst slack min 0.4821", "worst slack min 0.4821\nworst slack min 0.9000"),
])
def test_garbled_corner_fails(tmp_path, old, new):
    path = edited(tmp_path, SLOW, old, new)
    with pytest.raises(FigureError):
        flow_figures.read_corner(path, "slow")


def test_corner_label_must_match():
    with pytest.raises(FigureError):
        flow_figures.read_corner(FAST, "slow")


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(FigureError):
        flow_figures.read_corner(tmp_path / "sta_slow.log", "slow")
    empty = tmp_path / "empty.log"
    empty.write_text("")
    with pytest.raises(FigureError):
        flow_figures.read_corner(empty, "slow")


# worst of both corners

def test_worst_picks_each_figure_from_its_own_corner():
    for order in ((("slow", SLOW), ("fast", FAST)), (("fast", FAST), ("slow", SLOW))):
        worst, _ = flow_figures.worst_figures(dict(order), DRC, METRICS)
        assert worst["setup_slack_ns"] == 38.9363
        assert worst["hold_slack_ns"] == 0.1711


def test_worst_follows_swapped_values(tmp_path):
    slow = edited(tmp_path, SLOW, "worst slack min 0.4821", "worst slack min 0.0500")
    fast = edited(tmp_path, FAST, "worst slack max 39.4399", "worst slack max 12.5000")
    for order in ((("slow", slow), ("fast", fast)), (("fast", fast), ("slow", slow))):
        worst, _ = flow_figures.worst_figures(dict(order), DRC, METRICS)
        assert worst["setup_slack_ns"] == 12.5
        assert worst["hold_slack_ns"] == 0.05


def test_one_corner_alone_fails():
    with pytest.raises(FigureError):
        flow_figures.worst_figures({"slow": SLOW}, DRC, METRICS)


# slew, capacitance and fanout violations

def test_electrical_violations_read_exactly(tmp_path):
    assert flow_figures.read_corner(SLOW, "slow")["electrical_violations"] == 0
    path = edited(tmp_path, FAST, "electrical_violations = 0", "electrical_violations = 17")
    assert flow_figures.read_corner(path, "fast")["electrical_violations"] == 17


@pytest.mark.parametrize("slow_count, fast_count", [(3, 1), (1, 3)])
def test_worst_electrical_count_is_the_larger(tmp_path, slow_count, fast_count):
    slow = edited(tmp_path, SLOW, "electrical_violations = 0", f"electrical_violations = {slow_count}")
    fast = edited(tmp_path, FAST, "electrical_violations = 0", f"electrical_violations = {fast_count}")
    for order in ((("slow", slow), ("fast", fast)), (("fast", fast), ("slow", slow))):
        worst, corners = flow_figures.worst_figures(dict(order), DRC, METRICS)
        assert worst["electrical_violations"] == 3
        assert corners["slow"]["electrical_violations"] == slow_count
        assert corners["fast"]["electrical_violations"] == fast_count


# routing violations

def test_route_violations_counted():
    assert flow_figures.count_route_violations(DRC, METRICS) == 2


def test_clean_route(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = edited(tmp_path, METRICS, '"detailedroute__route__drc_errors": 2',
                     '"detailedroute__route__drc_errors": 0')
    assert flow_figures.count_route_violations(report, metrics) == 0


@pytest.mark.parametrize("old, new", [
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1'),
    ('"detailedroute__route__drc_errors": 2,', ""),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "2"'),
    ('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": -2'),
    ("}", ""),
])
def test_garbled_route_metrics_fail(tmp_path, old, new):
    metrics = edited(tmp_path, METRICS, old, new)
    with pytest.raises(FigureError):
        flow_figures.count_route_violations(DRC, metrics)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FigureError):
        flow_figures.count_route_violations(tmp_path / "5_route_drc.rpt", METRICS)
    with pytest.raises(FigureError):
        flow_figures.count_route_violations(DRC, tmp_path / "5_2_route.json")


# command line

def test_main_prints_the_four_figures(capsys):
    status, out, _ = run_main(capsys, ["--sta", f"fast={FAST}", "--sta", f"slow={SLOW}",
                                       "--drc", DRC, "--metrics", METRICS])
    assert status == 0
    assert out.splitlines() == ["setup_slack_ns = 38.9363", "hold_slack_ns = 0.1711",
                                "route_violations = 2", "electrical_violations = 0"]


def test_main_prints_the_worst_electrical_count(capsys, tmp_path):
    fast = edited(tmp_path, FAST, "electrical_violations = 0", "electrical_violations = 4")
    status, out, err = run_main(capsys, ["--sta", f"slow={SLOW}", "--sta", f"fast={fast}",
                                         "--drc", DRC, "--metrics", METRICS])
    assert status == 0
    assert "electrical_violations = 4" in out.splitlines()
    assert "fast setup 39.4399 ns, hold 0.1711 ns, 4 slew" in err


def test_main_fails_on_a_garbled_electrical_count(capsys, tmp_path):
    slow = edited(tmp_path, SLOW, "electrical_violations = 0", "electrical_violations = 1e3")
    status, out, err = run_main(capsys, ["--sta", f"slow={slow}", "--sta", f"fast={FAST}",
                                         "--drc", DRC, "--metrics", METRICS])
    assert status == 1
    assert out == ""
    assert "electrical_violations" in err


def test_main_fails_without_a_corner(capsys, tmp_path):
    status, out, err = run_main(capsys, ["--sta", f"slow={SLOW}", "--sta",
                                         f"fast={tmp_path / 'sta_fast.log'}",
                                         "--drc", DRC, "--metrics", METRICS])
    assert status == 1
    assert out == ""
    assert "sta_fast.log" in err


def test_main_fails_on_a_repeated_corner(capsys):
    status, out, _ = run_main(capsys, ["--sta", f"slow={SLOW}", "--sta", f"slow={FAST}",
                                       "--drc", DRC, "--metrics", METRICS])
    assert status == 1
    assert out == ""


def test_main_refuses_another_corner(capsys):
    status, out, _ = run_main(capsys, ["--sta", f"slow={SLOW}", "--sta", f"fast={FAST}",
                                       "--sta", f"typical={FAST}", "--drc", DRC, "--metrics", METRICS])
    assert status == 1
    assert out == ""


# the bench itself

def test_bench_fails_without_the_flow(tmp_path):
    for part in ("flow", "tb"):
        shutil.copytree(ROOT / part, tmp_path / part)
    (tmp_path / "scripts").mkdir()
    shutil.copy(ROOT / "scripts" / "flow_bench.sh", tmp_path / "scripts")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run(["bash", "scripts/flow_bench.sh"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no OpenROAD flow" in result.stderr

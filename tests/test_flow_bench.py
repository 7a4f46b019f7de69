import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

# loaded under its own name, so that the flow/ folder never shadows it
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return (CASES / name).read_text()


# routing violations

def test_clean_route_has_no_violations():
    assert bench.route_violations(case("route_clean.json"), case("route_clean.rpt")) == 0


def test_violations_are_counted():
    assert bench.route_violations(case("route_three.json"), case("route_three.rpt")) == 3


def test_report_against_metrics_disagreement_fails():
    with pytest.raises(bench.FlowError, match="lists 3 violations"):
        bench.route_violations(case("route_clean.json"), case("route_three.rpt"))
    with pytest.raises(bench.FlowError, match="lists 0 violations"):
        bench.route_violations(case("route_three.json"), case("route_clean.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(bench.FlowError, match="garbled"):
        bench.route_violations(case("route_three.json"), case("route_garbled.rpt"))


def test_metrics_without_count_fail():
    with pytest.raises(bench.FlowError, match="no count"):
        bench.route_violations(case("route_no_count.json"), case("route_clean.rpt"))


def test_garbled_metrics_fail():
    with pytest.raises(bench.FlowError, match="not JSON"):
        bench.route_violations(case("route_garbled.json"), case("route_clean.rpt"))
    with pytest.raises(bench.FlowError, match="not JSON"):
        bench.route_violations("", case("route_clean.rpt"))


# slack

def test_slacks_are_read():
    assert bench.corner_slacks(case("slack_slow_worse_slow.log")) == (98.9813, 0.3759)


def test_worst_is_the_slow_corner():
    slacks = {"slow": bench.corner_slacks(case("slack_slow_worse_slow.log")),
              "fast": bench.corner_slacks(case("slack_slow_worse_fast.log"))}
    assert bench.worst(slacks) == (98.9813, 0.3759)


def test_worst_is_the_fast_corner():
    slacks = {"slow": bench.corner_slacks(case("slack_fast_worse_slow.log")),
              "fast": bench.corner_slacks(case("slack_fast_worse_fast.log"))}
    assert bench.worst(slacks) == (99.1205, 0.1296)


def test_missing_corner_fails():
    with pytest.raises(bench.FlowError, match="fast corner"):
        bench.worst({"slow": (98.9813, 0.3759)})


@pytest.mark.parametrize("name, message", [
    ("slack_no_hold.log", "no worst min slack"),
    ("slack_garbled.log", "not a number"),
    ("slack_unconstrained.log", "no path is constrained"),
    ("slack_twice.log", "two worst max slacks"),
])
def test_bad_slack_report_fails(name, message):
    with pytest.raises(bench.FlowError, match=message):
        bench.corner_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(bench.FlowError):
        bench.corner_slacks("")


def test_huge_slack_fails():
    with pytest.raises(bench.FlowError, match="no path is constrained"):
        bench.corner_slacks("worst slack max 1e+30\nworst slack min 0.2\n")


# corner libraries

def test_corner_libraries_are_read():
    libraries = bench.corner_libraries(case("route_stage.log"))
    assert libraries["slow"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert libraries["fast"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_flow_without_corners_fails():
    with pytest.raises(bench.FlowError, match="slow, fast"):
        bench.corner_libraries(case("route_stage_typical.log"))


# whole bench on stored reports

def stage(work, slack_cases):
    base = ("ihp-sg13g2", "clk_ready", "base")
    folders = {name: work.joinpath(name, *base) for name in ("logs", "reports", "results")}
    for folder in folders.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "route_clean.json", folders["logs"] / "5_2_route.json")
    shutil.copy(CASES / "route_stage.log", folders["logs"] / "5_2_route.log")
    shutil.copy(CASES / "route_clean.rpt", folders["reports"] / "5_route_drc.rpt")
    (folders["results"] / "5_route.odb").write_bytes(b"")

    def fake_run(step, command, log, env=None):
        if command[0] == "openroad":
            corner = "slow" if "slow" in env["FLOW_LIB"] else "fast"
            shutil.copy(CASES / slack_cases[corner], log)

    return folders, fake_run


def test_bench_prints_figures(tmp_path, monkeypatch, capsys):
    _, fake_run = stage(tmp_path / "flow", {"slow": "slack_fast_worse_slow.log",
                                            "fast": "slack_fast_worse_fast.log"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "check_tools", lambda: tmp_path)
    monkeypatch.setattr(bench, "run", fake_run)
    bench.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 0", "setup_slack_ns = 99.1205", "hold_slack_ns = 0.1296"]


@pytest.mark.parametrize("missing", ["logs/5_2_route.json", "reports/5_route_drc.rpt",
                                     "logs/5_2_route.log", "results/5_route.odb"])
def test_bench_with_missing_report_fails(tmp_path, monkeypatch, missing):
    folders, fake_run = stage(tmp_path / "flow", {"slow": "slack_slow_worse_slow.log",
                                                  "fast": "slack_slow_worse_fast.log"})
    kind, name = missing.split("/")
    (folders[kind] / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "check_tools", lambda: tmp_path)
    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.FlowError, match="missing"):
        bench.main()


def test_bench_with_garbled_slack_fails(tmp_path, monkeypatch, capsys):
    _, fake_run = stage(tmp_path / "flow", {"slow": "slack_slow_worse_slow.log",
                                            "fast": "slack_garbled.log"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "check_tools", lambda: tmp_path)
    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(bench.FlowError, match="not a number"):
        bench.main()
    assert "slack_ns" not in capsys.readouterr().out

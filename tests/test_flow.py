# Flow report tests

import importlib.util
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = ROOT / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", RUN)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def violations(log_name, drc_name):
    return flow.parse_violations(case(log_name), case(drc_name))


def fake_work(tmp_path, slow="flow_timing_slow.rpt", fast="flow_timing_fast.rpt",
              route="flow_route_clean.log", drc="flow_route_clean_drc.rpt"):
    paths = flow.flow_paths(tmp_path)
    for folder in paths.values():
        folder.mkdir(parents=True, exist_ok=True)
    copies = {
        paths["timing"] / "slow.rpt": slow,
        paths["timing"] / "fast.rpt": fast,
        paths["logs"] / "5_2_route.log": route,
        paths["reports"] / "5_route_drc.rpt": drc,
    }
    for target, name in copies.items():
        if name is not None:
            shutil.copyfile(CASES / name, target)
    return paths


def config_values(name):
    """Words of one variable of the flow's config.mk, continuation lines joined."""
    text = (ROOT / "flow" / "config.mk").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["export", name, "="]:
            return words[3:]
    raise AssertionError(f"config.mk sets no {name}")


# Design

def test_design_matches_config():
    assert config_values("DESIGN_NAME") == [flow.DESIGN]


def test_checked_rtl_is_what_the_flow_reads():
    listed = [word.replace("$(PROJECT_ROOT)", str(ROOT)) for word in config_values("VERILOG_FILES")]
    assert sorted(listed) == sorted(str(path) for path in flow.RTL_FILES)
    assert all(path.is_file() for path in flow.RTL_FILES)


# Known answers

def test_slow_corner_report():
    assert flow.parse_timing(case("flow_timing_slow.rpt")) == {"setup": 8.833, "hold": 1.004}
    assert flow.corner_slack(case("flow_timing_slow.rpt")) == 1.004


def test_fast_corner_report():
    assert flow.parse_timing(case("flow_timing_fast.rpt")) == {"setup": 9.720, "hold": 0.159}
    assert flow.corner_slack(case("flow_timing_fast.rpt")) == 0.159


def test_clean_route():
    assert violations("flow_route_clean.log", "flow_route_clean_drc.rpt") == 0


def test_route_with_violations():
    assert violations("flow_route_violations.log", "flow_route_violations_drc.rpt") == 3


# Worst of unequal values

def test_setup_worse_than_hold():
    # the violated setup path is listed after a met one
    assert flow.parse_timing(case("flow_timing_setup_worst.rpt")) == {"setup": -0.087, "hold": 0.310}
    assert flow.corner_slack(case("flow_timing_setup_worst.rpt")) == -0.087


def test_hold_worse_than_setup():
    # the worse hold path is listed first
    assert flow.parse_timing(case("flow_timing_hold_worst.rpt")) == {"setup": 3.500, "hold": 0.061}
    assert flow.corner_slack(case("flow_timing_hold_worst.rpt")) == 0.061


def test_last_count_wins():
    # counts fall from 3 to 0 in the clean log and rise from 1 to 3 in the other
    assert violations("flow_route_clean.log", "flow_route_clean_drc.rpt") == 0
    assert violations("flow_route_violations.log", "flow_route_violations_drc.rpt") == 3


# Broken reports

@pytest.mark.parametrize("name", [
    "flow_timing_truncated.rpt",
    "flow_timing_garbled.rpt",
    "flow_timing_lost_slack.rpt",
    "flow_timing_no_paths.rpt",
    "flow_timing_mismatch.rpt",
    "flow_timing_unconstrained.rpt",
    "flow_timing_marked_wrong.rpt",
])
def test_bad_timing_report(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slack(case(name))


def test_empty_timing_report():
    with pytest.raises(flow.FlowError):
        flow.corner_slack("")


def test_timing_report_cut_after_worst():
    text = case("flow_timing_fast.rpt")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text[:text.index("==== end")])


def test_non_finite_slack():
    text = case("flow_timing_fast.rpt").replace("0.159   slack (MET)", "nan   slack (MET)")
    with pytest.raises(flow.FlowError):
        flow.corner_slack(text)


@pytest.mark.parametrize("log_name, drc_name", [
    ("flow_route_truncated.log", "flow_route_clean_drc.rpt"),
    ("flow_route_garbled.log", "flow_route_clean_drc.rpt"),
    ("flow_route_clean.log", "flow_route_violations_drc.rpt"),
    ("flow_route_violations.log", "flow_route_clean_drc.rpt"),
])
def test_bad_route_report(log_name, drc_name):
    with pytest.raises(flow.FlowError):
        violations(log_name, drc_name)


def test_route_log_without_count():
    with pytest.raises(flow.FlowError):
        flow.parse_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# Work folder

def test_collect_fresh_reports(tmp_path):
    since = time.time() - 10
    fake_work(tmp_path)
    assert flow.collect(tmp_path, since) == {"slack_slow_ns": 1.004, "slack_fast_ns": 0.159, "violations": 0}


@pytest.mark.parametrize("missing", ["slow", "fast", "route", "drc"])
def test_collect_missing_report(tmp_path, missing):
    since = time.time() - 10
    fake_work(tmp_path, **{missing: None})
    with pytest.raises(flow.FlowError):
        flow.collect(tmp_path, since)


def test_collect_stale_report(tmp_path):
    paths = fake_work(tmp_path)
    old = time.time() - 3600
    os.utime(paths["timing"] / "fast.rpt", (old, old))
    with pytest.raises(flow.FlowError):
        flow.collect(tmp_path, time.time() - 10)


def test_collect_empty_report(tmp_path):
    paths = fake_work(tmp_path)
    (paths["timing"] / "slow.rpt").write_text("")
    with pytest.raises(flow.FlowError):
        flow.collect(tmp_path, time.time() - 10)


def test_missing_tool_prints_no_figure(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "work"))
    result = subprocess.run([sys.executable, str(RUN)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr, file=sys.stderr)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert not (tmp_path / "work").exists()


def test_missing_rtl_stops_the_run(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(flow.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(flow, "RTL_FILES", flow.RTL_FILES + (tmp_path / "rtl" / "absent.sv",))
    with pytest.raises(flow.FlowError, match="absent.sv"):
        flow.check_tools()

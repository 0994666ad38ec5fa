# ------------------------------------------------------------------------------
# test_flow.py   flow report parsing and the flow bench's verdicts
# ------------------------------------------------------------------------------

import os
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from isstune import flowreport as fr
from isstune.flowreport import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ---- DRC report ----
def test_drc_count_read_exactly():
    assert fr.drc_violations(case("flow_drc_three.txt")) == 3


def test_drc_empty_report_is_clean():
    assert fr.drc_violations("") == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.txt", "flow_drc_truncated.txt"])
def test_drc_bad_report_raises(name):
    with pytest.raises(FlowReportError):
        fr.drc_violations(case(name))


# ---- Route log ----
def test_route_summary_takes_last_counts():
    assert fr.route_summary(case("flow_route.txt")) == (3, 1)


@pytest.mark.parametrize("name", ["flow_route_no_antenna.txt", "flow_route_garbled.txt"])
def test_route_bad_log_raises(name):
    with pytest.raises(FlowReportError):
        fr.route_summary(case(name))


def test_route_empty_log_raises():
    with pytest.raises(FlowReportError):
        fr.route_summary("")


# ---- Worst slack ----
def test_slack_read_exactly_and_negative_kept():
    text = case("flow_sta_fast.txt")
    assert fr.worst_slack(text, "max") == 6.5155
    assert fr.worst_slack(text, "min") == -0.0213


@pytest.mark.parametrize("check", ["max", "min"])
def test_slack_worst_in_both_orders(check):
    lines = [f"worst slack {check} 0.2668", f"worst slack {check} -0.1431"]
    assert fr.worst_slack("\n".join(lines), check) == -0.1431
    assert fr.worst_slack("\n".join(reversed(lines)), check) == -0.1431


def test_slack_checks_kept_apart():
    text = "worst slack max 0.5000\nworst slack min 0.0500\n"
    assert fr.worst_slack(text, "max") == 0.5
    assert fr.worst_slack(text, "min") == 0.05


@pytest.mark.parametrize("name", ["flow_sta_garbled.txt", "flow_sta_unconstrained.txt"])
def test_slack_bad_log_raises(name):
    with pytest.raises(FlowReportError):
        fr.worst_slack(case(name), "min")


def test_slack_missing_section_raises():
    with pytest.raises(FlowReportError):
        fr.worst_slack(case("flow_sta_no_hold.txt"), "min")


def test_slack_unknown_check_raises():
    with pytest.raises(ValueError):
        fr.worst_slack(case("flow_sta_fast.txt"), "setup")


# ---- Final SDC and flow variables ----
def test_derates_read():
    assert fr.derates(case("flow_sdc_final.txt")) == {"early": 0.95, "late": 1.05}


def test_derates_missing_late_raises():
    with pytest.raises(FlowReportError):
        fr.derates(case("flow_sdc_no_late.txt"))


def test_make_variables_read():
    values = fr.make_variables(case("flow_make_print.txt"), ["CORNERS", "RESULTS_DIR"])
    assert values == {"CORNERS": "slow fast", "RESULTS_DIR": "/tmp/work/results/sky130hd/bandsel/base"}


@pytest.mark.parametrize("name", ["FAST_LIB_FILES", "LOG_DIR"])
def test_make_variables_empty_or_missing_raises(name):
    with pytest.raises(FlowReportError):
        fr.make_variables(case("flow_make_print.txt"), ["CORNERS", name])


def test_sta_script_loads_one_corner():
    script = fr.sta_script(["/lib/slow.lib"], Path("/r/6_final.odb"), Path("/r/6_final.spef"), Path("/r/6_final.sdc"))
    assert script.count("read_liberty") == 1
    assert "read_spef {/r/6_final.spef}" in script
    assert "report_worst_slack -max" in script and "report_worst_slack -min" in script


# ---- Bench on a stand-in flow ----
def run_bench(tmp_path, **fake):
    """benches/flow.py on a copy of flow/config.mk, with the stand-in Makefile and openroad."""
    project = tmp_path / "project"
    (project / "flow").mkdir(parents=True)
    shutil.copy(ROOT / "flow" / "config.mk", project / "flow" / "config.mk")
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    shutil.copy(CASES / "flow_fake.mk", flow_home / "Makefile")
    tools = tmp_path / "bin"
    tools.mkdir()
    shutil.copy(CASES / "flow_fake_openroad", tools / "openroad")
    (tools / "openroad").chmod(stat.S_IRWXU)
    signoff_dir = tmp_path / "run"
    signoff_dir.mkdir()
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(signoff_dir),
               PATH=f"{tools}{os.pathsep}{os.environ['PATH']}", FAKE_CASES=str(CASES), **fake)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=project, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    pairs = (line.split(" = ") for line in stdout.splitlines())
    return {name: float(value) for name, value in pairs}


def test_bench_prints_each_corner_in_place(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "violations": 4,
        "setup_slow_ns": 3.1082,
        "hold_slow_ns": 0.2668,
        "setup_fast_ns": 6.3954,
        "hold_fast_ns": -0.1431,
    }


def test_bench_fails_when_make_fails(tmp_path):
    result = run_bench(tmp_path, FAKE_STATUS="2")
    assert result.returncode != 0
    assert "make exited with 2" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_missing_report(tmp_path):
    result = run_bench(tmp_path, FAKE_ROUTE_LOG="")
    assert result.returncode != 0
    assert "5_2_route.log" in result.stderr
    assert result.stdout == ""


def test_bench_fails_on_missing_section(tmp_path):
    result = run_bench(tmp_path, FAKE_ROUTE_LOG="flow_route_no_antenna.txt")
    assert result.returncode != 0
    assert "antenna" in result.stderr
    assert result.stdout == ""

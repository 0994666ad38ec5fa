# ------------------------------------------------------------------------------
# flow.py   band-select logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from isstune import flowreport  # noqa: E402
from isstune.flowreport import FlowReportError  # noqa: E402

CONFIG = Path("flow/config.mk")
DERATE_EARLY, DERATE_LATE = 0.95, 1.05
STA_MINUTES = 5


class BenchError(RuntimeError):
    pass


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def read(path):
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    return path.read_text(errors="replace")


def tail(path, lines=30):
    if not path.is_file():
        return ""
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def flow_variables(make, work, env, names):
    printed = subprocess.run(make + [f"print-{name}" for name in names], cwd=work, env=env,
                             capture_output=True, text=True)
    if printed.returncode:
        raise BenchError(f"make print-{names[0]} exited with {printed.returncode}: {printed.stderr.strip()}")
    return flowreport.make_variables(printed.stdout, names)


def main():
    root = Path.cwd()
    config = root / CONFIG
    if not config.is_file():
        raise BenchError(f"no {CONFIG} under {root}: start the bench from the project's root")
    flow_home = Path(need_env("FLOW_HOME"))
    work = Path(need_env("SIGNOFF_DIR")).resolve() / "orfs"
    cores = subprocess.run(["nproc"], capture_output=True, text=True, check=True).stdout.strip()

    # ---- Environment ----
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, WORK_HOME=str(work), NUM_CORES=cores, TMPDIR="/tmp")
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}"]

    # ---- Stock flow ----
    # The flow runs in its work folder because it leaves scratch files in its current folder.
    make_log = work / "make.log"
    start = time.monotonic()
    with open(make_log, "w") as out:
        status = subprocess.run(make, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60
    if status:
        log(tail(make_log))
        raise BenchError(f"make exited with {status} after {minutes:.1f} min; log in {make_log}")
    log(f"flow: {minutes:.1f} min on {cores} cores")

    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    where = flow_variables(make, work, env, names)
    corners = where["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise BenchError(f"the flow's CORNERS are {corners}, not slow and fast")
    libraries = flow_variables(make, work, env, [f"{corner.upper()}_LIB_FILES" for corner in corners])
    results, reports, logs = (Path(where[name]) for name in names[1:])

    # ---- Routing and antennas ----
    drc = flowreport.drc_violations(read(reports / "5_route_drc.rpt"))
    route_drc, antenna = flowreport.route_summary(read(logs / "5_2_route.log"))
    if drc != route_drc:
        raise BenchError(f"the DRC report holds {drc} markers but the route log ends on {route_drc}")
    figures = {"violations": drc + antenna}

    # ---- Timing, one corner at a time ----
    sdc = results / "6_final.sdc"
    derate = flowreport.derates(read(sdc))
    if (derate["early"], derate["late"]) != (DERATE_EARLY, DERATE_LATE):
        raise BenchError(f"the final SDC's derates are {derate}, not {DERATE_EARLY} and {DERATE_LATE}")
    for corner in corners:
        libs = libraries[f"{corner.upper()}_LIB_FILES"].split()
        script = work / f"sta_{corner}.tcl"
        script.write_text(flowreport.sta_script(libs, results / "6_final.odb", results / "6_final.spef", sdc))
        sta_log = work / f"sta_{corner}.log"
        with open(sta_log, "w") as out:
            status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], cwd=work,
                                    env=env, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=STA_MINUTES * 60).returncode
        if status:
            log(tail(sta_log))
            raise BenchError(f"openroad exited with {status} timing the {corner} corner; log in {sta_log}")
        text = read(sta_log)
        figures[f"setup_{corner}_ns"] = flowreport.worst_slack(text, "max")
        figures[f"hold_{corner}_ns"] = flowreport.worst_slack(text, "min")

    # ---- Figures ----
    print(f"violations = {figures['violations']}")
    for name in ("setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FlowReportError, OSError, subprocess.SubprocessError) as error:
        log(f"flow: {error}")
        sys.exit(1)

"""clk_ready through the kit's stock OpenROAD flow, timed at its slow and fast corners."""
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "clk_ready"
CORNERS = ("slow", "fast")
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(RuntimeError):
    pass


# report parsers

def route_violations(metrics_text, report_text):
    """Violations left by the detailed router, from its metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    count = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics hold no count under {ROUTE_METRIC}")

    lines = [line for line in report_text.splitlines() if line.strip()]
    kinds = sum(1 for line in lines if line.startswith("violation type: "))
    boxes = sum(1 for line in lines if re.match(r"^\s+bbox = \(.*\) - \(.*\) on Layer \S+", line))
    if lines and (kinds == 0 or not lines[0].startswith("violation type: ") or boxes != kinds):
        raise FlowError("the DRC report is garbled")
    if kinds != count:
        raise FlowError(f"the DRC report lists {kinds} violations, the route metrics {count}")
    return count


def corner_slacks(text):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.M):
        if kind in slacks:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(number) or abs(number) >= 1e29:
            raise FlowError(f"worst {kind} slack is {value}, so no path is constrained")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"no worst {kind} slack in the report")
    return slacks["max"], slacks["min"]


def worst(slacks):
    """Worst setup and worst hold over corners, from {corner: (setup, hold)}."""
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FlowError(f"no timing at the {', '.join(missing)} corner")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def corner_libraries(log_text):
    """Liberty files the flow read for each corner, from a stage log."""
    libraries = {}
    for corner, path in re.findall(r"^read_liberty -corner (\S+) (\S+)\s*$", log_text, re.M):
        libraries.setdefault(corner, []).append(path)
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowError(f"the flow read no Liberty for the {', '.join(missing)} corner")
    return libraries


# tools and steps

def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(step, command, log, env=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise FlowError(f"{step} failed (exit {result.returncode}), see {log}\n{tail}")


def check_tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    missing = [tool for tool in ("bash", "make", "openroad") if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    return Path(flow_home)


def main():
    flow_home = check_tools()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    run("the flow", ["bash", str(ROOT / "flow" / "run.sh"), str(work)], work / "run.log")

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
    libraries = corner_libraries(read(logs / "5_2_route.log"))

    routed = results / "5_route.odb"
    if not routed.is_file():
        raise FlowError(f"{routed} is missing")
    slacks = {}
    for corner in CORNERS:
        if len(libraries[corner]) != 1:
            raise FlowError(f"the {corner} corner has {len(libraries[corner])} Liberty files, one is expected")
        env = dict(os.environ,
                   FLOW_ODB=str(routed),
                   FLOW_LIB=libraries[corner][0],
                   FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
                   FLOW_RCX=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
                   FLOW_SPEF=str(work / f"{corner}.spef"))
        log = work / f"slack_{corner}.log"
        command = ["openroad", "-no_init", "-exit", "-threads", "2", str(ROOT / "flow" / "slack.tcl")]
        run(f"timing at the {corner} corner", command, log, env)
        slacks[corner] = corner_slacks(read(log))
        print(f"flow: {corner} corner, setup slack {slacks[corner][0]:.4f} ns, "
              f"hold slack {slacks[corner][1]:.4f} ns", file=sys.stderr)
    setup, hold = worst(slacks)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
